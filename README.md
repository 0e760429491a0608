# lna

lna is a 5.15 to 5.85 GHz low-noise amplifier for the WLAN receiver of a wireless microcontroller,
built as hard IP on IHP SG13G2 with the 1.2 V sg13_lv MOS devices. It takes a 50 ohm antenna port to
the mixer input. It carries the two-stage common-source LNA of "A Miniature 4.3-7-GHz, 1-V CMOS LNA
with Helical Inductors" (section II) to SG13G2: stage 1 has inductive source degeneration and is
sized for noise, stage 2 is sized for gain, a drain coil, a gate coil and a shunt capacitor (C1 with
the drain capacitance of M1) form the interstage match, and a shunt coil with a series capacitor
matches the output. The five coils are lumped models (Q of 8 at 5 GHz, self-resonance at 16 GHz)
outside the drawn core. A mirror from a 100 uA reference current biases both stages through a diode
beside each stage, two bias loops hold each diode's drain near its stage's drain so that the current
does not follow the supply, and pd powers the amplifier down. The low_gain pin steps the gain down
by 17.5 to 20.4 dB for strong signals, with a switched shunt at each drain.

```
            vdd ---[12 ohm]--- vdd1          vdd
                                |             |
                               Ld1           Ld2 --[1k]-- (ac to vss)
                                |             |
rf_in-[pad]-Lg1-|Cin|-+-M1  d1 -+-|Cc|-Lg2-[29 ohm]-+-M2  d2 -+-|C2|-[pad]- rf_out -> mixer input
                      |  |      |                   |   |
                     Rb1 s1   [300], C1            Rb2 vss
                      |  |      |                   |
                     vb1 Ls1  (ac to vss_in)       vb2
                         |
                     vss_ls1  (s1 damped to vss_in)    iref, pd -> lna_bias -> vb1, vb2

gain step: d1 -|Cstep|-[Rstep]- switch - vss_in   and   d2 -|Cstep|-[Rstep]- switch - vss
           both switch gates at step = low_gain AND NOT pd, from lna_bias
```

The lna has four ground pins, so that the RF current of one stage never flows in the return of
another: vss_ls1 (Ls1, the input pad and the shields of Lg1 and Ls1, which is the input loop's own
return), vss_in (stage 1 in the core and the substrate), vss (stage 2 and the output pad) and
vss_supply (the supply decoupling and the bias block). Every row holds in a QFN package with 0.25
nH on every ground pin and a 1 nH bond wire in Lg1 (Pin conditions). Stage 2 carries a gate resistor
and both drain tanks carry damping resistors, because the Cgd of each common-source device
otherwise makes the amplifier potentially unstable. Ld1 returns to its own filtered supply node,
vdd1, which lowers the supply ripple of stage 2 that reaches d1. The core is drawn by
layout/lna_core.py and is 223 um by 313 um (69,782 um2). The reasons are in doc/design_notes.rst.

![lna_core layout](doc/lna_core.png)

doc/lna_core.png is generated from build/gds/lna_core.gds by layout/plot.py (`make plot`).

## Results

Every figure below comes from one whole run, `signoff run signoff/lna.toml -j 4`, on a clean clone
of commit 26d5801, with low_gain low in every high-gain row. The netlist column says where each
figure comes from: the extracted core (lna_core, drawn, then extracted by signoff with Magic) with
the schematic coils and pads of ip/lna.sp attached, or the Verilog-A model fitted to that netlist by
the model bench of the same run. signoff's own table calls these rows "met on the schematic" because
the coils and pads have no layout. The figure is the worst over the corners that the row names, the
range over them is in brackets, and worst corner names where the figure lies. Rows marked own are
the project's: the package rows have every ground pin at 0.25 nH and rf_in through a 1 nH bond wire
of Q 30 with Lg1 drawn shorter by the bond, and the step rows judge the low-gain mode. Every row at
every corner, the mismatch spread, the figures without a limit and the plots are in
doc/datasheet.rst.

| row | figure | worst corner | limit | netlist |
|---|---|---|---|---|
| s21 | 14.68 dB (14.68 to 16.01) | slow_hot | at least 12 dB | extracted |
| nf | 3.40 dB (2.37 to 3.40) | fast_hot | at most 4 dB | extracted |
| s11 | -18.75 dB (-21.68 to -18.75) | slow_cold | at most -8 dB | extracted |
| rollett_k | 1.285 (1.285 to 1.637) | fast_cold | above 1 | extracted |
| delta | 0.976 (0.972 to 0.976) | slow_hot | below 1 | extracted |
| power | 13.44 mW | typical | at most 16 mW | extracted |
| pd_current | 2.43 uA | fast_hot | at most 5 uA | extracted |
| function_typical | 16.74 dB | typical | at least 12 dB | extracted |
| function | 15.76 dB (15.76 to 17.21) | slow_hot | at least 12 dB | extracted |
| s21_mismatch | 15.43 dB (30 samples, 15.43 to 15.93) | typical | at least 12 dB | extracted |
| power_mismatch | 14.17 mW (30 samples, 13.10 to 14.17) | typical | at most 16 mW | extracted |
| p1db | -14.40 dBm (-14.40 to -12.75) | slow_hot | at least -22 dBm | model fitted to the extracted core |
| model_s21 | 0.0039 dB (0.0014 to 0.0039) | fast_hot | at most 0.5 dB | model against the extracted core |
| s11_stretch | -18.75 dB (-21.68 to -18.75) | slow_cold | at most -10 dB (stretch) | extracted |
| nf_stretch | 3.40 dB (2.37 to 3.40) | fast_hot | at most 3.5 dB (stretch) | extracted |
| function_settled (own) | 19.04 ns (19.04 to 73.97) | slow_cold | at least 0 ns | extracted |
| package_s21 (own) | 12.73 dB (12.73 to 13.74) | slow_hot | at least 12 dB | extracted |
| package_s11 (own) | -11.81 dB (-13.24 to -11.81) | fast_hot | at most -8 dB | extracted |
| package_nf (own) | 3.44 dB (2.33 to 3.44) | fast_hot | at most 4 dB | extracted |
| package_k (own) | 2.130 (2.130 to 2.334) | fast_cold | above 1 | extracted |
| package_delta (own) | 0.976 (0.972 to 0.976) | slow_hot | below 1 | extracted |
| model_s11 (own) | -18.43 dB (-21.13 to -18.43) | slow_cold | at most -8 dB | model fitted to the extracted core |
| model_nf (own) | 3.37 dB (2.36 to 3.37) | fast_hot | at most 4 dB | model fitted to the extracted core |
| p1db_low (own) | -9.00 dBm (-9.00 to -6.52) | slow_cold | at least -10 dBm | model fitted to the extracted core |
| s21_low_error (own) | 0.0031 dB (0.0003 to 0.0031) | fast_hot | at most 0.5 dB | model against the extracted core |
| pd_current_split (own) | 2.05 uA | fast_hot | at most 5 uA | extracted |
| startup_ramp (own) | 143.6 ns (105.1 to 143.6) | slow_cold | at most 500 ns | extracted |
| startup_match (own) | 0.0159 % (0.0038 to 0.0159) | slow_cold | at most 1 % | extracted |
| stress_vds (own) | 1.43 V (1.16 to 1.43) | fast_cold | at most 1.6 V | extracted |
| stress_vgd (own) | 0.836 V (0.437 to 0.836) | fast_hot | at most 1.6 V | extracted |
| stress_vgs (own) | 0.842 V (0.690 to 0.842) | slow_cold | at most 1.6 V | extracted |
| step_settle_ns (own) | 1.34 ns (0.76 to 1.34) | slow_hot | at most 200 ns | extracted |
| power_low_gain (own) | 13.42 mW | typical | at most 16 mW | extracted |
| power_mode_change_pct (own) | 0.0282 % | typical | at most 1 % | extracted |
| pd_current_low_gain (own) | 2.42 uA | fast_hot | at most 5 uA | extracted |
| stress_low_vds (own) | 1.41 V (1.16 to 1.41) | fast_cold | at most 1.6 V | extracted |
| stress_low_vgd (own) | 1.36 V (1.12 to 1.36) | fast_hot | at most 1.6 V | extracted |
| stress_low_vgs (own) | 1.33 V (1.09 to 1.33) | fast_cold | at most 1.6 V | extracted |
| switch_node_min (own) | -0.119 V (-0.119 to -0.092) | fast_cold | at least -0.2 V | extracted |
| step_db (own) | 20.37 dB (17.46 to 20.37) | fast_cold | 15 to 21 dB | extracted |
| s11_low (own) | -11.73 dB (-13.59 to -11.73) | fast_hot | at most -8 dB | extracted |
| k_low (own) | 27.974 (27.974 to 45.662) | fast_cold | above 1 | extracted |
| delta_low (own) | 0.976 (0.972 to 0.976) | slow_hot | below 1 | extracted |
| nf_low (own) | 7.99 dB (6.00 to 7.99) | fast_hot | at most 12 dB | extracted |
| package_step_db (own) | 15.35 dB (15.35 to 17.75) | slow_hot | 15 to 21 dB | extracted |
| package_s11_low (own) | -12.17 dB (-13.19 to -12.17) | fast_hot | at most -8 dB | extracted |
| package_k_low (own) | 3.757 (3.757 to 4.127) | slow_hot | above 1 | extracted |

That run of signoff/lna.toml ends in SIGNOFF PASS: its spec check passes 45 of 45 items, and its
four planted faults are caught (Ls1 returned to vss, caught by rollett_k; Ls1 returned to vss_in,
caught by package_s11; Lg1 typed as 0.255 nH for 2.55 nH, caught by model_s11; low_gain tied to vss
inside lna, caught by step_db). Both stretch rows are met. signoff/lna_core.toml ends in SIGNOFF
PASS in .ci/run (see Set-up): zero DRC markers, an LVS match, S21 with the extracted core of at least
12 dB at every corner, a core area of 69,782 um2 against the plan's 70,000 um2, and its planted
layout fault caught by LVS.

The package rows also hold at every crossing of design/crossings.toml, the 16 crossings of 1.08 and
1.32 V with -40 and 85 C at tt, ss and ff and with the passives swapped (`make crossings JOBS=2` at
26d5801, extracted): the package S21 is lowest at slow_bcs (ss, 1.08 V, 85 C, bcs passives), 12.34
dB.

Figures that CI does not make come from recorded make targets on the extracted core, each named with
its commit in the datasheet: IIP3 -5.10 dBm on the bench feed and -2.16 dBm in the package at
typical (`make iip3` at 26d5801); the transistors' input P1dB, -13.16 dBm at typical and -11.90 dBm
at fast_cold (`make linearity` at 26d5801); the absolute maximum RF input of -22.1 dBm in high gain,
where M2's drain first reaches 1.6 V at fast_cold on the bench feed (`make stress` at 26d5801); the
supply current, 11.08, 11.20 and 11.27 mA at 1.08, 1.20 and 1.32 V at typical (`make supply` at
26d5801). The comparison of the high-gain P1dB with and without the step blocks is on the plain
schematic (`make step_p1db JOBS=3` at 2bdd7aa): the blocks and their retune lose none of it (-11.54
against -12.30 dBm at typical).

Items that signoff does not judge stay open in signoff/pending, which CI prints, each with its
figure and reason: the specification's own measurement of two kit rules, the plan's targets that the
design misses (gate resistance, bias current, typical power, S12, wake-up, the package gain ripple,
and in low gain abs(Delta), P1dB, the power-down current as the bench reads it, the peak voltage and
the noise the off switches add in high gain), the power-down current that the pd bench reads at five
crossings at 1.32 V, the switch node's margin at the high-gain P1dB, the design review's findings
without a test yet, the plain schematic's misses, the step fault's reach beyond step_db, and the
differential version, which the specification names as later work.

## Set-up

On a fresh machine with ngspice, OpenVAF, KLayout, Magic, netgen, `signoff` and Python 3.11 on PATH
and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), two commands do everything:

```
make check    # the whole sign-off: the tests, the layout, the model, then signoff run on signoff/*.toml
make test     # the pytest suite alone
```

Both first make the project's own Python environment in build/venv from requirements.txt
(`make venv`), and every recipe runs with build/venv/bin ahead of the system's Python, so nothing is
installed into the system. Debian's Python needs the python3-venv package for that, which `.ci/run`
installs with apt where it is missing. Every design target takes its job count from JOBS (default:
the number of cores).

The test command is `.ci/run`. It installs python3-venv, make and git with apt where they are
missing, checks for ngspice, openvaf, klayout, magic, netgen, signoff and the kit, prints
signoff/pending, then runs `make venv` and `make check`. The aims are 30 minutes of wall time on 8
cores and at most 100 minutes of user time, which keeps it inside CI's limit of 120 minutes on 2
cores. On a clean clone of commit 0bc6e26 with an empty HOME and 8 cores, on an otherwise idle
machine, it took 21 min 47 s of wall time and 96 min 9 s of user time (1 min 21 s of system time),
of which the pytest suite took 40 s. That is 4 minutes inside the aim. Its CPU time would spread
over about 50 min of wall time on 2 cores (estimated, not run). At 26d5801, whose circuits and
benches are those of 0bc6e26, it took 22 min 7 s and 104 min 32 s, with one other ngspice run beside
it for its first 14 minutes, and at 9cf8494, before the package mend, 12 min 7 s and 58 min 39 s on
an earlier day. The function and power benches at typical, run side by side for 9cf8494 and 26d5801,
take the same CPU time at both (125.8 and 125.4 s, 26.6 and 26.7 s), so the rise since 9cf8494 was
not traced to the circuit or the benches.

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | antenna port, 50 ohm, DC at 0 V, through a pad with the kit's ESD diode pair |
| rf_out | output | to the mixer input, and to a 50 ohm test port through a pad |
| vdd | supply | 1.08 to 1.32 V |
| vss_ls1 | ground | Ls1, the input pad and the shields of Lg1 and Ls1 |
| vss_in | ground | stage 1 in the core and the substrate |
| vss | ground | stage 2 and the output pad |
| vss_supply | ground | the supply decoupling and the bias block |
| iref | input | 100 uA into the pin while pd is low |
| pd | input | power-down, 1.2 V CMOS, high is off |
| low_gain | input | gain step, 1.2 V CMOS, high for low gain, ignored while pd is high |

## Pin conditions

- Grounds: every ground pin reaches the board ground on its own downbonds, at most 0.25 nH on each
  pin with the 1 nH bond wire in Lg1. The package rows hold there at every corner and at every
  crossing, with package S21 at least 12.73 dB at the locked corners (slow_hot) and 12.34 dB at the
  crossings (slow_bcs). With vdd fed through 1 ohm and 0.5 nH, the joint sweep of every pin at the
  same inductance holds every row up to 0.35 nH with rf_in fed straight from the port, up to 0.30 nH
  with the 1 nH bond, and up to 0.25 nH in a test package that also bonds vdd (1 nH from 100 pF at
  the package pin) and rf_out (1 nH to the port). K and abs(Delta) hold up to 0.50 nH (`make ground
  JOBS=3` at 26d5801, extracted, high gain).
- rf_in: Lg1 is the whole series inductance from the package pin to the core's lg1 port, bond wire
  included, so the coil is drawn shorter by the bond (parameter lg1_bond of lna, 1.55 nH for a 1 nH
  bond). The operating input range in high gain is up to -30 dBm, and the absolute maximum is -22.1
  dBm (5.5 GHz tone, see Results).
- Coils: the integrator's coils must have a DC resistance of 0.3 to 1.5 ohm for each nH. The netlist
  carries 0.3 ohm for each nH, where the supply power is highest, and the sp, noise, power and
  function rows hold at 1.5 ohm for each nH as well (`make coils` at 2bdd7aa, extracted).
- iref: every row is judged with 100 uA, and S21 falls with the reference current. A reference 10%
  low keeps the package S21 row at every locked corner (12.32 dB at slow_hot) but fails it at ss,
  1.08 V, 85 C with bcs passives (11.89 dB). The source keeps at least 0.3 V of compliance below vdd,
  and the pin sits at about 0.56 V at typical and 0.70 V at slow_cold. The source's own supply may
  lie anywhere from 1.08 to 1.32 V whatever vdd is, and power-down still holds (row
  pd_current_split).
- pd: a static input from a register of the microcontroller; with pd high the reference source need
  not stop.
- low_gain: set by the receiver's gain control during a preamble's training field and held for the
  packet. The gain settles within 1 dB 0.92 ns after either edge at typical (row step_settle_ns).
- rf_out: loaded by the mixer's transconductor gate (20 um by 0.13 um, about 26.5 fF at 5.5 GHz) and
  a 50 ohm port.

## Files

| path | contents |
|---|---|
| ip/lna_stage1.sp | M1 (60 fingers of 4 um), Cin, Rb1, source damping, power-down gate clamp |
| ip/lna_stage2.sp | M2 (30 fingers of 2 um), C1, Cc, d1 damping, Rb2, gate resistor, d2 damping, C2, power-down gate clamp |
| ip/lna_bias.sp | reference and stage diodes, bias loops, PMOS mirror, pd buffer, series switch and its drive, the step drive, clamps, bias decoupling |
| ip/lna_step.sp | one gain-step shunt: DC block, rppd resistor, switch and bleed |
| ip/lna_core.sp | the core: both stages, the bias block, the two step shunts, the damped supply decoupling and the vdd1 filter |
| ip/coil.sp, ip/rf_pad.sp | coil model (Q of 8 at 5 GHz, self-resonance at 16 GHz, DC resistance rdc), pad with ESD diodes |
| ip/lna.sp | the hard IP: core, five coils and two pads, with the parameter lg1_bond |
| ip/fingers.py | types out the per-finger instances between `* fingers` and `* end fingers` (`make fingers`) |
| layout/lna_core.py | klayout.db script that draws the core with the kit's PCells (`make layout`) |
| layout/plot.py | writes doc/lna_core.png from the GDS (`make plot`) |
| bench/sp.sp, noise.sp, power.sp, pd.sp, function.sp | the benches of the specification's rows, with the supply and ground feeds, the mixer input load (mixer_input.sp) and the bench reference source (iref_source.sp) |
| bench/package_sp.sp, package_noise.sp | the sp and noise benches in the QFN package: 0.25 nH on each ground pin, a 1 nH bond wire to rf_in and Lg1 drawn shorter by the bond |
| bench/step.sp, package_step.sp | sp in both modes and noise in low gain, on the bench and in the package |
| bench/power_mode.sp | the supply power in low gain and its change between the modes |
| bench/node_impedance.sp | the driving-point impedance at d1 and d2 that sizes the step shunts |
| bench/stress.sp | peak Vds, Vgd and Vgs of M1, M2 and the step switches with a 5.5 GHz tone in each mode, settled, then 2 ns at a period/64 |
| bench/startup.sp | the supply ramp with pd low, against the current reached after pd is released |
| bench/supply.sp, bias.sp, decoupling.sp, stage1.sp | supply current, bias points, supply impedance at the chip, real part at the stage-1 input |
| bench/iip3.sp, package_iip3.sp, linearity.sp | two-tone and input power sweep benches |
| model/lna.va | the Verilog-A model of the lna for OpenVAF (`make model` compiles it to build/model/lna.osdi) |
| model/fit.py, model/bench.py | the fit of the model to the transistors, and the model bench that signoff runs at each corner |
| measure/ | reduction of the Touchstone file, the noise table, the stress peaks, the two-tone products, the loop gain and the coil model to figures |
| design/ | design scripts and configurations: gm/ID sweep, searches that chose the values, ground, stress and loop sweeps, returns, and the configurations of the crossings, linearity, IIP3, coil and plain-schematic runs |
| signoff/ | lna.toml (kind models, every locked row and the own rows), lna_core.toml (kind analog, the drawn core), their locked limits, and pending |
| tests/ | pytest suite of the measurement code, the coil model and the model fit, its inputs in tests/cases, and the planted faults in tests/faults |
| doc/datasheet.rst | the datasheet: ports, pin conditions, modes, input range, the changes from the published design, the results and the model |
| doc/plots.py | writes doc/results.rst and the plots of the datasheet from signoff run folders (`make datasheet`) |
| doc/design_notes.rst, doc/design_review.rst | each design failure with its cause and fix, the recorded runs, and the design review's findings with the test or run that covers each |
| requirements.txt | the pinned Python packages of build/venv |

The instance lines between the fingers markers in ip/ and bench/ are generated by ip/fingers.py and
committed with it. design/gmid.png is generated by design/gmid.py, doc/lna_core.png by
layout/plot.py, and doc/results.rst with the plots of doc/ by doc/plots.py. The GDS, every
extraction and every run folder are built under build/, never committed.

## Commands

| target | what it does |
|---|---|
| `make check` | what CI runs: the pytest suite, then `signoff run` on each configuration in signoff/ (after `make layout` and `make model`) |
| `make venv`, `make test` | the Python environment in build/venv from requirements.txt; the pytest suite |
| `make model` | compile model/lna.va with OpenVAF to build/model/lna.osdi |
| `make layout`, `make plot` | draw build/gds/lna_core.gds, and write doc/lna_core.png from it |
| `make sim` | every bench at typical with `signoff sim`, mismatch samples left out, and the table of results |
| `make stage1` | the lowest real part at the stage-1 input from 0.1 to 20 GHz at fast_cold and slow_cold |
| `make decoupling` | the peak and Q of the supply impedance at the chip with the bench's supply feed |
| `make gmid` | gm/ID sweep of one finger at typical (design/gmid.png) |
| `make recentre`, `make trials` | the coordinate search on the schematic, and the single changes tried from its result |
| `make match` | grids of the off-core coils and two stage-2 resistors on the extracted core (MATCH_ARGS) |
| `make returns` | the returns of the input loop and of the d1 tank moved between ground pins, in build/returns.txt |
| `make ground` | all four ground pins at the same inductance, 0.1 to 0.5 nH, on the bench, with the bond and in the test package, in build/ground.txt (GROUND_ARGS) |
| `make isolation` | S12 in the package with each ground pin in turn back at 0.1 nH |
| `make stress` | the input level swept in 1 dB steps to where a device first reaches 1.6 V, at every corner, on the bench feed and in the package (STRESS_ARGS) |
| `make supply` | the power bench at 1.08, 1.20 and 1.32 V at typical and fast_hot |
| `make loop` | loop gain and phase margin of the two bias loops (LOOP_ARGS) |
| `make coils` | the power, sp, noise and function benches with the coils' DC resistance at the top of its range |
| `make iip3` | the two-tone IIP3 at typical on the bench feed and in the package |
| `make crossings` | the short benches at the crossings of the specification's ranges (design/crossings.toml) |
| `make linearity` | the input power sweep at 5.5 GHz at typical and fast_cold, for the transistors' P1dB |
| `make step_p1db` | the high-gain input P1dB of the plain schematic with and without the step shunts (STEP_P1DB_CORNERS) |
| `make schematic` | the benches of design/schematic.toml on the plain schematic at their corners, misses in build/schematic.txt |
| `make datasheet` | doc/results.rst and the plots from the whole run in RUN (default build/signoff/lna), the schematic runs, and MODEL and LINEARITY folders when given |

Every target but check, test and datasheet runs outside CI; its runs are recorded with their commit
in doc/design_notes.rst.

## Tools

The project needs ngspice 45, OpenVAF, KLayout 0.30 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 (the packages of requirements.txt go into build/venv), make, and `signoff`, the sign-off
command installed on the machine, which runs Magic and netgen for DRC, LVS and extraction. signoff
judges every row of the specification, and its last line gives the verdict: only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

The lna has no logic. pd is a static input, driven from a register of the microcontroller, so no
logic fault, OpenROAD flow or Icarus reset test applies to it. The specification asks for the
project's own measurement of two kit rules (LU.b and the spacing beside wide metal). It is not
written, because signoff's drc runs the kit's deck with LU.b and the wide-metal spacing rules, and
the project writes no check that signoff makes; the item stays in signoff/pending.
