Design review
=============

The plan was reviewed once, before any design work, by reviewers who had no part in it and were given
only the requirements and the plan. They worked concrete cases by hand and against the PDK's model
files, and ran no circuit simulation (R1 to R8). The first cut was reviewed in the same way, with
each finding then checked by simulation of the landed netlists (R9 to R15). The drawn core and the
model were reviewed by reviewers who ran signoff and their own decks on scratch copies (R16 to R27).
The package re-centring and the plans of the gain step and the differential version were reviewed
in the same way (R28 to R36). R37 and R38 are faults found later in the released figures. Findings
that name a later part have no test or run yet and stay open in signoff/pending. The table keeps each
finding, its fix and the test or run that covers it in this project. A row that names a later part
is not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One rfmode = 1 instance for a whole device adds the fixed 40 ohm gate resistance once, so a
       multi-finger M1 has about 40 ohm in series with its gate. The noise figure reaches about 4.6 to
       4.9 dB, and a match tuned on such a schematic lands near -5 dB once the extracted devices are
       simulated finger by finger.
     - high
     - M1 and M2 are one rfmode = 1 instance a finger (ng = 1), typed out by ``ip/fingers.py``. The
       gm/ID sweep uses the same finger.
     - ``make gmid`` prints the operating-point gate resistance of one finger and of M1 as written.
       The noise bench at every corner. The schematic-against-extracted table in the design notes.
   * - R2
     - The inductive drain load feeds Cgd back as a negative input conductance below the band,
       roughly gm w^2 (Cgs Ls1 - Cgd Ld1). At 2 GHz the input was about -43 - j102 ohm, so K and
       abs(Delta) fail from 0.5 to 4.5 GHz, worst at fast_cold.
     - high
     - A positive real part at the gate of M1 from 0.1 to 20 GHz at fast_cold is a sizing target of
       stage 1.
     - ``make stage1`` (stage-1 bench at fast_cold and slow_cold), and the rollett_k and delta rows at
       every corner.
   * - R3
     - Ls1 resonates at 16 GHz by its end capacitance, so above that the degeneration is capacitive and
       the reflected resistance at the gate is about -60 to -130 ohm from 16 to 20 GHz.
     - high
     - The source node is damped above the band by an rppd in series with a cap_cmim. The sp sweep
       steps 10 MHz over the whole range.
     - ``make stage1``, and the sp bench at every corner.
   * - R4
     - The power row counts the reference current, and a running 100 uA reference clamped to vss in
       power-down gives at least 100 uA against the 5 uA limit.
     - high
     - pd opens a series switch from iref to the reference diodes and clamps the diode and gate nodes.
       Both current rows count the current into vdd plus the current into iref. Benches feed iref from
       a PMOS mirror on a bench supply that stays on.
     - The pd bench at fast_hot, and the function bench, which wakes with the reference running.
   * - R5
     - At a fixed current gm/ID follows temperature and the wcs capacitors are 10% high, so S21 loses 4
       to 5 dB at slow_hot, and P1dB at fast_cold sits inside the fit's error of its limit.
     - high
     - Typical S21 target of 17 dB. P1dB budgeted at fast_cold. The plan moved M2 toward gm/ID 8 to
       10 S/A, but the first cut runs M2 at 6.5 S/A, because stage 2 needs the higher gm/Cgd to be
       stable (design notes).
     - sp at slow_hot and fast_cold during the first cut, recorded in the design notes (S21 of 16.0
       and 19.5 dB). The p1db row at every corner in the whole run: -15.30 dBm at fast_cold from the
       model fitted to the extracted core (.ci/run at cd078de), and -15.29 dBm there from the
       transistors' input power sweep (``make linearity``, extracted core).
   * - R6
     - The diodes sit at Vds near 0.45 V and the stages near 1.2 V, so channel-length modulation raises
       the stage currents 20 to 30% over the finger ratio, and per-instance length mismatch gives a
       current sigma near 9% for M1.
     - high
     - The ratio is set from one finger's current at Vds = vdd. Each reference diode has at least four
       separate instances. Power is budgeted as the mean plus 2 sigma of 30 samples.
     - ``make gmid`` prints one finger's current at Vds = Vgs and at vdd. The bias bench prints the
       stage currents it sets. The power and power_mismatch rows.
   * - R7
     - A reciprocal, flat attenuator gives the same K and Delta with its ports swapped, every point is
       the worst, and a file cut at a line boundary still loads with fewer points.
     - medium
     - An asymmetric, non-reciprocal case (K = 3.5, abs(Delta) = 0.10), copies with the worst point
       first and last, a frequency-grid and point-count check, and truncation at a line and mid-line.
     - ``make test`` (tests/test_sparams.py, tests/test_noise_figure.py).
   * - R8
     - A decoupling that damps 0.5 nH and 1 ohm to a Q below 2 needs 31 to 44 pF of MIM, which does not
       fit a 0.04 mm2 core.
     - medium
     - Core budget of 0.06 mm2, about half of it decoupling.
     - The goal on lna_core.area_um2 in signoff/lna_core.toml (at most 60,000 um2).
   * - R9
     - One ground pin lets the output stage's current flow in the input's return. With vss fed
       through 0.05 ohm and 50 pH, K fell from 1.15 to 0.27 at fast_cold, and 100 pH on the ground of
       the bias, the decoupling and the output pad gave 0.65 even with stage 1 split off.
     - high
     - Three ground pins: vss_in (stage 1, the input pad, the substrate), vss (stage 2 and the output
       pad) and vss_supply (the supply decoupling and the bias). Every bench feeds each pin through
       0.05 ohm and 0.1 nH.
     - The rollett_k and delta rows at every corner, with the ground feed in every bench.
       ``make ground`` (largest inductance a pin tolerates, design notes).
   * - R10
     - The K margin at fast_cold is smaller than what drawn wiring adds to Cgd, and the stabilising
       resistors were rsil, weakest at fast_cold.
     - high
     - Stabilising resistors in rppd. The gate-drain estimate in lna_core_wires until the core was
       drawn. K of at least 1.2 as the centring target.
     - The sp bench at every corner on the extracted core, and the schematic-against-extracted table
       in the design notes.
   * - R11
     - The vdd1 filter capacitor was one MIM of 6,666 um2, over the 5,625 um2 that rule MIM.g allows.
     - high
     - Two cap_cmim in parallel, each under the limit.
     - signoff's drc on the drawn core (signoff/lna_core.toml).
   * - R12
     - The noise figure met its stretch row by 0.001 dB on the schematic, and extraction adds noise.
     - medium
     - Stage 1 was given more current (38 mirror source fingers) and less d1 damping. A gate-source
       capacitor that lets Lg1 shrink was tried and cost 0.56 dB at slow_hot, so it was left out.
     - The nf and nf_stretch rows on the extracted core at every corner.
   * - R13
     - The function bench measured before the bias had settled, and timed the wake-up against a
       current that was itself 4% short.
     - medium
     - The bench takes the settled current from the operating point, times the wake-up against it,
       and measures the tone only once the bias is within 1%.
     - The function and function_typical rows. The bench prints wake_ns.
   * - R14
     - The interstage match had no shunt capacitor, so its tuning followed M1's drain junction.
     - medium
     - C1 is drawn as a cap_cmim of 0.22 pF from d1 to vss_in. Leaving it out lowered K at fast_cold
       from 1.41 to 1.34 (``make trials``).
     - The sp bench at every corner.
   * - R15
     - Stage and coil values came from a script outside the project.
     - low
     - The scripts that chose the values are committed under design/ with their make targets.
     - ``make recentre`` and ``make trials`` (design notes).
   * - R16
     - M2's drain passes the PDK's 1.6 V limit for Vds inside the high-gain input range (1.619 V at -25 dBm at fast_cold).
     - high
     - An operating input range of -30 dBm in high gain. A stress bench holds the peak abs(Vds),
       abs(Vgd) and abs(Vgs) of M1 and M2 at -30 dBm to 1.6 V, and the datasheet gives the input at
       which a device first reaches 1.6 V as the absolute maximum RF input.
     - The stress bench at every corner with its rows stress_vds, stress_vgd and stress_vgs, and
       ``make stress`` (the input level at which each device voltage reaches 1.6 V, on the bench feed
       and in the package, design notes).
   * - R17
     - The ground limits of the datasheet came from one pin at a time at fast_cold, judged on K alone.
       All three pins at their stated maxima together gave K of -0.046 at fast_cold, and with every
       pin at 0.25 nH and a 1 nH bond in Lg1, K fell to 0.56 and S11 rose to -4.5 dB, because
       vss_in carried both the return of Ls1 and the d1 tank's returns.
     - high
     - Ls1, the input pad and the shields of Lg1 and Ls1 return on a pin of their own, vss_ls1, and Lg1
       and Ls1 were re-centred for the bench feed and the package together. The datasheet gives the
       joint tolerance of every pin together.
     - ``make ground`` (joint sweep, design notes), ``make returns``, and the package_sp and
       package_noise benches at every corner with their rows package_s21, package_s11, package_nf,
       package_k and package_delta. The fault ls1_on_vss_in.patch is caught by package_s11.
   * - R18
     - The stage currents follow the supply, 10.41 to 12.02 mA from 1.08 to 1.32 V at typical.
     - medium
     - Each stage diode's drain is held a fixed step below vdd by a loop, so that it moves with the
       supply as the stage's drain does, and the mirror's sink is cascoded.
     - ``make supply`` (the supply current at 1.08, 1.20 and 1.32 V at typical and fast_hot),
       ``make loop`` (gain and phase margin of both loops at every corner), and the start-up bench
       at every corner with its rows startup_ramp and startup_match.
   * - R19
     - A 1 nH bond wire in series with rf_in was in no bench, and took S11 to -8.44 dB at typical.
     - medium
     - Lg1 is stated as the whole inductance from the package pin to the core, bond included. lna has
       a parameter lg1_bond that draws the coil shorter by the bond.
     - The package benches (1 nH bond of Q 30, lg1_bond=1n) at every corner, and the package table of
       ``make ground``. The datasheet gives S11 and NF with and without the bond.
   * - R20
     - A bias comment states 330 uA where the circuit gives 376 uA, and M2 conducts 3.1 mA for a moment during the supply ramp with pd high.
     - low
     - The comment is corrected from an operating point of the power bench. The glitch is traced to
       Cc coupling the supply ramp into the gate of M2 and recorded in the design notes. It is not
       removed, because the clamp that removes it adds capacitance at M2's gate in every mode.
     - The power bench's operating point on the schematic (design notes, Mirror ratio and bias
       current), and the pd-high supply ramp in the design notes (Supply ramp with pd high). No row covers the
       glitch.
   * - R21
     - The IP cannot be set up, built or placed from its README as a new user would.
     - high
     - .ci/run installs python3-venv where it is missing and the Makefile makes its own environment
       in build/venv. The README has a set-up section. sim, stage1 and decoupling build the layout
       first. The design scripts read the PDK from PDK_ROOT and their job count from the command
       line. The pin table, abstract and symbol are planned with the integrator's views.
     - .ci/run on a clean clone with an empty HOME, and ``make decoupling`` on a clean clone. The
       integrator's views have no test yet.
   * - R22
     - The model's fault has no slip that reaches its P1dB limit.
     - medium
     - The model bench prints the model's own worst S11 and noise figure in the band, held by the own
       rows model_s11 and model_nf. The fault types Lg1 as 0.255 nH in place of 2.55 nH.
     - The rows model_s11 and model_nf at every corner, and the fault lg1_decimal.patch, caught by
       model_s11.
   * - R23
     - The model cannot be used as delivered (elided instance line, parameters only in build/, no noise parameters).
     - medium
     - Parameters and Touchstone files at each corner as built deliverables, a full instance line and noise parameters (planned).
     - None yet.
   * - R24
     - The gain step was sized from the wrong impedance at d1, and a 2 pF DC block would set the step near 14 dB.
     - high
     - Each Rstep is sized from the driving-point impedance that the node_impedance bench prints at
       its node, and each Cstep (two cap_cmim, about 4.6 pF) has a reactance under a third of its
       shunt at 5.15 GHz. The step is split between d1 and d2 (R28), so each shunt meets a lower step.
     - step_db and package_step_db at every corner.
   * - R25
     - The step switch's off capacitance is as large as C1 and moves with bias.
     - medium
     - C1 stays, Ld1 and Ld2 are shortened (1.00 and 1.50 nH) and Lg2 raised (3.20 nH), and every
       locked row runs at every corner with the switches in place. The switch is 78 um.
     - Every locked row and package row at every corner in the whole run, with the step drawn.
   * - R26
     - A bleed to vdd would break power-down and kick the supply at each mode change.
     - high
     - The switches are driven by low_gain AND NOT pd, and each switch node is bled to its own ground
       through 20 kohm. No bleed goes to vdd.
     - pd_current_low_gain at fast_hot, step_settle_ns and switch_node_min at every corner.
   * - R27
     - Nothing measures what the step costs in high gain, and the planned fault was caught by other rows.
     - medium
     - ``make step_p1db`` compares the high-gain P1dB with and without the shunts, the power_mode
       bench runs in both modes, and the fault ties low_gain to vss. Every low-gain row sees that fault, not
       step_db alone, which stands in signoff/pending.
     - power_low_gain and power_mode_change_pct, the fault low_gain_on_vss.patch (caught by step_db),
       and the recorded run of ``make step_p1db`` in the design notes.
   * - R28
     - One shunt at d1 cannot give the planned step. The driving-point impedance at d1 is 38.5 - j19.7
       ohm at 5.5 GHz at typical, and a shunt that steps 16 dB there leaves S11 in low gain at -8.6 to
       -9.2 dB in the package.
     - high
     - The step is split between a shunt at d1 (to vss_in) and one at d2 (to vss), each sized from
       the impedance that the node_impedance bench prints at its node.
     - step_db, s11_low, k_low, delta_low and nf_low, and their package rows, at every corner.
   * - R29
     - Power-down current is 8.94 uA at fast_hot with vdd at 1.08 V and the reference source on 1.32 V,
       because the PMOS half of the series switch conducts once iref rises above vdd.
     - medium
     - The PMOS half of the series switch takes its gate from an inverter supplied from iref, so it
       stays off whatever iref does.
     - The pd bench's split-supply case (vdd at 1.08 V, the reference source on 1.32 V) with its row
       pd_current_split at fast_hot.
   * - R30
     - Reverse isolation in the package is -27.3 to -28.0 dB, while the record quoted only the bench's
       -31.2 dB.
     - medium
     - The package figure stands in signoff/pending beside the bench's, with the pin that carries
       the coupling (vss_in), traced by bringing one pin at a time back to 0.1 nH.
     - The package sp bench prints S12 at every corner, and ``make isolation`` (design notes,
       Reverse isolation in the package).
   * - R31
     - The supply power depends on the coil model's loss resistor carrying DC (14.40 mW at typical with
       Ls1, Ld1 and Ld2 at zero DC resistance, against 13.56 mW).
     - medium
     - The coil model has a DC resistance of its own (0.3 ohm a nH in the IP's netlist, the lowest
       that the datasheet allows), with its Q of 8 at 5 GHz and its self-resonance at 16 GHz
       unchanged.
     - The coil test at 0.3 and 1.5 ohm a nH, the power rows at 0.3 ohm a nH, and ``make coils``
       (the main rows at every corner at 1.5 ohm a nH).
   * - R32
     - The ground tolerance holds only with the bench's supply feed and no output bond. With a bonded
       supply and a 1 nH bond on rf_out, S21 is 11.65 dB at slow_hot at 0.40 nH a pin, and K is 0.69
       at 0.45 nH.
     - medium
     - The datasheet states each tolerance with the supply and output conditions it was found with,
       and the joint sweep runs a test package with vdd bonded from 100 pF at the pin and a bond on
       rf_out.
     - ``make ground`` with its test-package case at typical, slow_hot and fast_cold (design
       notes, Ground inductance in a test package).
   * - R33
     - With the gate voltage held the stage devices alone move 8.6% (M1) and 5.5% (M2) from 1.08 to
       1.32 V, so longer mirror sources cannot reach the 3% target.
     - low
     - Each stage diode's drain is held a fixed step below vdd by a loop, so that it moves with the
       supply as the stage's drain does. Three attempts are recorded in the design notes.
     - ``make supply`` and ``make loop`` (see R18).
   * - R34
     - The differential pair's common mode is unstable in the package: with 0.25 nH a pin and the bond,
       the common-mode K is 0.26 at slow_hot and 0.57 at fast_cold.
     - high
     - Make the common mode stable by design (tail source, common-mode damping or neutralisation),
       chosen by the common-mode K in the package at every corner (planned with the differential
       version).
     - None yet.
   * - R35
     - Package rows of the differential figures cannot fail, because the pins are virtual grounds for
       that mode.
     - high
     - Judge the common-mode K and abs(Delta) in the package sweep and in a kick transient at slow_hot
       and fast_cold (planned with the differential version).
     - None yet.
   * - R36
     - A half of the differential pair is not the lna: its Sdd21 is 4.2 to 4.9 dB higher and its Sdd11
       is -9.58 dB at slow_hot in the package.
     - medium
     - Re-centre the half for virtual-ground taps and take the differential P1dB and stress limits from
       the differential half (planned with the differential version).
     - None yet.
   * - R37
     - Package S21 fell to 11.50 dB at the hot, low-supply crossings.
     - medium
     - Ls1 0.40 nH, C2 about 0.6 pF, step resistors 0.75 um.
     - ``make crossings`` with the package benches at all 16 crossings.
   * - R38
     - The datasheet gave a 3 dB band to 6.8 GHz and no reference-current tolerance.
     - low
     - Band and iref text taken from the project's runs.
     - ``design/match.py --iref 90 100`` and the results' band table.
