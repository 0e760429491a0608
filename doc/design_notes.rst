Design notes
============

Each note records a failure met while the design was brought up, its cause and its fix. A figure
marked extracted comes from the drawn core (layout/lna_core.py), extracted by signoff with Magic, with
the coils and pads of ip/lna.sp attached. A figure marked schematic comes from the netlists of ip/,
either with the wiring estimate that stood in before the core was drawn or, where so named, from
design/schematic.toml, which simulates the blocks as schematic with no wire loads. A figure named
with a corner and a bench comes from ``signoff sim CONFIG BENCH --corner CORNER --samples 0`` on the
committed netlists, with signoff/lna.toml as CONFIG unless another is named. Figures of the first
cut come from design runs on the netlists of that time, and are quoted only to show the failure.

The values of the coils, capacitors and damping resistors were first set on the schematic by a
coordinate search against sp and noise at the five corners (``make recentre``, design/recentre.py),
started from the first cut's values and limited by a count of evaluations. The single changes tried
from there are rerun by ``make trials`` (design/trials.py). Once the core was drawn, the off-core
coils and two resistors of stage 2 were re-centred on the extraction by grids of design/match.py
(``make match``). All three run plain ngspice on a copy of ip/ through design/runs.py, one thread a
run and four runs at a time.

Ground plan
-----------

The lna has four ground pins. Each reaches the bench ground (node 0) through 0.05 ohm and 0.1 nH
(ground_feed in bench/supply.sp), where the ports, the source, the mixer input load and the supply
return. vss_ls1 was split from vss_in for the package (see Input loop in the package).

.. list-table::
   :header-rows: 1

   * - Pin
     - Returns
   * - vss_ls1
     - Ls1, the input pad's ESD diode and pad capacitance, and the shields of Lg1 and Ls1
   * - vss_in
     - the source damping, the d1 damping, C1, the vdd1 filter capacitors, the shield of Ld1, and
       the substrate
   * - vss
     - the source of M2, the d2 damping, the stage-2 gate clamp, the output pad and the shields of
       Lg2 and Ld2
   * - vss_supply
     - the damped supply decoupling and the bias block

Magic joins every substrate tie into one net, so the substrate of the core is vss_in alone. Every
NMOS body and ptap and the substrate terminal of every rppd and rsil in the core is on vss_in,
including those of stage 2 and the bias block, whose RF returns are kept apart in metal. The coil
node named sub is the coil's ground shield, tied in metal to the pin of its stage. vss_ls1 meets
nothing inside the core, because Ls1, Lg1 and the input pad sit outside it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - lna
     - rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd (parameter lg1_bond)
   * - lna_core
     - lg1 s1 d1 lg2a lg2b d2 out vdd vdd1 vss_in vss vss_supply iref pd
   * - lna_stage1
     - lg1 s1 d1 gate vb1 pd vss_in
   * - lna_stage2
     - d1 lg2a lg2b d2 out gate vb2 pd vss_in vss
   * - lna_bias
     - iref pd vb1 vb2 vdd vss vss_in (vss is vss_supply in the core)

Until the core was drawn, a wiring estimate (lna_core_wires, with a gate-drain estimate of 0.25 fF
a finger on M1 and 0.12 fF a finger on M2) was one instance in lna_core, and the stage cells bring
out their gates for it. It left the lna with the drawing, because the wiring is now extracted.

With the first cut's values and the ground feed on every pin, K at fast_cold was 0.90 with the
substrate on a pin of its own and the decoupling and bias on vss, 0.82 with the substrate on
vss_in and 0.84 with it on vss. Shorting one feed at a time showed that the vss feed did the harm.
With the decoupling on an ideal ground K rose to 1.68, because the decoupling then no longer held
vdd, and through the vdd1 filter and Ld1 the node d1, to the bounce of the output stage's return.
With the decoupling and bias on a pin of their own, K at fast_cold was 1.37 with a fourth pin for
the substrate, 1.23 with the substrate on vss_in, 1.36 with it on vss (but 1.26 at typical, at
10.5 GHz) and 1.18 with it on vss_supply. vss_in was kept, which needs no fourth pin. The shields
of all five coils on the substrate pin gave K of 0.08.

Re-centring on the ground feed
------------------------------

The search (``make recentre``) moved Ls1 from 0.53 to 0.46 nH to make room for the 0.1 nH feed of
vss_in, and set the other values below. Rg2 and the vdd1 filter are rppd (170 ppm/K), because the
rsil (3100 ppm/K) of the first cut was lowest at fast_cold, where K is lowest.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Lg1, Ls1, Ld1, Lg2, Ld2
     - 1.70, 0.46, 1.35, 2.62, 1.58 nH
   * - Cin, C1, Cc, C2
     - 3.3 pF, 0.22 pF, 5.3 pF, 0.40 pF (cap_cmim of 47.195, 12, 59.385 and 16.28 um square)
   * - Rb1, Rb2, Rg2
     - 3.8 kohm, 2.0 kohm, 17 ohm (rppd)
   * - damping of s1, d1, d2
     - 145 ohm, 300 ohm, 1.5 kohm (rppd)
   * - stage currents
     - about 6.0 mA and 4.2 mA at typical

Lg1, Ld1, Rg2 and the d2 damping were later changed on the extracted core, to 2.25 nH, 1.15 nH,
29 ohm and 1 kohm (below).

Single changes from these values (``make trials``, worst corner of each figure):

.. list-table::
   :header-rows: 1

   * - Change
     - K min
     - nf max (dB)
     - S21 min (dB)
   * - none
     - 1.413
     - 3.287
     - 13.92
   * - C1 left out, Ld1 of 1.55 nH
     - 1.342
     - 3.143
     - 14.23
   * - C1 of 16 um square, Ld1 of 1.2 nH
     - 1.448
     - 3.482
     - 13.59
   * - 150 fF from gate to s1, Lg1 of 1.45 nH
     - 1.472
     - 3.848
     - 12.92
   * - 150 fF from gate to s1, Lg1 of 1.25 nH
     - 1.445
     - 3.832
     - 12.84
   * - Rb1 doubled to 7.5 kohm
     - 1.398
     - 3.237
     - 13.98
   * - Rb2 doubled
     - 1.309
     - 3.225
     - 14.13
   * - d1 damping raised to 440 ohm
     - 1.304
     - 3.177
     - 14.09
   * - 33 source fingers for stage 1
     - 1.403
     - 3.360
     - 13.74
   * - Rg2 as the first cut's rsil (11 ohm)
     - 1.311
     - 3.236
     - 14.14

The gate-source capacitor of the MEMS-inductor paper (section 4.2 of "Design of Integrated CMOS
LNA using Suspended MEMS Inductor for Wireless Applications") lets Lg1 shrink, but it lowers the
real part that Ls1 reflects and moves M1 from its noise match. Here it cost 0.56 dB at slow_hot, so
it was left out. The noise at slow_hot is then split between the source (about half), M1, the loss
of Lg1 and stage 2 seen through the gain of stage 1 (about a fifth), so more stage-1 current (38 in
place of 33 source fingers) and less d1 damping paid best.

Interstage shunt capacitor
--------------------------

C1 is drawn as a cap_cmim of 0.22 pF from d1 to vss_in, in parallel with the drain capacitance of M1
and the d1 wire. Leaving it out would save 0.14 dB of noise at slow_hot, and K at fast_cold would
fall from 1.41 to 1.34 (table above). C1 was kept, so that a fixed part of the d1 capacitance does
not move with bias and process.

Ground inductance
-----------------

The ground tolerance was first taken from ``make ground`` sweeping one pin at a time at fast_cold
with the other pins at 0.1 nH, judged on K alone. That gave 0.275 nH for vss_in, 0.75 nH for vss and
over 1 nH for vss_supply, and the datasheet stated those limits. They were wrong. With vss alone at
0.75 nH, K was 0.600 at typical and 0.316 at slow_hot (S21 12.02 dB), and with all three pins at
their stated maxima together, K was -0.046 at fast_cold with S21 at 11.59 dB and S11 at -7.12 dB, a
resonance near 11 GHz (extracted, three-pin design). A package gives every pin its downbonds at
once, so the sweep now moves every ground pin together and judges every row.

``make ground`` (design/ground_sweep.py) feeds all four pins through 0.05 ohm and the same
inductance, 0.1 to 0.5 nH in steps of 0.05 nH, and runs sp and noise on the extracted core. On the
bench rf_in goes straight to the port or source. In the package it comes through a 1 nH bond wire
of Q 30 and Lg1 is drawn shorter by 1 nH (lg1_bond). The tables give the worst of the five corners
at each point, from ``make ground GROUND_ARGS="--jobs 5 --corners typical slow_hot slow_cold
fast_cold fast_hot"`` at commit 84db679 (extracted). The make target's default runs typical,
slow_hot and fast_cold.

On the bench:

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - K min
     - abs(Delta) max
   * - 0.10
     - 16.00 (slow_hot)
     - -16.20 (fast_cold)
     - 3.07 (slow_hot)
     - 2.008 (fast_cold, 5.05 GHz)
     - 0.975
   * - 0.15
     - 15.31 (slow_hot)
     - -16.49 (fast_cold)
     - 3.08 (slow_hot)
     - 1.941 (fast_cold, 5.03 GHz)
     - 0.975
   * - 0.20
     - 14.69 (slow_hot)
     - -16.94 (fast_cold)
     - 3.11 (slow_hot)
     - 1.427 (slow_hot, 20.00 GHz)
     - 0.975
   * - 0.25
     - 14.15 (slow_hot)
     - -16.92 (fast_cold)
     - 3.15 (slow_hot)
     - 1.247 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.30
     - 13.66 (slow_hot)
     - -16.30 (fast_cold)
     - 3.20 (slow_hot)
     - 1.221 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.35
     - 13.20 (slow_hot)
     - -15.17 (fast_cold)
     - 3.25 (slow_hot)
     - 1.215 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.40
     - 12.76 (slow_hot)
     - -13.91 (fast_cold)
     - 3.29 (slow_hot)
     - 1.210 (slow_hot, 20.00 GHz)
     - 0.975
   * - 0.45
     - 12.34 (slow_hot)
     - -12.88 (fast_cold)
     - 3.34 (slow_hot)
     - 1.205 (slow_hot, 20.00 GHz)
     - 0.975
   * - 0.50
     - 11.92 (slow_hot)
     - -12.03 (fast_cold)
     - 3.38 (slow_hot)
     - 0.589 (slow_hot, 11.48 GHz)
     - 0.975

In the package:

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - K min
     - abs(Delta) max
   * - 0.10
     - 15.96 (slow_hot)
     - -10.43 (fast_hot)
     - 3.08 (slow_hot)
     - 2.011 (fast_cold, 5.04 GHz)
     - 0.975
   * - 0.15
     - 15.26 (slow_hot)
     - -12.02 (slow_hot)
     - 3.09 (slow_hot)
     - 1.950 (fast_cold, 5.02 GHz)
     - 0.975
   * - 0.20
     - 14.60 (slow_hot)
     - -13.93 (slow_hot)
     - 3.12 (slow_hot)
     - 1.372 (slow_hot, 20.00 GHz)
     - 0.975
   * - 0.25
     - 14.01 (slow_hot)
     - -13.32 (fast_cold)
     - 3.16 (slow_hot)
     - 1.218 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.30
     - 13.48 (slow_hot)
     - -12.46 (fast_cold)
     - 3.21 (slow_hot)
     - 1.195 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.35
     - 12.99 (slow_hot)
     - -11.80 (fast_cold)
     - 3.25 (slow_hot)
     - 1.195 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.40
     - 12.52 (slow_hot)
     - -11.30 (fast_cold)
     - 3.30 (slow_hot)
     - 1.199 (slow_cold, 20.00 GHz)
     - 0.975
   * - 0.45
     - 12.07 (slow_hot)
     - -10.89 (fast_cold)
     - 3.35 (slow_hot)
     - 0.938 (slow_hot, 11.33 GHz)
     - 0.975
   * - 0.50
     - 11.64 (slow_hot)
     - -10.56 (fast_cold)
     - 3.40 (slow_hot)
     - 0.489 (slow_hot, 11.31 GHz)
     - 0.975

Every row holds at every corner up to 0.45 nH on every pin together on the bench and up to 0.40 nH
in the package. K is the first row to fail, at 0.50 nH on the bench (0.589 at 11.5 GHz at slow_hot)
and at 0.45 nH in the package (0.938 at 11.3 GHz at slow_hot). S21 follows at 0.50 nH (11.64 dB at
slow_hot in the package). From 0.2 nH up the lowest K in the sweep lies at 20 GHz, its top end, and
is still falling there, so the margin above 20 GHz is not known.

The tables above belong to the bias block with diodes at Vds = Vgs and the coil model whose only
loss was a series resistor. With the bias loops and the coil's own DC resistance, ``make ground
JOBS=1`` at commit 743cd25 (typical, slow_hot and fast_cold, extracted) gives a tolerance set by
gain instead of stability. Every row holds up to 0.35 nH on every pin together on the bench and in
the package, and S21 is the first row to fail, 11.96 dB on the bench and 11.82 dB in the package at
slow_hot at 0.40 nH. K stays above 1.8 over the whole sweep to 0.50 nH (lowest 1.82 on the bench at
0.15 nH, fast_cold, near 4.4 GHz), because the coil model now loses its Q through the band and
above it instead of gaining it. The S21 of the new coil model is about 0.5 dB lower at every point,
which moves the gain limit from 0.45 to 0.35 nH on the bench.

Ground inductance in a test package
-----------------------------------

The tolerance above holds for the bench's supply feed (1 ohm and 0.5 nH to the die's vdd) with the
50 ohm port on the die's rf_out. A test package also bonds those two pins, so ``make ground`` runs a
third condition, test_package. vdd comes through a 1 nH bond wire from 100 pF at the package pin,
with the bench feed behind the pin (bonded_supply in bench/supply.sp), rf_out reaches the port
through a 1 nH bond wire, and rf_in comes through the 1 nH bond in Lg1 as in the package. The mixer
input stays on the die's rf_out. The table gives the worst of typical, slow_hot and fast_cold at
each point, from ``make ground JOBS=1`` at commit 743cd25 (extracted).

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - K min
   * - 0.10
     - 14.64 (slow_hot)
     - -9.39 (slow_hot)
     - 3.33 (slow_hot)
     - 2.059 (fast_cold, 4.68 GHz)
   * - 0.15
     - 13.98 (slow_hot)
     - -10.68 (slow_hot)
     - 3.34 (slow_hot)
     - 1.976 (fast_cold, 4.60 GHz)
   * - 0.20
     - 13.30 (slow_hot)
     - -12.27 (slow_hot)
     - 3.38 (slow_hot)
     - 2.139 (fast_cold, 4.72 GHz)
   * - 0.25
     - 12.67 (slow_hot)
     - -13.58 (slow_hot)
     - 3.43 (slow_hot)
     - 2.213 (fast_cold, 4.99 GHz)
   * - 0.30
     - 12.09 (slow_hot)
     - -13.40 (fast_cold)
     - 3.48 (slow_hot)
     - 2.188 (fast_cold, 5.16 GHz)
   * - 0.35
     - 11.54 (slow_hot)
     - -12.86 (fast_cold)
     - 3.54 (slow_hot)
     - 2.123 (fast_cold, 5.22 GHz)
   * - 0.40
     - 11.01 (slow_hot)
     - -12.38 (fast_cold)
     - 3.60 (slow_hot)
     - 2.042 (fast_cold, 5.23 GHz)
   * - 0.45
     - 10.50 (slow_hot)
     - -11.96 (fast_cold)
     - 3.65 (slow_hot)
     - 1.955 (fast_cold, 5.21 GHz)
   * - 0.50
     - 10.01 (slow_hot)
     - -11.59 (fast_cold)
     - 3.70 (slow_hot)
     - 1.867 (fast_cold, 5.20 GHz)

abs(Delta) stays at 0.976 or below throughout. In the test package every row holds at the three
corners up to 0.30 nH on every ground pin together. S21 is the first row to fail, 11.54 dB at
slow_hot at 0.35 nH, where the bench supply feed and the port on the die gave 12.42 dB, so the
output bond and the bonded supply cost about 0.9 dB of gain there. K stays above 1.8 up to 0.50 nH.
At the bench's 0.1 nH S11 in the test package is -9.39 dB at slow_hot, within the specification's
-8 dB. Before the bias loops and the coil's DC resistance (``make ground`` at commit 1856854) the
test package held every row to 0.35 nH, and K fell to 0.705 at 11.2 GHz at slow_hot at 0.45 nH.

Reverse isolation in the package
--------------------------------

S12 in the band is printed by measure/sparams.py (s12_max_db) for the sp and package_sp benches.
``make isolation`` (design/ground_sweep.py --isolation) reruns the package sp bench with one change
at a time. The figures below are from it at commit 743cd25, five corners (extracted), as the range
over the corners. On the bench feed S12 is at most -31.89 dB (fast_hot) and at best -32.69 dB
(slow_cold), -32.13 dB at fast_cold (``signoff sim signoff/lna.toml sp`` at each corner at commit
743cd25, extracted).

.. list-table::
   :header-rows: 1

   * - Change to the package
     - S12 max (dB)
     - S21 min (dB)
   * - none
     - -28.08 to -28.40
     - 13.36 to 14.35
   * - vss_ls1 at 0.1 nH
     - -28.76 to -29.08
     - 13.93 to 14.95
   * - vss_in at 0.1 nH
     - -30.75 to -31.56
     - 13.28 to 14.21
   * - vss at 0.1 nH
     - -27.03 to -27.38
     - 14.38 to 15.73
   * - vss_supply at 0.1 nH
     - -30.50 to -30.80
     - 13.69 to 14.75
   * - every pin at 0.1 nH
     - -32.17 to -32.93
     - 15.38 to 16.98
   * - bond wire removed
     - -27.98 to -28.31
     - 13.41 to 14.43

The package costs about 4 dB of isolation, so the plan's -32 dB at fast_cold is met on the
bench feed and missed by 3.8 dB in the package (-28.21 dB there). vss_in carries most of the coupling.
Brought back to 0.1 nH alone it recovers 2.9 dB of the 4 dB at typical while S21 falls slightly, so
the gain does not explain it. vss_in is the substrate of the whole core. M2's body and the
substrate terminals of stage 2's resistors sit on it beside M1's body, the source damping of s1 and
stage 1's local returns, so output current returned through the substrate can reach the input loop
through the inductance of that one pin. vss_supply comes next (2.4 dB), through the return of the
supply decoupling and of the bias decoupling that holds vb1. vss_ls1 gives 0.7 dB, and removing the
bond wire raises S12 by 0.1 dB. A lower inductance on vss raises S21 by 1.0 to 1.4 dB and S12 by
about 1.0 dB with it. Before the bias loops and the coil's DC resistance the package gave -27.67 to
-28.02 dB (``make isolation`` at commit 1856854) with the same ranking of the pins.

Input loop in the package
-------------------------

With three ground pins, every pin at 0.25 nH and rf_in through a 1 nH bond wire (Lg1 shortened to
1.25 nH), K fell to 0.69 at 6.5 GHz at typical and 0.56 at 6.4 GHz at fast_cold, and S11 rose to
-6.1 and -4.5 dB at 5.85 GHz (extracted, design runs on a scratch copy of commit 63629d6, with Lg1
2.25 nH and Ls1 0.46 nH). The bond alone, with 0.1 nH grounds, left K at 1.39 and S11 at -12.9 dB at
fast_cold, and the grounds alone gave K of 0.90 at 6.1 GHz there. One pin at a time at 0.25 nH, with
the others at 0.1 nH, vss_in cost most (K 1.08 at fast_cold, against 1.38 for vss and 1.42 for
vss_supply, figures of the review of the drawn core that were not rerun here). The cause was that vss_in carried both the return of
Ls1 and the returns of the d1 tank (C1, the d1 damping and the vdd1 filter, which carries the
current of Ld1). The package inductance of that pin was common to the input loop and the output of
stage 1, so it fed d1 back into the source of M1.

``make returns`` (design/returns.py) moves the returns of the committed lna between pins and runs
sp on the extracted core at typical, slow_hot and fast_cold, on the bench (every pin at 0.1 nH) and
in the package (every pin at 0.25 nH, the 1 nH bond and lg1_bond). Each figure is the worst of the
three corners, from ``make returns RETURNS_ARGS="--jobs 7"`` at commit 3f27e54 (extracted, Lg1
2.55 nH and Ls1 0.50 nH). The d1 tank cases keep Ls1 and the input returns on vss_in and move C1,
the d1 damping capacitor and both vdd1 filter capacitors of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench K min
     - Bench S11 max (dB)
     - Package K min
     - Package S11 max (dB)
     - Package S21 min (dB)
   * - three pins, every input return on vss_in
     - 1.671 (fast_cold, 4.9 GHz)
     - -14.04 (fast_cold)
     - 0.715 (fast_cold, 6.3 GHz)
     - -6.23 (fast_cold)
     - 13.80 (slow_hot)
   * - Ls1 alone on vss_ls1
     - 1.705 (fast_cold, 5.2 GHz)
     - -14.93 (fast_cold)
     - 1.137 (fast_cold, 5.5 GHz)
     - -7.63 (fast_cold)
     - 13.47 (slow_hot)
   * - Ls1 and the input pad on vss_ls1
     - 1.801 (fast_cold, 5.2 GHz)
     - -15.40 (fast_cold)
     - 1.301 (fast_cold, 5.5 GHz)
     - -8.97 (fast_cold)
     - 13.61 (slow_hot)
   * - Ls1 and both shields on vss_ls1
     - 1.908 (fast_cold, 5.1 GHz)
     - -15.76 (fast_cold)
     - 1.644 (fast_cold, 5.6 GHz)
     - -11.97 (fast_cold)
     - 14.14 (slow_hot)
   * - Ls1, the input pad and both shields on vss_ls1
     - 2.008 (fast_cold, 5.0 GHz)
     - -16.20 (fast_cold)
     - 1.227 (slow_hot, 20.0 GHz)
     - -13.32 (fast_cold)
     - 14.01 (slow_hot)
   * - three pins, d1 tank on vss
     - 1.266 (fast_cold, 4.8 GHz)
     - -9.66 (fast_cold)
     - -1.310 (fast_cold, 7.6 GHz)
     - -7.87 (fast_cold)
     - 14.86 (slow_hot)
   * - three pins, d1 tank on vss_supply
     - 2.660 (fast_cold, 9.8 GHz)
     - -16.19 (slow_hot)
     - -0.995 (fast_cold, 7.5 GHz)
     - -10.66 (fast_cold)
     - 14.87 (slow_hot)
   * - three pins, d1 tank on a pin of its own
     - 2.371 (fast_cold, 4.8 GHz)
     - -15.26 (fast_cold)
     - -0.866 (fast_cold, 7.8 GHz)
     - -14.59 (fast_cold)
     - 13.95 (slow_hot)

Moving the d1 tank off vss_in, to vss, to vss_supply or to a pin of its own, made the package
unstable near 7.5 GHz (K below -0.6). That loop was not traced further, because the split on the
input side met every row. Giving Ls1 a return of its own helped, and S11 in the package improved
with each input return moved with it. The input pad's capacitance and the end capacitance of Lg1 (79 fF at
each end for 1.25 nH) sit across the input loop, so their return was moved with Ls1's, away from
the d1 tank's. Ls1, the input pad and the shields of Lg1 and Ls1 therefore return on vss_ls1, which
meets nothing inside the core, so the core was not redrawn. The case with the input pad left on
vss_in has a higher K in the package (1.64 at 5.6 GHz), but every S11 is worse, and in the joint
sweep it gained nothing at 0.45 and 0.5 nH (K 1.038 and 0.494 at slow_hot in the package, a design
run on the same netlists), so the pad stays on vss_ls1.

The inductance of vss_ls1 adds to Ls1. The bond lowers the series loss before M1, because the bond's
Q of 30 replaces 1 nH of a coil of Q 8, which lowers the real part at the pin. The re-centring
therefore judged one grid of Lg1 and Ls1 on the bench and in the package with the feed inductance of
every pin at 0.1 and 0.25 nH (``make match MATCH_ARGS="--lg1 2.25 2.45 2.55 2.65 --ls1 0.46 0.5
0.54 --feeds 0.1 0.25 --bond 0 1 --jobs 7"``, extracted, worst of the five corners, on the netlists
of commit 03dc1f6, whose Lg1 and Ls1 were 2.25 and 0.46 nH, with the script as committed in 84db679). An
excerpt:

.. list-table::
   :header-rows: 1

   * - Lg1, Ls1 (nH)
     - Feed (nH), bond
     - S21 min (dB)
     - S11 max (dB)
     - K min
     - NF max (dB)
   * - 2.25, 0.46
     - 0.1, none
     - 16.33
     - -19.28
     - 1.994
     - 2.92
   * - 2.25, 0.46
     - 0.1, bond
     - 16.11
     - -9.32
     - 2.011
     - 3.06
   * - 2.25, 0.46
     - 0.25, none
     - 14.38
     - -14.85
     - 1.234
     - 3.01
   * - 2.25, 0.46
     - 0.25, bond
     - 14.09
     - -11.29
     - 1.197
     - 3.14
   * - 2.45, 0.5
     - 0.1, none
     - 16.04
     - -17.61
     - 2.002
     - 3.03
   * - 2.45, 0.5
     - 0.1, bond
     - 15.96
     - -10.33
     - 2.009
     - 3.09
   * - 2.45, 0.5
     - 0.25, none
     - 14.16
     - -16.08
     - 1.241
     - 3.12
   * - 2.45, 0.5
     - 0.25, bond
     - 13.98
     - -12.55
     - 1.209
     - 3.16
   * - 2.55, 0.5
     - 0.1, none
     - 16.00
     - -16.20
     - 2.008
     - 3.07
   * - 2.55, 0.5
     - 0.1, bond
     - 15.96
     - -10.43
     - 2.011
     - 3.08
   * - 2.55, 0.5
     - 0.25, none
     - 14.15
     - -16.92
     - 1.247
     - 3.15
   * - 2.55, 0.5
     - 0.25, bond
     - 14.01
     - -13.32
     - 1.218
     - 3.16
   * - 2.55, 0.54
     - 0.1, none
     - 15.79
     - -16.55
     - 2.003
     - 3.12
   * - 2.55, 0.54
     - 0.1, bond
     - 15.76
     - -10.90
     - 2.007
     - 3.14
   * - 2.55, 0.54
     - 0.25, none
     - 13.94
     - -16.13
     - 1.243
     - 3.21
   * - 2.55, 0.54
     - 0.25, bond
     - 13.81
     - -12.95
     - 1.213
     - 3.22
   * - 2.65, 0.5
     - 0.1, none
     - 15.95
     - -14.66
     - 2.013
     - 3.11
   * - 2.65, 0.5
     - 0.1, bond
     - 15.95
     - -10.40
     - 2.013
     - 3.09
   * - 2.65, 0.5
     - 0.25, none
     - 14.12
     - -17.39
     - 1.254
     - 3.20
   * - 2.65, 0.5
     - 0.25, bond
     - 14.03
     - -13.98
     - 1.227
     - 3.17

The weakest figure of the committed values was S11 in the package with 0.1 nH grounds, -9.32 dB.
Lg1 of 2.55 nH and Ls1 of 0.50 nH raise it to -10.43 dB and hold every other case near -13 dB or
lower, for up to 0.15 dB of noise figure and 0.34 dB of S21, so they were adopted. Lg1 then stands for
2.55 nH from the package pin to the core's lg1, bond included, and an integrator draws the coil
shorter by the bond (1.55 nH for a 1 nH bond). The degeneration is Ls1 plus the inductance of
vss_ls1, 0.60 to 0.75 nH over the range of 0.1 to 0.25 nH.

Stage-2 gate and drain damping
------------------------------

Two failures set Rg2 and the d2 damping. On the schematic, with Rg2 at 13 ohm and the d2 damping at
2.1 kohm, K with no inductance on vss was 0.89 at 7 GHz, because the bench feed of vss degenerates
M2, and Rg2 was raised to 17 ohm and the d2 damping lowered to 1.5 kohm. On the extracted core with
those values K with no inductance on vss was 0.888 at 7.8 GHz at fast_cold, and below 1 at four of
the five corners, so the amplifier leaned on its own ground feed. The off-core coils did not mend it
(K of 0.89 to 1.06 over Lg2 of 2.4 to 2.85 nH, Ld2 of 1.4 to 1.58 nH, Lg1 of 2.25 to 2.65 nH and
Ld1 of 0.95 to 1.15 nH, ``design/match.py --ground vss 0``). Rg2 was raised to about 29 ohm (drawn
length 2 um) and the d2 damping lowered to 1 kohm (15 um), which gives K of 1.251 with vss ideal
and costs 0.6 dB of S21 (below).

Schematic results before drawing
--------------------------------

On the netlists as re-centred on the schematic, with the wire estimate and the first Lg1, Ld1, Rg2
and d2 damping (1.70 nH, 1.35 nH, 17 ohm and 1.5 kohm), by ``signoff sim signoff/lna.toml BENCH
--corner CORNER --samples 0`` before the core was drawn. These values were superseded on the
extracted core (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - s21_min_db
     - 15.40
     - 13.92
     - 14.89
     - 16.49
     - 15.66
   * - s11_max_db
     - -13.63
     - -15.71
     - -15.42
     - -11.62
     - -12.22
   * - s12_max_db
     - -25.68
     - -25.52
     - -25.82
     - -26.04
     - -25.61
   * - k_min (at GHz)
     - 1.533 (4.16)
     - 1.684 (3.98)
     - 1.528 (3.98)
     - 1.413 (4.31)
     - 1.543 (4.40)
   * - delta_max
     - 0.974
     - 0.976
     - 0.975
     - 0.972
     - 0.972
   * - nf_max_db
     - 2.724
     - 3.287
     - 2.268
     - 2.147
     - 3.102
   * - function gain_db
     - 15.84
     - 14.30
     - 15.33
     - 16.96
     - 16.05

power_mw is 13.61 at typical, pd_current_ua is 1.04 at fast_hot, and over the 30 mismatch samples
(``--samples 30``) power_mw runs from 12.90 to 14.41 and s21_min_db from 15.15 to 15.64. S21 at
typical stays 1.6 dB below the plan's 17 dB, because every step that raised it lowered K at
fast_cold. S12 is highest in the band at -25.5 dB, against the plan's -32 dB. Supply power outside
the typical corner is not a row, and reaches 16.59 mW at fast_cold.

Drawn core
----------

layout/lna_core.py draws the core with the kit's PCells (``make layout``, build/gds/lna_core.gds)
and doc/lna_core.png is generated from that GDS by layout/plot.py (``make plot``). The two stages
form a row along the bottom edge, because the coils sit outside the core below it: lg1 enters on the
left edge, s1, d1, vdd1, lg2a, lg2b and d2 leave on the bottom edge, and out leaves on the right
edge. The supply decoupling and the vdd1 filter are tiled in three columns of MIM plates above the
stages and over the channel above stage 1, and the bias block sits under the decoupling plates.

M1 is one nmos PCell of 62 fingers of 4 um, of which the two end fingers are dummies, and the
stage-1 diode is a PCell of six 4 um fingers (four active) beside M1 in the same row and
orientation. M2 and the stage-2 diode are drawn the same way with 2 um fingers. Each diode's drains
rise on Metal3 beside its gate feed, to Metal4 at 88 um (stage 1) and Metal2 at 95 um (stage 2), and
cross to the bias block's drain1 and drain2 spines. Over the stage-2 diode the source plate of M2 is
Metal4 alone, so that the drain can rise on Metal3. In the bias block the reference row is dummy,
hold1, R, R, sink, R, R, R, hold2, dummy, then the cascode, and the mirror row spreads the two banks
of sources evenly about the PMOS diode with a dummy unit at each end. The feedback devices share the
PMOS clamp's row, and xlift and xshift lie along a row of their own at the top of the block. Dummies
are shorted devices that LVS drops. Each group has its own tie ring.

Every ptap ring and NMOS body is on vss_in, and vss and vss_supply run as their own metal straps to
the left and right edges. LVS cannot see an open in vss_in between two of its rings, because Magic
joins every substrate tie, so the grounds were checked once with a KLayout connectivity run on
Metal1 to TopMetal2 and their vias alone (a script outside the project): all 1,384 substrate tie
contacts are on the one metal net labelled vss_in, and vss and vss_supply are each one labelled
metal net with no ties. The same run on a copy with the Metal1 link between the two stage rings
removed reported the ties of stage 2 on a separate net.

The core is 223.0 um by 267.4 um, 59,636 um2 (lna_core.area_um2), within the 60,000 um2 budget.
Keeping every decoupling MIM a 58 um square did not fit that budget, so the tiles of each group are
rectangles whose summed area equals the schematic's. LVS merges parallel MIMs by area: a group
drawn with 12% more perimeter matched, and one drawn 2.2% short on area failed. An assertion in the
script stops the build if a group runs out of room or a tile passes the 5,625 um2 of rule MIM.g.

The extracted wiring against the schematic's former estimate (signoff extract, fF):

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Extracted
     - Estimate
   * - M1 gate to d1
     - 3.2
     - 15
   * - M2 gate to d2
     - 1.3
     - 3.6
   * - gate of M1 to vss_in (mostly the bottom plate of Cin)
     - 37.0
     - none
   * - d1 to s1
     - 33.6
     - none
   * - d1 to vss_in
     - 33.4
     - 30
   * - lg2a to vss_in (the bottom plate of Cc)
     - 39.5
     - 10
   * - d2 to vss_in and vss
     - 24.6
     - 20
   * - lg1, s1, out to vss_in
     - 5.8, 7.3, 5.3
     - 20, 30, 15

Layout failures met while the core was drawn:

- 45 pSD.b markers, because each pmos PCell draws its own pSD and at a 0.5 um device gap the pieces
  were 0.14 um apart. One pSD rectangle now covers each pmos row.
- 113 M1.d markers on isolated gate-contact pads of 0.29 um square. The pads are 0.31 um.
- V3.b1 markers on 8 by 8 Via3 arrays at 0.22 um spacing, since arrays over 3 by 3 need 0.29 um.
  Every array of Via1 to Via4 uses 0.29 um.
- TM1.b markers, because the top plate of a 58 um cap_cmim lies only 0.02 um inside the MIM edge
  (0.36 um for 36 um) and the TopVia2 pad widened the island. The taps sit 2.7 um off the MIM.
- V2.a, V3.a and M4.c1 markers where overlapping via stacks drew cuts on different grids. Cuts are
  placed on one grid a cell, and the d1 link between the stages, whose cell origins are not on the
  cut pitch, is metal only.
- LVS shorts: the mirror to vdd where a widened vdd track also widened a dummy gate track, and Rg2
  where the Metal2 gate riser crossed the head that held a via stack. The dummy gate tracks stay
  0.3 um, and Rg2's heads were swapped.
- An LVS open of lg2b after Rg2 was lengthened, because the Metal3 strip ended below the new head.
  The strip now reaches the higher head.
- d1 to s1 was 71.4 fF while the drain strips of M1 ran on Metal2 beside the source pads. The drains
  leave on Metal1 below the fingers, which gives 33.6 fF.

Layout fault
------------

tests/faults/layout_gate_via.patch stops the via stack at the stage-1 gate hub at Metal4, so the
Metal5 bottom plate of Cin no longer reaches the gate of M1. signoff/lna_core.toml rebuilds the GDS
with ``make layout`` on the patched copy, and LVS must fail (gate1 unmatched).

Re-centring on the extracted core
---------------------------------

The first extraction, with the values re-centred on the schematic, met every row but moved the
input match. S11 at fast_cold went from -12.23 dB (design/schematic.toml, sp) to -8.56 dB
(extracted), and s11_stretch failed at typical, fast_cold and fast_hot, while S21 rose by 1.2 to
1.4 dB and the noise figure fell by about 0.3 dB.

Cause: the extracted MOS devices carry pre_layout=0. In the kit's model that shortens the overlap
length and drops the fringe term, because the extractor is expected to add the gate-to-contact
capacitance back, and Magic adds only about 0.05 fF a finger. At typical (vg 0.5 V, vd 1.1 V) a
4 um finger has a cgdol of 1.815 fF at pre_layout=1 against 1.142 fF at 0, and cgsol drops about as
much, so M1 loses about 40 fF of Cgd and 49 fF of Cgs and M2 about 11 fF and 13.5 fF. That detunes
the d1 tank, which reaches the input through the Miller capacitance of M1. The extracted figures
are the ones judged, and the silicon lies between the two settings, so the match was re-centred to
hold with both. A gate-source capacitor of about 150 fF was tried first, on the schematic with
pre_layout set to 0 and the measured wiring as loads: S11 improved by 1.4 dB but the noise figure
rose by 0.34 to 0.57 dB, because the detuning sits at d1, not at the gate.

Fix: Lg1 and Ld1 sit outside the core, so the match was re-centred on the extraction without
redrawing (``make match``, design/match.py). The grid below gives the worst figure over the five
corners of each point, on the extracted core with Rg2 and the d2 damping as then drawn.

.. list-table::
   :header-rows: 1

   * - Ld1, Lg1, Ls1 (nH)
     - S21 min (dB)
     - S11 max (dB)
     - K min
     - nf max (dB)
   * - 1.35, 1.70, 0.46 (as first drawn)
     - 16.15
     - -8.56
     - 1.223
     - 2.79
   * - 1.55, 1.70, 0.46
     - 15.81
     - -8.20
     - 1.191
     - 2.84
   * - 1.35, 1.85, 0.46
     - 16.22
     - -9.60
     - 1.301
     - 2.77
   * - 1.35, 2.15, 0.46
     - 16.29
     - -11.37
     - 1.444
     - 2.79
   * - 1.35, 2.30, 0.52
     - 15.95
     - -11.08
     - 1.550
     - 2.90
   * - 1.25, 2.15, 0.46
     - 16.47
     - -11.91
     - 1.448
     - 2.77
   * - 1.15, 2.25, 0.46 (kept)
     - 16.66
     - -12.94
     - 1.409
     - 2.77

A longer Ld1 made the extracted match worse, against the trend on the schematic with pre_layout
set to 0 and estimated wiring, where about -2.2 dB of S11 came with each 0.1 nH more of Ld1. Lg1 was
the lever on the extraction.

The stability fix of the section on ground inductance then followed, with the grid below at the
bench feed, except for the last column, which is K with no inductance on vss (``design/match.py
--rg2 ... --damp2 ...``, drawn lengths in um).

.. list-table::
   :header-rows: 1

   * - Rg2, d2 damping length (um)
     - S21 min (dB)
     - S11 max (dB)
     - K min
     - nf max (dB)
     - K min, vss ideal
   * - 1.06, 22.8 (17 ohm, 1.5 kohm)
     - 16.66
     - -12.94
     - 1.409
     - 2.77
     - 0.888
   * - 1.5, 22.8
     -
     -
     -
     -
     - 1.014
   * - 2.0, 15 (29 ohm, 1 kohm, kept)
     - 16.04
     - -14.94
     - 1.598
     - 2.88
     - 1.249
   * - 2.5, 12
     - 15.67
     - -16.19
     - 1.718
     - 2.94
     - 1.401

The new resistor lengths were drawn by editing two constants of layout/lna_core.py, and DRC and
LVS stayed clean.

Results on the extracted core
-----------------------------

The table below is from one whole run, ``signoff run signoff/lna.toml``, of .ci/run on a clean clone
of commit 1185bfb, before the bias loops and the coil model's own DC resistance, with the extracted
core and the schematic coils and pads. Every binding row and every own row was met at every corner.
The package rows have every ground pin at 0.25 nH and a 1 nH bond wire in Lg1. The lna as it stands
is in the datasheet's results, from the whole run of .ci/run at commit 63b51a5, where every row is
met at every corner as well: S21 at least 15.36 dB (slow_hot), NF at most 3.47 dB (fast_hot), K at
least 1.918 (fast_cold), 13.41 mW at typical, and in the package S21 at least 13.36 dB and NF at
most 3.49 dB. The bias loops and the new coil model cost 0.6 to 1.7 dB of S21 and up to 0.4 dB of
noise figure against the table, mostly through the coil's Q falling through the band.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - s21_min_db
     - 17.50
     - 16.00
     - 17.02
     - 18.67
     - 17.71
   * - s11_max_db
     - -17.38
     - -17.76
     - -16.74
     - -16.20
     - -17.06
   * - s12_max_db
     - -31.52
     - -31.65
     - -31.96
     - -31.54
     - -31.18
   * - k_min (at GHz)
     - 2.313 (5.09)
     - 2.739 (5.08)
     - 2.437 (4.99)
     - 2.008 (5.05)
     - 2.239 (5.17)
   * - delta_max
     - 0.973
     - 0.975
     - 0.974
     - 0.971
     - 0.971
   * - nf_max_db
     - 2.60
     - 3.07
     - 2.14
     - 2.10
     - 2.99
   * - function gain_db
     - 18.15
     - 16.58
     - 17.66
     - 19.37
     - 18.33
   * - package s21_min_db
     - 15.13
     - 14.01
     - 14.88
     - 15.91
     - 15.13
   * - package s11_max_db
     - -14.27
     - -15.01
     - -15.16
     - -13.32
     - -13.66
   * - package k_min (at GHz)
     - 1.255 (20)
     - 1.227 (20)
     - 1.218 (20)
     - 1.265 (20)
     - 1.262 (20)
   * - package nf_max_db
     - 2.67
     - 3.16
     - 2.18
     - 2.14
     - 3.09

power_mw is 13.56 at typical and pd_current_ua 1.03 at fast_hot. Over the 30 mismatch samples at
typical, power_mw runs from 13.08 to 14.18 (mean 13.56, mean plus two sigma 14.07) and s21_min_db
from 17.38 to 17.77. S12 is 3 dB lower than with three ground pins (-28.5 dB at fast_hot, run at
45c38ca) and stays up to 0.8 dB above the plan's -32 dB. In the package S12 rises to -27.7 dB and the
lowest K lies at 20 GHz at every corner.

Extraction against schematic
----------------------------

The schematic column is design/schematic.toml (the blocks of ip/ as schematic, no wire loads,
pre_layout=1), and the extracted column the whole run at 45c38ca, both with the values of that
commit (three ground pins, Lg1 2.25 nH, Ls1 0.46 nH). The datasheet's results give both columns for
the committed values. The figures are at typical and at the corner where the extracted row is worst (the schematic's own worst corner, where it
differs, is given in parentheses).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - s21_min_db
     - typical
     - 15.49
     - 17.47
   * - s21_min_db
     - slow_hot
     - 14.10
     - 16.03
   * - s11_max_db
     - typical
     - -17.24
     - -17.44
   * - s11_max_db
     - fast_cold
     - -16.89 (slow_hot -16.49)
     - -14.91
   * - s12_max_db
     - typical
     - -27.32
     - -28.74
   * - s12_max_db
     - fast_hot
     - -27.20
     - -28.54
   * - nf_max_db
     - typical
     - 2.89
     - 2.42
   * - nf_max_db
     - slow_hot
     - 3.41
     - 2.88
   * - k_min
     - typical
     - 1.827
     - 1.750
   * - k_min
     - fast_cold
     - 1.682
     - 1.599
   * - power_mw
     - typical
     - 13.62
     - 13.62

Extraction raises S21 by about 2 dB and lowers the noise figure by about 0.5 dB, and moves S11 by up
to 2 dB at fast_cold. The cause is the device capacitance rather than the wiring: the extracted
devices carry pre_layout=0 and so about 90 fF less overlap capacitance on M1 and 25 fF less on M2
(section above), while the extracted wiring adds only 3.2 fF from gate to drain on M1 and 1.3 fF on
M2. The lower Cgd raises the gain of both stages and S12 falls by about 1.4 dB. The added plate
capacitance of Cin (about 30 fF at the gate of M1) and of Cc (about 40 fF at lg2a) is absorbed in
the match. At that commit both netlists met every row, and the stretch rows, at every corner.

With the bias loops and the coil model's own DC resistance the gap stays near 2 dB of gain, and the
plain schematic no longer meets every row (``make schematic`` at commit 26b0a24, whose ip/ is that of
743cd25). On the bench the noise figure reaches 4.06 dB at slow_hot and 4.07 dB at fast_hot at
5.85 GHz, against 3.47 dB at most on the extracted core, and in the package S21 falls to 11.43 dB
at slow_hot and 11.82 dB at fast_hot, against 13.36 dB at most, and the noise figure to 4.00 dB at
fast_hot. The model fitted to the plain schematic misses model_nf by the same margin. The coil
model's Q now falls through the band (7.75 to 6.72), which costs about 0.85 dB of gain and 0.4 dB
of noise figure at 5.85 GHz on both netlists, and the plain schematic had less margin to give. The
rows are judged on the extracted core, where every one holds. The schematic's pre_layout=1 overlap
capacitance is the pessimistic end of the device, so its misses are listed in signoff/pending and
not mended here.

Crossings
---------

``make crossings`` runs the short benches and the package benches once at each crossing of
design/crossings.toml, which lies outside signoff/ and so outside CI: every crossing of 1.08 and
1.32 V with -40 and 85 C at tt, ss and ff (the locked corners slow_hot, slow_cold, fast_cold and
fast_hot are left out), and ss with bcs passives and ff with wcs passives, each at the four crossings
of supply and temperature. Each bench and crossing has its own run folder, so the runs go side by side. The
figures below are from ``make crossings JOBS=2`` at commit 26d5801, on the extracted core in high
gain. The package columns have every ground pin at 0.25 nH and the 1 nH bond in Lg1, and the pd
column gives the pd bench with low_gain low, with it high, and on split supplies.

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 min (dB), bench / package
     - S11 max (dB), bench / package
     - NF max (dB), bench / package
     - K min, bench / package
     - power (mW)
     - pd (uA)
     - stage1 (ohm)
   * - slow_cold_high
     - 16.04 / 13.94
     - -19.23 / -13.77
     - 2.33 / 2.29
     - 1.349 / 2.166
     - 13.88
     - 5.14 / 5.14 / 4.20
     - 2.31
   * - fast_hot_low
     - 14.96 / 12.78
     - -19.82 / -11.41
     - 3.44 / 3.48
     - 1.520 / 2.252
     - 12.58
     - 2.04 / 2.03 / 2.05
     - 3.73
   * - slow_bcs
     - 14.44 / 12.34
     - -18.77 / -12.09
     - 3.45 / 3.50
     - 1.678 / 2.366
     - 11.59
     - 1.24 / 1.24 / 1.24
     - 3.39
   * - fast_wcs
     - 16.33 / 14.17
     - -18.96 / -12.86
     - 2.36 / 2.32
     - 1.269 / 2.107
     - 14.85
     - 5.14 / 5.14 / 4.21
     - 2.70
   * - typical_cold_low
     - 15.57 / 13.43
     - -19.61 / -12.21
     - 2.43 / 2.41
     - 1.334 / 2.140
     - 11.36
     - 2.43 / 2.43 / 2.43
     - 3.03
   * - typical_cold_high
     - 16.02 / 13.83
     - -20.39 / -12.70
     - 2.39 / 2.37
     - 1.314 / 2.151
     - 14.19
     - 2.97 / 2.97 / 2.43
     - 2.89
   * - typical_hot_low
     - 14.90 / 12.82
     - -19.68 / -12.15
     - 3.39 / 3.41
     - 1.560 / 2.286
     - 12.37
     - 2.74 / 2.73 / 2.74
     - 3.23
   * - typical_hot_high
     - 15.32 / 13.20
     - -20.22 / -12.56
     - 3.35 / 3.37
     - 1.521 / 2.283
     - 15.36
     - 3.33 / 3.32 / 2.74
     - 3.08
   * - slow_hot_high
     - 15.16 / 13.16
     - -20.54 / -13.53
     - 3.31 / 3.30
     - 1.587 / 2.321
     - 15.09
     - 5.39 / 5.38 / 4.41
     - 2.55
   * - fast_cold_low
     - 15.57 / 13.33
     - -20.51 / -11.45
     - 2.47 / 2.47
     - 1.305 / 2.115
     - 11.61
     - 1.14 / 1.14 / 1.14
     - 3.51
   * - slow_bcs_cold
     - 15.28 / 13.10
     - -20.85 / -12.25
     - 2.45 / 2.45
     - 1.405 / 2.189
     - 10.69
     - 1.14 / 1.14 / 1.14
     - 3.16
   * - slow_bcs_hot_high
     - 14.89 / 12.75
     - -19.26 / -12.45
     - 3.41 / 3.45
     - 1.624 / 2.355
     - 14.60
     - 1.52 / 1.52 / 1.24
     - 3.25
   * - slow_bcs_cold_high
     - 15.75 / 13.52
     - -21.80 / -12.69
     - 2.41 / 2.41
     - 1.373 / 2.195
     - 13.47
     - 1.39 / 1.39 / 1.14
     - 3.00
   * - fast_wcs_hot
     - 15.65 / 13.58
     - -20.18 / -12.77
     - 3.30 / 3.29
     - 1.459 / 2.228
     - 15.99
     - 6.29 / 6.26 / 5.21
     - 2.87
   * - fast_wcs_cold_low
     - 15.89 / 13.77
     - -18.27 / -12.30
     - 2.40 / 2.36
     - 1.280 / 2.093
     - 11.96
     - 4.21 / 4.21 / 4.21
     - 2.86
   * - fast_wcs_hot_low
     - 15.25 / 13.20
     - -19.43 / -12.29
     - 3.35 / 3.33
     - 1.487 / 2.227
     - 12.98
     - 5.19 / 5.16 / 5.21
     - 3.07

Every row of the sp, noise, power and package benches holds at every crossing. The package S21 is
lowest at slow_bcs, 12.34 dB, the bench S21 14.44 dB there, and the noise figure at most 3.45 dB on
the bench and 3.50 dB in the package (slow_bcs), so the stretch noise figure is met as well. Bench K
is lowest at fast_wcs, 1.269, and the real part at the stage-1 input at slow_cold_high, 2.31 ohm.
The bias loops hold the stage currents over the crossings, and the supply power at fast_wcs_hot is
15.99 mW, where no power row applies.

The pd bench reads more than the pd_current limit of 5 uA at five crossings at 1.32 V, up to 6.29 uA
at fast_wcs_hot. The limit is stated at fast_hot, where the row reads 2.43 uA. The bench averages
300 to 400 ns after its supply ramp, while each DC block of the step still charges through its 20
kohm bleed, and that charge is largest at 1.32 V. The same decks run to 2 us and averaged from 1.9 to
2.0 us give 0.98 uA at fast_wcs_hot (0.98 uA with low_gain high, 0.87 uA on split supplies) and
0.0002 uA at slow_cold_high (design runs of the pd decks of make crossings at 26d5801, extracted), so
the settled leakage meets the limit and the row's own figure does not. The case is listed in
signoff/pending (crossing_pd_current). Before the package mend (``make crossings`` at b63e229) the
pd bench read 6.29 uA at fast_wcs_hot as well.

The first run of the crossings with the package benches, at b63e229, found the package S21 under
12 dB at three crossings (Package gain at the hot crossings). Before the gain step (``make
crossings`` at commit 707cafe, four crossings, no package benches) every row held, the stretch noise
figure was missed at fast_hot_low (3.51 dB) and slow_bcs (3.54 dB), and the lowest real part at the
stage-1 input was 1.41 ohm at slow_cold_high.

Before the bias loops (``make crossings`` at commit 3f27e54) the lowest real part was 0.066 ohm at
slow_cold_high, the supply power at fast_wcs was 16.47 mW, and S21 reached 18.67 dB there. The
first pass, on the schematic, also failed on pd_current at slow_cold_high, 0.2 nA, which signoff
took for a figure in the wrong unit. The crossings configuration now lists pd_current_ua as
printed. On the schematic with the wire estimate the same crossings had given S21 of 14.02 dB
(slow_bcs) and noise figures up to 3.33 dB.

Linearity of the transistors
----------------------------

The p1db row is judged on the Verilog-A model in CI. ``make linearity`` records the transistors
for comparison, with bench/linearity.sp in design/linearity.toml, which lies outside signoff/ and so
outside CI. The lna sits alone between a 50 ohm source and a 50 ohm load, with the supply, grounds,
reference and pd fed as in the sp bench, because the model is fitted to that same two-port. The
available power of a 5.5 GHz tone, V^2 / (8 * 50 ohm) for a source amplitude V, is stepped from
-40 to -6 dBm in 1 dB steps. Each level is one transient from the operating point, and the
fundamental at rf_out is taken by a DFT over 22 cycles (4 ns) after 4 ns of ring-in. The gain is the
transducer gain, 20 log10(2 Vout / Vsource), where the source voltage goes through the same DFT so
that the loss of the linear interpolation cancels. P1dB is the input power at which the gain has
fallen 1 dB below its value at -40 dBm, interpolated linearly in dB. The curve is written to
compression.txt in each run folder (build/signoff/linearity.CORNER), and the figures to
build/linearity.txt.

The figures below are from one run of ``make linearity`` on the extracted core with the coils and
pads of ip/lna.sp, at commit 226826f (three ground pins, Lg1 2.25 nH, Ls1 0.46 nH). Each corner ran
on one core. The analysis of the swings further below is from the same design. With four ground
pins, Lg1 at 2.55 nH and Ls1 at 0.50 nH (``make linearity`` at commit 3f27e54) the small-signal gain
is 18.37 dB at typical and 19.61 dB at fast_cold, P1dB at the input -15.83 and -16.06 dBm, and P1dB
at the output 1.54 and 2.55 dBm, in 23 min 11 s and 23 min 59 s of one core each. With the bias loops
and the coil model's own DC resistance (``make linearity`` at commit 707cafe, each corner on one
core) the small-signal gain is 17.61 dB at typical and 18.19 dB at fast_cold, P1dB at the input
-14.97 and -14.60 dBm, and P1dB at the output 1.64 and 2.59 dBm, in 23 min 13 s and 23 min 59 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - fast_cold
   * - gain_small_db (at -40 dBm)
     - 18.01
     - 19.04
   * - p1db_in_dbm
     - -15.28
     - -15.29
   * - p1db_out_dbm
     - 1.73
     - 2.75
   * - wall time
     - 24 min 24 s
     - 22 min 45 s
   * - cpu time
     - 24 min 25 s
     - 22 min 45 s

Both corners clear the row's -22 dBm by almost 7 dB. The compression against the gain at -40 dBm is
smooth and shows no expansion, which suits the cubic term of the model.

.. list-table::
   :header-rows: 1

   * - Input power (dBm)
     - Compression at typical (dB)
     - Compression at fast_cold (dB)
   * - -30
     - 0.034
     - 0.032
   * - -25
     - 0.114
     - 0.107
   * - -20
     - 0.353
     - 0.336
   * - -15
     - 1.062
     - 1.069
   * - -6
     - 5.94
     - 6.33

Stage 2 sets the compression. At the 1 dB point (-15.3 dBm, a single level of the same netlist) the
gate of M2 swings from 0.34 to 1.02 V at typical around 0.72 V, against a threshold of 0.45 V. M2
is therefore cut off near the trough, where one finger carries 1 uA against 138 uA at rest, and
carries 440 uA a finger at the crest. d2 then falls to 0.44 V, which leaves M2 0.42 V of
drain-source voltage against a saturation voltage of 0.41 V at the crest, and rises to 1.93 V
through Ld2, above the 1.19 V at the chip's vdd. The mean current of M2 rises by 41%. At fast_cold M2 enters triode by 22 mV. Stage 1 stays linear. d1 swings
from 0.92 to 1.26 V at typical, and the drain-source voltage of M1 keeps 0.71 V above its
saturation voltage (0.84 V at fast_cold). The nodes read were rf_out, d1, s1, gate1, gate2, d2, vss,
vdd and vdd1, with the operating point of one finger of M1 and of M2.

The largest time step is 1/64 of a cycle (2.84 ps). Halving it to 1/128 moved the gain by 0.036 dB
at -40 dBm and 0.018 dB at -6 dBm at typical, and by 0.034 and 0.016 dB at fast_cold. An ac
analysis of the same netlist gives 18.06 dB at 5.5 GHz at typical, so the sweep reads the
small-signal gain 0.05 dB low. A ring-in of 12 ns in place of 4 ns moved the gain at -6 dBm by
0.016 dB.

The first deck allowed 1/32 of a cycle, and 1/16 against 1/32 moved the small-signal gain by only
0.03 dB. That check was misleading, because at both settings the truncation error of gear, not the
largest step, set the time points (1,584 and 1,637 in 8 ns). Against the ac gain both read 0.2 dB
low, since gear damps the tanks at that step. The step was therefore capped at 1/64 of a cycle and
checked against 1/128 and against the ac analysis.

``signoff sim --at`` refused to set cycle_steps while the deck used it only inside another
parameter's expression ("never uses {cycle_steps}"), so the deck passes it to .control with
.csparam. A run with a single level fails in ngspice ("indexing a scalar"), because vector(1) is a
scalar, so the step checks ran two levels each. ``signoff sim`` on design/linearity.toml prints the
bench's figures and an empty row table, without listing the locked rows that this bench does not
feed.

Intermodulation of the transistors
----------------------------------

``make iip3`` measures the third-order intercept of the transistors at typical with two-tone
transients, on the bench feed (bench/iip3.sp) and in the QFN package (bench/package_iip3.sp, with
0.25 nH on every ground pin and rf_in through the 1 nH bond wire in Lg1, as in bench/package_sp.sp).
Both benches belong to design/iip3.toml, which lies outside signoff/ and so outside CI. Two tones of
equal available power at 5.50 and 5.52 GHz drive rf_in from one 50 ohm source, and rf_out is loaded
by the mixer input and 50 ohm, as in the sp bench. A window of 50 ns holds 275 cycles of f1, 276 of
f2 and one of their difference, so every tone and product lies on the window's frequency grid. Each
level is one transient from the operating point at a fixed step of 2.5 ps, with 10 ns of ring-in
and then two windows. The deck writes the source voltage and rf_out of each level and a table of
the levels.

measure/iip3.py fits a constant and the tones at f1, f2, 2f1 - f2, 2f2 - f1, 3f1 - 2f2 and
3f2 - 2f1 to each window by linear least squares. The run fails unless the last two windows agree
within 0.05 dB on the fundamentals and 0.2 dB on the products, and the fitted source tones match
the level asked for within 0.05 dB. The intercept of the lower product is Pin + (P(f1) -
P(2f1 - f2)) / 2, that of the upper product uses f2 and 2f2 - f1, and iip3_dbm is the lower of the
two at the lowest level. The fitted slope of each product over the levels must lie within 2.7 to
3.3 dB per dB, and that of each fundamental within 0.9 to 1.1, or the levels are not in the
third-order region and the run fails. The levels are -35 and -30 dBm a tone, where the fundamentals
compress by less than 0.1 dB.

The figures below come from one run of ``make iip3`` at commit 707cafe on the extracted core with the
coils and pads of ip/lna.sp, the bias loops and the coil model with its own DC resistance, each
bench on one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - bench feed
     - package
   * - iip3_dbm
     - -6.78
     - -3.29
   * - iip3_lower_dbm (2f1 - f2)
     - -6.78
     - -3.28
   * - iip3_upper_dbm (2f2 - f1)
     - -6.78
     - -3.29
   * - oip3_dbm
     - 10.76
     - 11.63
   * - gain_db (at -35 dBm)
     - 17.54
     - 14.92
   * - lower_slope, upper_slope (dB per dB)
     - 2.944, 2.944
     - 2.985, 2.984
   * - f1_slope, f2_slope (dB per dB)
     - 0.986, 0.985
     - 0.993, 0.993
   * - wall time
     - 13 min 25 s
     - 13 min 24 s

.. list-table::
   :header-rows: 1

   * - Feed
     - Input a tone (dBm)
     - f1, f2 at rf_out (dBm)
     - 2f1 - f2, 2f2 - f1 at rf_out (dBm)
   * - bench
     - -35
     - -17.42, -17.50
     - -73.86, -73.93
   * - bench
     - -30
     - -12.50, -12.57
     - -59.14, -59.22
   * - package
     - -35
     - -20.06, -20.11
     - -83.51, -83.53
   * - package
     - -30
     - -15.10, -15.15
     - -68.59, -68.61

With the gain step (``make iip3`` at commit 7977c49, extracted, low_gain low, each bench on one core,
14 min 20 s and 14 min 52 s) iip3_dbm is -4.56 dBm on the bench feed and -1.30 dBm in the package,
oip3_dbm 11.79 and 12.40 dBm, gain_db 16.35 and 13.69 dB, and the product slopes 2.99 and 3.00 dB
per dB. The intercepts rose by 2.2 and 2.0 dB, and OIP3 by 1.0 and 0.8 dB, with 1.2 dB less gain.

Before the bias loops and the coil's DC resistance (``make iip3`` at commit db3c837) the intercept
was -7.41 dBm on the bench feed and -3.76 dBm in the package, with 0.8 dB more gain. Halving the step
to 1.25 ps on the bench feed at that commit (``signoff sim design/iip3.toml iip3 --corner typical
--samples 0 --at tstep=1.25p``, 24 min 28 s of one core) moved iip3_dbm by -0.08 dB, the gain by
+0.04 dB and the product slopes by under 0.01.

On the bench feed the intercept lies 8.2 dB above the single-tone P1dB of the transistors (-14.97 dBm
at typical, Linearity of the transistors), less than the 9.6 dB of a pure cubic, so the gain falls
faster than a cubic near P1dB, where M2 is cut off near the trough. In the package the gain is
2.6 dB lower and the input intercept 3.5 dB higher, while the output intercept moves by only
0.9 dB, which fits distortion that arises in the output stage.

Device stress
-------------

The kit's sg13_lv model cards set VDS_MAX, VGD_MAX, VGS_MAX and VDB_MAX to 1.6 V, and the header of
its MOS parameter file gives 1.5 V as the largest drain-source voltage of the measured data. Each
drain sits at its supply through its coil and swings about it, so the peak drain voltage is vdd plus
the swing. M2's drain swings most.

bench/stress.sp drives the lna on the bench feed, as the function bench does (supply feed, 0.1 nH
ground feeds, the bench reference source, the mixer input and the 50 ohm load), with pd low from the
operating point on. A 5.5 GHz tone of -30 dBm available from the 50 ohm source, the top of the
high-gain input range, starts at 0 s. The run lasts 4 ns with a largest step of 1/64 of a cycle, and
the peaks are taken over the last 2 ns (11 cycles). The bench prints the peak absolute Vds, Vgd,
Vgs and Vdb of each device and the worst of the two devices, and the rows stress_vds, stress_vgd and
stress_vgs hold the worst to 1.6 V at every corner. The plan's target of 1.5 V is stated in the rows'
descriptions and gates nothing.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
   * - M1
     - d1
     - gate1
     - s1
     - vss_in
   * - M2
     - d2
     - gate2
     - vss
     - vss_in

The gates are probed as the core's nets (v(xdut.xcore.gate1)), because gate is a port of
lna_stage1 and lna_stage2, so ngspice names that node by the core's net, and because the
extracted core is flat. v(xdut.xcore.xstage1.gate) is passed to ngspice unchanged by ``signoff sim``
and failed on both netlists ("no such vector" on the extracted core, an invalid expression with
--schematic). Extraction is capacitance only, so every finger's terminals sit on these nets and the
peaks over the nets are the peaks over the fingers.

The peaks settle within 2 ns of the tone's start. Before that they overshoot (M2's peak Vds 1.498 V
in the first 2 ns at fast_cold, against 1.485 V after). In runs of 38 ns at fast_cold the peak of
each 2 ns span from 2 ns on stayed within 0.1 mV at -30 dBm, and M2's peak Vds rose by 0.4 mV at
-22 dBm and by 4.5 mV at -12 dBm, and by 1.7 mV at -18 dBm at slow_cold, as the gate bias of M2
follows the rectified swing through Rb2 and Cc. The bench prints settle_change_mv, the largest
change of any peak from the 2 ns before the window to the window. A largest step of 1/128 of a
cycle at fast_cold raised M2's peak Vds by 1.5 mV and its peak Vgd by 1.9 mV.

The figures below are the -30 dBm level of ``make stress JOBS=3`` at commit 743cd25 (extracted, the
stress bench on the bench feed), with the bias loops and the coil model's own DC resistance. The
CPU time is that of ``signoff sim signoff/lna.toml stress --corner CORNER --samples 0`` at commit
1e598a3, extraction included, with typical run beside another run. The five corners take about
2 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Peak (V)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - M1 Vds
     - 1.142
     - 1.016
     - 1.023
     - 1.269
     - 1.265
   * - M1 Vgd
     - 0.569
     - 0.411
     - 0.366
     - 0.723
     - 0.781
   * - M1 Vgs
     - 0.589
     - 0.622
     - 0.673
     - 0.562
     - 0.501
   * - M1 Vdb
     - 1.143
     - 1.017
     - 1.024
     - 1.271
     - 1.266
   * - M2 Vds
     - 1.338
     - 1.193
     - 1.209
     - 1.480
     - 1.464
   * - M2 Vgd
     - 0.677
     - 0.492
     - 0.475
     - 0.856
     - 0.884
   * - M2 Vgs
     - 0.774
     - 0.814
     - 0.845
     - 0.737
     - 0.696
   * - M2 Vdb
     - 1.337
     - 1.192
     - 1.208
     - 1.478
     - 1.462
   * - CPU time (s)
     - 26.1
     - 21.5
     - 21.0
     - 20.3
     - 22.4

Every peak is under 1.6 V and under the 1.5 V target at every corner. The highest is M2's Vds,
1.480 V at fast_cold, 20 mV under the target (1.485 V before the bias loops, commit 1e598a3). The
plain schematic gave 1.292 V for it at typical against 1.330 V extracted (``--schematic`` at
1e598a3).

Input level of the 1.6 V limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make stress`` (design/stress_sweep.py) runs the stress bench on the extracted core at each input
level from -30 dBm upward in steps of 1 dB, one run from the operating point a level, at the five
corners, on the bench feed and in the package. The package is that of bench/package_sp.sp: every
ground pin through 0.25 nH and rf_in through the 1 nH bond wire with lg1_bond=1n. A sweep stops once
every peak has reached 1.6 V, and otherwise at -10 dBm, the top of the low-gain input range. The
level at which a peak first reaches 1.6 V is interpolated linearly in volts between the levels on
either side. Each sweep's table of peaks is written to build/stress/FEED.CORNER.txt, and
measure/stress.py reads it and finds the crossings. The figures below are from ``make stress
JOBS=3`` at commit 743cd25 (extracted), which took 110 CPU minutes (42 min on three cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - Feed
     - M2 Vds (dBm)
     - M2 Vdb (dBm)
     - M2 Vgd (dBm)
     - First
   * - typical
     - bench
     - -21.10
     - -21.04
     - -15.00
     - M2 Vds
   * - typical
     - package
     - -18.75
     - -18.19
     - -12.66
     - M2 Vds
   * - slow_hot
     - bench
     - -16.92
     - -16.94
     - -12.35
     - M2 Vdb
   * - slow_hot
     - package
     - -15.05
     - -14.58
     - -10.47
     - M2 Vds
   * - slow_cold
     - bench
     - -18.04
     - -18.04
     - -12.81
     - M2 Vds
   * - slow_cold
     - package
     - -15.96
     - -15.45
     - -10.76
     - M2 Vds
   * - fast_cold
     - bench
     - -25.42
     - -25.33
     - -17.35
     - M2 Vds
   * - fast_cold
     - package
     - -22.68
     - -22.03
     - -14.60
     - M2 Vds
   * - fast_hot
     - bench
     - -24.58
     - -24.49
     - -17.16
     - M2 Vds
   * - fast_hot
     - package
     - -22.01
     - -21.40
     - -14.58
     - M2 Vds

M1's Vds, Vgd, Vgs and Vdb and M2's Vgs stay below 1.6 V up to -10 dBm at every corner on both
feeds. At -10 dBm the highest of them is M1's Vds, 1.584 V at fast_hot on the bench, and M2's Vgs
reaches 1.317 V at slow_cold on the bench. M2's drain reaches 1.6 V first everywhere. Its Vds and
its Vdb differ only by the voltage between the vss and vss_in pins, and at slow_hot on the bench
Vdb leads by 0.02 dB. The lowest level is -25.42 dBm at fast_cold on the bench feed, 4.6 dB above
the top of the high-gain range. In the package the gain is about 2.7 dB lower there and the limit
moves to -22.68 dBm. Before the bias loops and the coil's DC resistance (``make stress`` at commit
baaf593) the lowest level was -26.09 dBm at the same corner. Inputs up to -10 dBm, the low-gain
range, rely on the gain step.

With the gain step in place (``make stress JOBS=3`` at commit 7977c49, extracted, high gain, 79 min
of wall time on three cores beside other runs, 194 CPU minutes, because every run of the stress
bench now carries its low-gain transient as well) the crossings are, in dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - M2 Vds, bench / package
     - M2 Vdb, bench / package
     - M2 Vgd, bench / package
   * - typical
     - -19.65 / -17.14
     - -19.69 / -16.75
     - -13.79 / -11.41
   * - slow_hot
     - -15.56 / -13.35
     - -15.72 / -13.11
     - -11.39 / above -10
   * - slow_cold
     - -16.54 / -14.17
     - -16.67 / -13.88
     - -11.72 / above -10
   * - fast_cold
     - -23.83 / -21.11
     - -23.83 / -20.62
     - -15.89 / -13.23
   * - fast_hot
     - -23.17 / -20.54
     - -23.18 / -20.07
     - -15.89 / -13.31

M1 and M2's Vgs stay below 1.6 V up to -10 dBm at every corner on both feeds. The lowest level is
-23.83 dBm at fast_cold on the bench feed (M2's Vds), 1.6 dB above the level before the step, and it
was then the datasheet's absolute maximum RF input. The low-gain sweep (--low-gain) has not been run.

After the package mend the sweep was run at commit 26d5801 in two parts, each beside other runs:
``make stress JOBS=2`` for typical, stopped once typical had finished because two sweeps at a time
were too slow, and ``make stress JOBS=8 STRESS_ARGS="--corners slow_hot slow_cold fast_cold
fast_hot"`` (64 min of wall time, 305 CPU minutes). The typical figures below come from the first
part's tables, read by measure/stress.py. The crossings are, in dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - M2 Vds, bench / package
     - M2 Vdb, bench / package
     - M2 Vgd, bench / package
   * - typical
     - -17.77 / -15.36
     - -17.91 / -15.19
     - -12.92 / -10.67
   * - slow_hot
     - -13.24 / -11.23
     - -13.67 / -11.33
     - -10.69 / above -10
   * - slow_cold
     - -14.38 / -12.23
     - -14.73 / -12.21
     - -11.03 / above -10
   * - fast_cold
     - -22.06 / -19.48
     - -22.13 / -19.15
     - -14.92 / -12.43
   * - fast_hot
     - -21.39 / -18.89
     - -21.46 / -18.60
     - -14.92 / -12.50

M1 and M2's Vgs stay below 1.6 V up to -10 dBm at every corner on both feeds. The lowest level is
-22.13 dBm at fast_cold on the bench feed (M2's Vdb), 1.7 dB above the level before the mend, and it
is the datasheet's absolute maximum RF input.


Low-gain benches
----------------

The gain step is judged by the step bench and by low-gain runs added to the function, power, pd and
stress benches. Each of these benches drives low_gain from a source through 1 kohm, as it drives pd.

.. list-table::
   :header-rows: 1

   * - Bench
     - Low-gain run
     - Figures
   * - function
     - a second transient from the operating point in low gain with the -30 dBm tone running,
       low_gain lowered at 6 ns and raised at 16 ns, edges of 100 ps
     - gain_low_db, settle_high_ns, settle_low_ns, step_settle_ns
   * - power
     - a second transient that starts in low gain, with low_gain lowered at 200 ns
     - power_low_gain_mw, supply_low_gain_ma, power_mode_change_pct
   * - pd
     - pd asserted with low_gain high, between the first run and the split-supply run
     - pd_current_low_gain_ua
   * - stress
     - a -10 dBm tone at 5.5 GHz in low gain from the operating point, 4 ns to settle and a 2 ns
       window at a largest step of a 64th of a cycle
     - low_vds_peak_v, low_vgd_peak_v, low_vgs_peak_v and each device's peaks

The function bench's gain in each mode is an envelope, the fundamental over a sliding whole cycle,
taken from running sums of the output times the cosine and sine of the tone. The settling time after
an edge is the end of the last cycle whose gain lies more than 1 dB from the settled gain of the new
mode, which is gain_db for high gain and the gain from 2 to 6 ns of the second run for low gain.
Each mode is held for 10 ns. A gain that is still outside 1 dB in the last cycle of a hold has not
settled within the run, so the bench prints step_settle_ns as nan and the row fails. The high-gain
stress run also prints the peaks of both off switches and the lowest voltage of each switch node
over its window. ``python3 design/stress_sweep.py --low-gain`` sweeps the low-gain run from -10 dBm
up with the switches beside M1 and M2, and writes build/stress/low.FEED.CORNER.txt.

The switch nodes are probed as the schematic names them (v(xdut.xcore.xstep1.switch) and
v(xdut.xcore.xstep2.switch)) and the switch gates as the core's net step. Their names on the
extracted core are known only once the step blocks are drawn.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim design/schematic.toml BENCH --samples 0`` with the first
cut of the step blocks (commit 244b1a5), at typical unless named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row limit
   * - gain_db
     - 14.11 dB
     - at least 12 dB
   * - gain_low_db
     - 0.11 dB
     - none
   * - settle_high_ns, settle_low_ns
     - 0.74 ns, 0.66 ns
     - none
   * - step_settle_ns
     - 0.74 ns
     - at most 200 ns
   * - power_mw, power_low_gain_mw
     - 13.43 mW, 13.41 mW
     - at most 16 mW
   * - power_mode_change_pct
     - 0.029 %
     - at most 1 %
   * - pd_current_ua, pd_current_low_gain_ua (fast_hot)
     - 2.749 uA, 2.746 uA
     - at most 5 uA
   * - switch_node_min_v
     - -0.099 V (the switch at d2)
     - at least -0.2 V
   * - low_vds_peak_v, low_vgd_peak_v, low_vgs_peak_v
     - 1.345 V (M2), 1.218 V (the switch at d1), 1.200 V (the switch at d2)
     - at most 1.6 V

The function bench's settling time is 0.86 ns at slow_cold, 0.90 ns at slow_hot and 0.67 ns at
fast_cold, with gain_low_db of 1.24, 0.32 and -0.52 dB and gain_db of 13.98, 13.15 and 14.55 dB. At fast_cold the stress bench gives a lowest switch node of -0.112 V and low-gain peaks of 1.464 V
(Vds of M2), 1.336 V (Vgd) and 1.321 V (Vgs), with M2's high-gain peak Vds at 1.424 V.

The function bench took 29.4 s at typical before the second run (commit 820d07b) and 2 min 32 s
with it, each beside two other runs on a shared machine. The stress bench took 33.5 s before its
low-gain run and 1 min 35 s with it, and the power bench 25.0 s and 1 min 9 s.

Failed attempts
~~~~~~~~~~~~~~~

The first function bench raised low_gain after the high-gain window of the wake-up run and held
each mode for 250 ns, past the 200 ns limit. That run took 104,023 time points and 28.6 CPU
minutes at typical, because the tone holds the step near 37 points a cycle. It settled within
0.74 ns at both edges, and the gains at the ends of the holds (0.11 and 14.07 dB) agreed with those
of holds of 20 ns within 0.01 dB. The settling run now starts from the operating point, where the
switch nodes already sit at ground, and holds each mode for 10 ns, with the nan guard above in place
of the long holds.

A relaxed accuracy for the settling run alone was tried and dropped. reltol=1e-3 cut the 20 ns
holds from 9,038 to 3,186 points, but gear's damping read the high gain 3.1 dB low (10.98 against
14.07 dB). method=trap read it 0.16 dB high with 5,952 points, and trap with reltol=1e-3 read it
1.3 dB low. The run keeps the options of every other bench.

The power bench first took the change between the modes from its first run and a second run in
low gain, and read 0.167 %. After the supply ramp each switch node starts near its drain's DC level
and decays through its bleed with a time constant near 100 ns, so the high-gain current from 150 to
200 ns still held about 19 uA of that discharge, which the switch removes in low gain. Both modes
are now taken from one run that starts in low gain, where the switches hold their nodes at ground,
and lowers low_gain at 200 ns. The same discharge is part of the first run's power_mw, and of the pd
bench's current from 300 to 400 ns (see the pd figures without the step blocks below).

That run then sat in the power bench, whose 30 mismatch samples at typical repeat the whole deck. The
whole run of .ci/run at f999cd9 took 110 min 30 s of user time against the aim of 100 minutes, and
each power sample took about 80 s against 26 s for the high-gain transient alone. The mode-change
run was moved into a bench of its own, power_mode (bench/power_mode.sp), judged at typical without
samples, and gives the same figures (13.406 mW and 0.028 % at typical, extracted).

A settling time from an envelope that never leaves the 1 dB band came out negative (the edge time
subtracted from zero), which signoff fails for a lone maximum. The figure is now held at 0 ns.

The pd bench at fast_hot gives 2.749 uA with the step blocks and 0.997 uA on a copy of the
schematic without them (0.997 uA with pd_current_low_gain too), so about 1.75 uA of its figure from
300 to 400 ns is the discharge of the two DC blocks through their bleeds after the supply ramp. In
power-down the switch nodes settle at ground, where nothing flows. The bench's window is unchanged,
so pd_current and pd_current_low_gain carry that discharge.

The stress bench's low-gain run with 40 ns of settling in place of 4 ns raised M2's peak Vds from
1.345 to 1.348 V at typical and took 4.5 min against 75 s, so the run keeps 4 ns and prints
low_settle_change_mv.

Step fault
~~~~~~~~~~

tests/faults/low_gain_on_vss.patch ties the core's low_gain to vss inside lna and leaves the lna's
own low_gain port unconnected, so both switches stay off in both modes. On the schematic at
typical (commit 244b1a5 with the patch applied to a copy) the function bench gave the same gain in
both modes (14.11 and 14.07 dB) and a settling time of 0 ns, the power bench a mode change of
0.117 %, and the pd bench at fast_hot 2.749 uA in both cases, so none of their rows sees it.
The stress bench's low-gain run then carries -10 dBm in high gain, and its peak Vds and Vgd reach
2.07 V and 1.84 V, so stress_low_vds and stress_low_vgd see it as well as step_db. signoff reruns
only step_db for the [[fault]] entry.

P1dB with and without the step blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make step_p1db`` runs the linearity bench in high gain on the plain schematic (design/step_p1db.toml)
with both step blocks and on a copy in build/step_p1db/ whose lna_core has neither, at typical and
fast_cold (STEP_P1DB_CORNERS), and prints the input P1dB lost to the off switches. Its limit is
0.5 dB and its target 0.2 dB. The whole output goes to build/step_p1db.txt.

At typical (commit 244b1a5, ``make step_p1db JOBS=2 STEP_P1DB_CORNERS=typical``) the input P1dB
was -11.60 dBm with the step blocks and -12.75 dBm without, so the P1dB lost is -1.15 dB. The first
cut is not yet retuned for the switches' off capacitance, which lowers the small-signal gain from
15.38 to 14.38 dB, and the output P1dB is 1.78 dBm with the blocks against 1.63 dBm without. The
off switches therefore do not compress before the stages do. Once Ld1 and Ld2 are shortened for the
switches, the copy without the blocks keeps the shorter coils, so it must also take the coil values
of the lna without the step before the comparison holds the gain. Each run took 29 to 31 CPU
minutes. fast_cold has not been run.

With the retuned step (commit 7977c49, ``make step_p1db JOBS=4``, both corners, the copy without the
blocks taking Ld1 = 1.15 nH, Lg2 = 2.62 nH and Ld2 = 1.58 nH from before the step, plain schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB (dBm), with / without the blocks
     - P1dB lost (dB)
     - Small-signal gain (dB), with / without
     - Output P1dB (dBm), with / without
   * - typical
     - -11.75 / -12.75
     - -0.99
     - 14.93 / 15.38
     - 2.17 / 1.63
   * - fast_cold
     - -10.82 / -12.24
     - -1.42
     - 15.27 / 15.91
     - 3.46 / 2.67

The input P1dB is higher with the blocks at both corners, so nothing is lost against the target of
0.2 dB and the limit of 0.5 dB. The comparison is between the lna as built and the lna as it was
before the step, coils included, so it does not separate the off switches from the retuned coils:
the gain is 0.45 and 0.64 dB lower with the step and the output P1dB 0.54 and 0.79 dB higher. An off
switch that compressed first would lower the output P1dB, which it does not. The runs took 21 to
34 CPU minutes each (34 min wall on four cores for the four); build/step_p1db.txt holds the record.

Circuit fault
-------------

tests/faults/ls1_on_vss.patch returns Ls1 to vss in place of vss_in. The return current of the
output stage then flows through the degeneration of M1, and K fell to between 0.42 and 0.72 at
the five corners on the schematic with the wire estimate, and to 0.66 at typical on the extracted
core with the final values (sp bench), so the rollett_k row catches it. The faults check of the
whole run above passed with it. The patch touches ip/lna.sp, which
stays a schematic once the core is drawn. Ld1 returned to vdd in place of vdd1 was tried first and
is not caught on the three-pin ground (K at least 1.34).

Verilog-A model
---------------

model/lna.va is fitted at each corner by the model bench (model/bench.py, model/fit.py) to the lna
alone between 50 ohm ports, with the extracted core in the whole run. The first fit failures were
these.

- A pad capacitance with a series R, L and C could not follow S11 in band (rms error 0.036, -26.8
  against -22.5 dB at 5.15 GHz), and drove C to the edge of its grid. The input impedance loops in
  band, its real part peaking at 62 ohm, because the drain tank of stage 1 is seen through Cgd. A
  parallel resonator in series with the RLC, which stands for that tank, brought the rms error to
  0.002 (within 0.2 dB over the band).
- Plain least squares for L and 1/C gave negative or infinite values, because over a band of 13%
  the two columns are nearly collinear. The resonance is now scanned on a grid, only R and L are
  solved, any solution that is not passive is refused, and the residual is weighted by dS/dZ.
- The first grid of the gain fit missed its minimum at fast_cold (rms 0.09 dB, s21_error_db
  0.105 dB). A grid of 111 by 81 points, refined twice around its best point, brings the S21 error
  to 0.007 dB there.
- The compression of the transistor tones converges slowly with the time step. At -22 dBm it read
  0.188 dB at 32 samples a cycle, 0.230 at 48, 0.222 at 64, 0.234 at 96 and 0.232 at 128. The
  tones run at 48 samples a cycle, which moved p1db_in_dbm at typical from -14.8 to -15.4 dBm. The
  model's own sweep runs at 128 samples a cycle, where its small-signal gain is within 0.014 dB of
  its sp analysis (0.044 dB at 64). Windows starting at 3 ns and at 7 ns differ by 0.006 dB.
- wrdata writes nine digits, so the first check that the time grid is uniform refused good files.
  The grid is now compared with a fitted uniform step, to 1e-3 of a step.

The tone levels are -40, -22 and -18 dBm, where the transistors compress by 0.23 and 0.54 dB at
typical, which is close to a pure cubic (``make linearity`` gives 0.353 dB at -20 dBm and 1.06 dB
at -15 dBm). Because a1 and the fitted gate capacitance trade against each other in band, a1 runs
from 0.094 to 0.22 S over the corners, while S21 and the compression referred to the source stay
fixed. The model's p1db is the input power of its own swept transient at which the gain falls 1 dB
below its value at -40 dBm.

The first ``make datasheet`` with the model failed: doc/plots.py read printed figures only from
run.log and post.log, while a command bench such as the model bench writes its output to
command.log. It now reads command.log as well. Its two-decimal tables also showed the model's S21
error as 0.00 dB at four corners, so that row now has four decimals.

The model bench also prints the model's own S11 and noise figure at their worst from 5.15 to
5.85 GHz (model_s11_max_db and model_nf_max_db, each with its frequency), read from the model's sp
and noise analyses on the 71 points of the fit. The own rows model_s11 and model_nf hold them to the
specification's limits of -8 dB and 4.0 dB at every corner. Both are met with a wide margin, and
the worst of the model lies within 0.05 dB of the transistors' worst in S11 (0.22 dB at any one
frequency, at fast_hot) and within 0.03 dB in noise figure. The figures below come from
``signoff sim signoff/lna.toml model --corner CORNER --samples 0`` at commit 6091078 on the
extracted core. The transistors' columns are the lna alone between 50 ohm ports, as the model is
fitted, without the mixer input of the sp bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_s11_max_db (GHz)
     - S11 of the transistors, worst (dB)
     - model_nf_max_db (GHz)
     - NF of the transistors, worst (dB)
   * - typical
     - -17.46 (5.53)
     - -17.47
     - 2.58 (5.85)
     - 2.60
   * - slow_hot
     - -17.66 (5.66)
     - -17.70
     - 3.04 (5.85)
     - 3.07
   * - slow_cold
     - -16.72 (5.54)
     - -16.74
     - 2.12 (5.85)
     - 2.14
   * - fast_cold
     - -16.47 (5.38)
     - -16.43
     - 2.07 (5.85)
     - 2.10
   * - fast_hot
     - -17.16 (5.15)
     - -17.21
     - 2.97 (5.85)
     - 2.99

Model fault
-----------

The model's circuit fault is tests/faults/lg1_decimal.patch, which types Lg1 as 0.255 nH in place
of 2.55 nH in ip/lna.sp. The series resonance of the input with the gate of M1 then lies far above
the band, and the model fitted to the faulty lna follows its S11, so the own row model_s11 fails at
every corner. The model bench ran on a copy of the project at commit 2f12a7a with the patch
applied (``signoff sim signoff/lna.toml model --corner CORNER --samples 0``, extracted core). Each
corner took about 1 min of one core. The faults check of a whole ``signoff run`` has not yet been
run with this entry.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_s11_max_db (GHz)
     - S11 of the transistors at 5.5 GHz (dB)
     - model p1db (dBm)
     - model S21 at 5.5 GHz (dB)
   * - typical
     - -1.86 (5.85)
     - -2.14
     - -11.91
     - 14.46
   * - slow_hot
     - -1.84 (5.15)
     - -2.08
     - -11.84
     - 12.83
   * - slow_cold
     - -1.94 (5.85)
     - -2.19
     - -11.92
     - 14.08
   * - fast_cold
     - -1.79 (5.85)
     - -2.19
     - -11.94
     - 15.80
   * - fast_hot
     - -1.81 (5.85)
     - -2.12
     - -11.94
     - 14.61

Five slips of the two coils of the input loop were tried at typical, each as an edit of the .param
line on a scratch copy of commit 6091078, with the same bench. Every one fails model_s11. The decimal slip in Lg1
was kept because it fails by about 6 dB at every corner and the fit still runs. Ls1 of 0.05 nH
fails by 1.3 dB at typical only, and the s1 port tied to vss (below) made the input active at the
fast corners, where no passive network fits and the bench stops, which is not a catch.

.. list-table::
   :header-rows: 1

   * - Slip
     - model_s11_max_db at typical
     - model p1db at typical (dBm)
   * - Lg1 of 0.255 nH in place of 2.55 nH
     - -1.86
     - -11.91
   * - Lg1 of 25.5 nH
     - -0.19
     - -0.24 (S21 0.84 dB)
   * - Ls1 of 5.0 nH in place of 0.50 nH
     - -5.70
     - -7.95
   * - Ls1 of 0.05 nH
     - -6.69
     - -18.77
   * - values of Lg1 and Ls1 swapped (0.50 and 2.55 nH)
     - -1.18
     - -5.25

A slip that takes the model's p1db below its limit of -22 dBm was sought first, and none was
found. The design's p1db is -15.2 to -15.7 dBm, so a slip must lower it by at least 6.5 dB.
Compression is set by the gate swing of M2, so the slip must double the voltage gain from rf_in to
the gate of M2, or halve the overdrive of M2. The overdrive and the interstage damping belong to
the core, which is simulated from its layout, so a slip in its schematic alone changes nothing that
is simulated. The files that stay schematic are ip/lna.sp, ip/coil.sp and ip/rf_pad.sp, and they
hold only linear coils and the pad diodes. Each attempt below was a patch on a scratch copy of the
project, measured by the model bench (``signoff sim signoff/lna.toml model --samples 0``) or by the
compression of the transistor tone at -22 dBm (0.23 dB in the design at typical).

.. list-table::
   :header-rows: 1

   * - Slip
     - Result
   * - Ld2 returned to vdd1 (its substrate pin on vss as before)
     - 0.72 dB at -22 dBm at typical, 0.78 at slow_cold, 0.83 at fast_cold
   * - Ld2 returned to vdd1 with its substrate pin on vss_in (the Ld1 line copied)
     - p1db -20.31 dBm at fast_cold, -20.05 at slow_cold, -19.30 at fast_hot
   * - the Ld1 line copied for Ld2 with only the drain node changed (vdd1, vss_in and Ld1's value)
     - p1db -19.34 dBm at typical, -19.50 at fast_cold, -18.46 at fast_hot
   * - Ld1 and Ld2 supplies swapped
     - 0.46 dB at -22 dBm
   * - Ls1 of 0.46 pH in place of 0.46 nH
     - 0.43 dB at -22 dBm
   * - coil Q of 80 (the loss coefficient a decade low)
     - 0.33 to 0.34 dB at -22 dBm
   * - Ld2 of 15.8 nH or of 4 nH
     - 0.17 dB at -22 dBm
   * - values of Ld1 and Lg2 swapped, of Ld1 and Ld2, of Lg2 and Ld2
     - p1db -11.91, -15.07 and -13.86 dBm at typical
   * - coil end capacitance ten times too large (self-resonance near 5 GHz)
     - p1db -1.64 dBm at typical, S21 2.5 dB
   * - output pad on d2
     - 0.18 dB at -22 dBm
   * - Lg2 tied to d1
     - 0.26 dB at typical, and the operating point of the transient failed at slow_cold
   * - the core's s1 port tied to vss (Ls1 left out)
     - p1db -21.65 dBm at typical and -21.22 at slow_cold, with S11 up to +3.7 dB at the fast
       corners, where no passive input network fits
   * - Lg2 of 1.3, 4 or 5.5 nH in place of 2.62 nH, which moves the series resonance of the
       interstage with the gate of M2
     - p1db -13.53, -15.54 and -14.25 dBm at typical (S21 16.27, 18.83 and 18.47 dB)
   * - every single-net substitution in the instance lines of ip/lna.sp
     - scored by the ac gain to the gate of M2 at typical, only connections that feed the output
       back to the input gained more than 3 dB (Lg1's substrate pin on rf_out +7.9 dB, s1 on vss
       +6.4 dB), and these make the input active. All others gave at most +2.7 dB.

A slip of the bias mirror in the core (50 source fingers of stage 2 typed as 5 in both the schematic
and layout/lna_core.py) would lower the overdrive of M2, but the layout script then shorts vdd1 to
the substrate, so the core cannot be extracted, and it was not pursued.

Verilog-A model in two modes
----------------------------

The model carries a second parameter set for low gain, blended with the first by a tanh of
V(low_gain) about vdd / 2, and the model bench fits it at each corner from the lna alone with
low_gain at vdd: the sp and noise analyses in band and two tones at -40 and -10 dBm. On the
schematic (design/schematic.toml, commit 50622fd, with the first cut of the step) the low-gain fit
ran at all five corners at its first attempt, and no run or fit failed. The figures are in the
datasheet. The notes below record how the low-gain tones were chosen, from tones of the transistors
in low gain at typical on the schematic (ip/ of commit 820d07b).

.. list-table::
   :header-rows: 1

   * - Tone in low gain (dBm)
     - Compression against -40 dBm (dB)
     - Time on one core (s)
   * - -20
     - 0.07
     - 20
   * - -15
     - 0.22
     - 22
   * - -10
     - 0.61
     - 29
   * - -5
     - 1.40
     - 68
   * - 0
     - 2.31
     - 145

The transistors therefore lose 1 dB near -7.5 dBm in low gain. Above -15 dBm their gain falls more
slowly than a cubic, so a cubic through the -15 dBm tone would put the model's P1dB at -8.7 dBm,
and one through the -10 dBm tone puts it at -8.0 dBm. The strong tone is placed at -10 dBm, the top
of the low-gain input range, and a tone at -5 dBm was not used because it costs more than twice
as much. A second strong tone was left out to keep the run time down, so a3_low comes from two
levels where a3 comes from three.

The compression at -10 dBm in low gain depends on where the DFT window starts. Over 11 cycles it is
0.64 dB from 1 ns, 0.62 dB from 3 ns and 0.61 dB from 5 ns, and over the bench's 22 cycles from
3 ns it is 0.61 dB. In high gain the -18 dBm tone moves by at most 0.004 dB over the same windows.
The operating point in low gain drifts slowly under the strong tone, which was not traced further.
The bench keeps the window of the high-gain tones, so the model's P1dB in low gain errs low.

In low gain the noise fit sets input_noise_voltage_low to zero at typical, and its rms error is
0.076 dB against 0.007 dB in high gain. The model's noise figure in low gain at 5.5 GHz still lies
within 0.02 dB of the transistors' at every corner.

The model fault (tests/faults/lg1_decimal.patch) still fits in both modes. On a copy of commit
50622fd with the patch applied, on the schematic, model_s11_max_db is -1.95 dB (fast_hot) to
-2.16 dB (slow_cold) at the five corners, against the limit of -8 dB, and the low-gain fit runs
through at every corner (S11 in low gain up to -1.64 dB). The faults check of a whole run has not
been made with the two-mode bench, because the extracted core does not yet contain the step.

The bench took 1 min 50 s at typical on the schematic before the low-gain runs (commit 820d07b)
and 3 min 14 s after (commit 50622fd), on a machine shared with other runs. Run again one after the
other, each beside one other run of the model bench, they took 2 min 4 s and 3 min 20 s. In the run of
3 min 14 s the two low-gain tones took 58 s and the three high-gain tones 104 s.

Stage 2 potentially unstable
----------------------------

The first cut followed the plan's sizes: M1 of 128 fingers of 4 um, M2 of 64 fingers of 2 um, and
coils of 1.0 nH (Lg1), 0.4 nH (Ls1), 1.0 nH (Ld1), 1.5 nH (Lg2) and 1.5 nH (Ld2). Rollett K fell to
0.28 at 8.4 GHz at typical, with S12 at -19 dB. Stage 2 alone, as a two-port from d1 to the output,
had K between 0.3 and 0.9 from 5 to 13 GHz.

Cause: the Cgd of M2 feeds d2 back into a series-resonant gate circuit (Cc, Lg2 and the gate
capacitance). Its maximum stable gain, gm/(w Cgd), was about 12 dB at 5.5 GHz, and the loss of a
Q = 8 coil is far too small to bring K above 1. A gate resistor of 20 ohm alone gave K = 1.9 but
cost 3.2 dB of S21.

Fix: M2 was made smaller at about the same current (30 fingers, gm/ID of 6.5 S/A), which raises
gm/Cgd, and M1 was made smaller (60 fingers), which cuts the Miller feedback of stage 1. A
resistor sits in series with the gate of M2 and others across Ld2 and Ld1, each damping resistor
returned through a cap_cmim. Their present values are given under "Re-centring on the ground feed".

Shared supply impedance closes a loop
-------------------------------------

With the bench supply feed of 1 ohm and 0.5 nH, K fell from 1.57 to 0.90 at 4.65 GHz at typical.
The same netlist with vdd driven directly gave 1.57.

Cause: the RF current of stage 2 flows in the supply feed and in the damped decoupling, about
1.2 ohm at 5 GHz, and that ripple reaches d1 through Ld1, a path from the output stage back to the
interstage.

Fix: Ld1 returns to its own node vdd1, fed from vdd through 12 ohm and held by 10 pF of cap_cmim
(two devices, each under the 5,625 um2 that rule MIM.g allows) on vss_in. The core gains the port
vdd1. On the first cut's values the filter brought K to 1.77 in a design run. The resistor is
rppd, and drops about 80 mV at the stage-1 current.

Real part at the gate of M1 below the band
------------------------------------------

In the first cut the real part at the gate went to -3.4 ohm at 3.2 GHz at typical, the negative
conductance of the inductive drain load through Cgd.

Fix: the smaller M1, the damping across Ld1, and the damping of the source node (145 ohm in series
with 1.8 pF). The stage1 bench (``make stage1``) probes the core at lg1, without Lg1 and the input
pad, and gives the lowest real part from 0.1 to 20 GHz, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest real part (ohm)
     - At (GHz)
   * - typical
     - 2.02
     - 20
   * - slow_hot
     - 1.52
     - 20
   * - slow_cold
     - 1.19
     - 20
   * - fast_cold
     - 2.36
     - 20
   * - fast_hot
     - 2.52
     - 20

The real part is positive from 0.1 to 20 GHz at every corner. On the schematic with the wire
estimate it fell just below zero near 3.4 GHz at the slow corners (-1.12 ohm at slow_hot), and the
extracted core, with less gate-drain capacitance on M1 and a shorter Ld1, lifted it there. A longer
Ls1 (0.52 nH) or a larger C1 with a shorter Ld1 lifts the lowest point further, and each raised the
noise figure at slow_hot to 3.39 to 3.54 dB on the schematic in a design run, so neither was kept.
The plan's 10 ohm target is not reached.

Narrower fingers
----------------

To halve the diode currents, M1 was tried as 134 fingers of 2 um and M2 as 60 fingers of 1 um at
the same currents. S21 fell from 16.3 to 14.1 dB at typical in a design run, because the narrower
fingers carry more overlap and fringe capacitance per micron, so Cgd rises. The 4 um and 2 um
fingers were kept.

Mirror ratio and bias current
-----------------------------

The gm/ID sweep (``make gmid``) shows that a 4 um finger near Vgs = 0.50 V carries 1.60 times its
diode current at Vds = vdd, not 1.2 to 1.3. One finger at Vds = vdd against one at Vds = Vgs gave
1.31 for stage 1 and 1.14 for stage 2, and the first bias block quoted these as the ratios in the
amplifier, with diode currents of 330 and 490 uA. That comment was false. An operating point of the
power bench on that block (schematic, typical, netlists of commit 4ce81f7) gives 376 and 486 uA in
the diodes, and a stage finger carries 1.10 (M1) and 1.13 (M2) times a diode finger, because the DC
drop of Ls1 degenerates M1 and the vdd1 filter and Ld1 lower its Vds. The PMOS source counts were
set from the bias bench at typical, 38 fingers for stage 1 and 50 for stage 2.

With the bias loops below, the diodes carry 382 and 505 uA and a stage finger 1.06 and 1.07 times a
diode finger (same run on the block as built, commit 7a48f07). The sources were widened from 1.835
and 1.83 um to 2.465 and 2.45 um, which gives 6.08 and 4.04 mA in the stages at typical. Because
each diode is four fingers at its stage's density, the bias block draws about 1.05 mA with the
reference, against 0.3 mA in the budget.

Bias loops and supply sensitivity
---------------------------------

The first bias block let the supply current follow vdd by about 7% for each 10% of supply: 10.41,
11.25 and 12.02 mA at 1.08, 1.20 and 1.32 V at typical on the extracted core, and 17.2 mW at
fast_hot and 1.32 V. Three terms added up. At a fixed gate voltage M1 and M2 alone move 8.6% and
5.5% over the supply range, while their diodes sat at Vds = Vgs. The sink that feeds the PMOS
diode sits at vdd less a PMOS Vsg, and an sg13_lv NMOS at L = 2 um and 20 uA moves about 3% for each
0.1 V of drain voltage, and 1.2% at L = 8 um (single-device design runs at typical). The PMOS sources, at
L = 0.5 um, sat at vdd less the gate bias.

The block as built holds each stage diode's drain (drain1, drain2) about 0.27 V below vdd, so that
the diode and its stage move their Vds together. A PMOS of 16 fingers of 2 um by 0.5 um (feedback1,
feedback2) runs from the diode's drain to its gate node, and a 20 uA sink (hold1, hold2) on the gate
node carries its current, 1.3 uA a finger. Its gate, shift, lies 0.14 V below the PMOS diode's gate
through 7.5 kohm (xshift), which carries the PMOS diode's own 20 uA, so the drain sits a PMOS Vsg
above shift and the PMOS sources keep a fixed Vsd of about 0.27 V. The PMOS diode's sink is
cascoded by an 8 um by 0.5 um NMOS (xcascode) whose gate, lifted, lies 0.16 V above the reference
diode through 1.6 kohm in the reference branch (xlift), so the sink's drain stays near 0.19 V. The
iref pin then sits at 0.56 V at typical and 0.70 V at slow_cold and 1.08 V, within the 0.3 V of
compliance that the pin allows. The hold sinks sit at the fixed gate voltages and need no cascode.

Attempts, from operating points of the power bench at 1.08, 1.20 and 1.32 V on the schematic (a
design script outside the project, with the coil model of commit 9088315). The change is that of
the current into vdd and iref from 1.08 to 1.32 V, over the current at 1.20 V.

.. list-table::
   :header-rows: 1

   * - Bias block
     - typical
     - fast_hot
     - slow_cold
     - Limit found
   * - diodes at Vds = Vgs, as first built
     - 14.7%
     - 13.1%
     -
     - the three terms above
   * - 1: feedback gate on its own chain (PMOS diode, 17 kohm, NMOS sink), 4 feedback fingers at 10 uA
     - 10.3%
     - 8.1%
     - 13.5%
     - the chain's sink sits near 0.2 V and both sinks follow vdd, so the sources moved 9%
   * - 2: mirror sink cascoded, feedback gates on the PMOS diode's gate
     - 3.4%
     - 2.3%
     - 5.0%
     - the sources sat 0.11 V below vdd, in triode, and the supply current fell to 6.1 mA
   * - 3: gates 0.15 V below the PMOS diode's gate, 16 feedback fingers at L = 0.13 um
     - 1.9%
     - 1.1%
     - 3.5%
     - the short feedback device's Vsg fell 10 mV as its Vds rose
   * - as built: feedback at L = 0.5 um, sources widened for the stage currents
     - 1.68%
     - 1.12%
     - 3.05%
     -

The remaining change comes from the bench's reference source (its current rises 1.3% from 1.08 to
1.32 V, because its supply is vdd), from the cascoded sink's drain, which still moves 13 mV, and
from the shift, 0.235 V over a 0.24 V change of vdd. On the extracted core (``make supply`` at commit
7a48f07, whose netlists differ from later ones only in comments) the supply current is:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V (mA)
     - 1.20 V (mA)
     - 1.32 V (mA)
     - Change
     - Power at 1.32 V (mW)
   * - typical
     - 11.048
     - 11.171
     - 11.239
     - 1.71%
     - 14.84
   * - fast_hot
     - 11.628
     - 11.706
     - 11.758
     - 1.11%
     - 15.52

Each loop is broken at its feedback devices' drains in a copy of the extracted netlist and measured
by double injection (``make loop``, design/loop.py with measure/loop_gain.py, extracted, commit
7a48f07). The decoupling capacitor on each gate node sets the dominant pole, and the diode's drain
the second. Loop 2 has the least gain at the slow corners, because at 1.08 V its feedback device
keeps only about 60 mV of Vds above vb2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop 1 DC gain (dB)
     - Loop 1 unity (MHz)
     - Loop 1 phase margin (deg)
     - Loop 2 DC gain (dB)
     - Loop 2 unity (MHz)
     - Loop 2 phase margin (deg)
   * - typical
     - 48.4
     - 92.8
     - 90.2
     - 45.5
     - 62.6
     - 107.2
   * - slow_hot
     - 44.1
     - 78.9
     - 90.1
     - 22.0
     - 54.9
     - 118.3
   * - slow_cold
     - 45.9
     - 100.1
     - 87.8
     - 26.2
     - 71.8
     - 111.9
   * - fast_cold
     - 48.9
     - 115.3
     - 89.1
     - 47.5
     - 80.0
     - 106.3
   * - fast_hot
     - 48.8
     - 91.2
     - 91.7
     - 47.7
     - 57.7
     - 111.1

Each loop crosses unity once. Start-up is judged by the startup bench (rows startup_ramp and
startup_match), which ramps the supply in 5 ns with pd low, and then again with pd high until 150 ns.
Both runs reach the same supply current at every corner (extracted, commit 7a48f07).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled after the ramp, pd low (ns)
     - Settled after pd release (ns)
     - Supply current (mA)
     - Difference
   * - typical
     - 117.9
     - 128.3
     - 11.174
     - 0.0001%
   * - slow_hot
     - 142.6
     - 155.1
     - 11.058
     - 0.0000%
   * - slow_cold
     - 147.2
     - 160.3
     - 10.207
     - 0.0005%
   * - fast_cold
     - 108.2
     - 107.3
     - 10.904
     - 0.0002%
   * - fast_hot
     - 116.2
     - 100.9
     - 11.758
     - 0.0002%

Power-down with the reference on another supply
-----------------------------------------------

The PMOS half of the series switch from iref to the reference had its gate on the buffered pd, at
vdd. With vdd at 1.08 V and the reference's supply at 1.32 V, both inside the supply range, a
running reference lifts iref above vdd in power-down and the PMOS conducts. The power-down current
was 8.94 uA at fast_hot on the extracted core, 8.10 uA of it into iref, and 7.19 uA on the schematic
(pd bench's split case, netlists of commit 4ce81f7). The PMOS's gate is now driven by an inverter
supplied from iref (xblock_n, xblock_p), so in power-down it sits at iref and the switch stays off
whatever iref does. The pd bench runs a second case with vdd at 1.08 V and the reference on 1.32 V
(pd_current_split_ua, own row pd_current_split at fast_hot): 0.852 uA, against 0.962 uA for
pd_current (extracted, commit 7a48f07).

Supply ramp with pd high
------------------------

With pd high through the bench's 5 ns supply ramp, M2 conducts a few mA for a few ns near the end of
the ramp. The cause is Cc. d1 follows vdd1 and rises 1.2 V in 5 ns, and the 5.3 pF of Cc pushes
about 1.3 mA into the gate node of M2, whose only paths to ground are its 1 um clamp, whose gate pd
is itself still rising, and Rb2 to the clamped vb2. The gate of M2 reaches 0.88 V at 5.25 ns and M2
carries 9.8 mA on the schematic (3.1 mA on the landed extracted core, design review R20). With a 50 ns ramp the gate reaches 0.49 V and M2 carries 0.40 mA. A 10 um clamp on
the gate of M2 holds the 5 ns case to 0.45 mA. It was not adopted, because it adds its junction and
overlap capacitance at the gate of M2 in every mode and needs a multi-finger clamp redrawn between
Rg2 and Rb2, against a current drawn only from ramps faster than about 50 ns, for a few ns, with the
amplifier off. These figures are design runs of the pd bench's deck with probes added, on the
schematic at typical (netlists of commit 7a48f07).

Coil DC resistance
------------------

The coil model carried its whole loss at 5 GHz, 3.54 ohm for each nH, as a series resistor, which
also dropped DC. Ls1's drop degenerated M1, and Ld1's and Ld2's lowered the stages' Vds. With Ls1,
Ld1 and Ld2 at no DC resistance the landed lna drew 14.40 mW at typical against 13.56 mW. A drawn
coil's DC resistance is well below its resistance at 5 GHz, so the model now carries the DC
resistance (rdc, ohm for each nH) in series on its own, and the loss at 5 GHz in a resistor across
the coil. The end capacitance and that resistor are solved from rdc, so every inductance and rdc
keep the Q of 8.0 at 5 GHz and the self-resonance at 16 GHz (tests/test_coil.py checks both, and the
resistance near DC, at 0.3 and 1.5 ohm for each nH).

The loss across the coil rises with the square of frequency, so the coil's Q now falls through the
band (7.75 at 5.15 GHz and 6.72 at 5.85 GHz at 0.3 ohm for each nH) where the series model's rose
(8.19 to 8.99), and its inductance at 5.5 GHz is 1.7% lower. With the bias unchanged, this alone
moved the typical S21 from 17.51 to 16.66 dB and the noise figure at slow_hot from 3.07 to 3.44 dB
(extracted, commit 9088315). The loss across the coil also damps its self-resonance, and K in the
package rose from about 1.2 to 2.15 to 2.44. With the series model back in place and the bias as
built, K in the package is still 1.207 to 1.238, lowest at 20 GHz at slow_hot, so the stability does
not rest on the new model's loss above the band (sp and package_sp at every corner, extracted,
commit 4fb040c with the coil model of commit 4ce81f7).

The datasheet allows 0.3 to 1.5 ohm for each nH. The IP's netlist carries 0.3 ohm, where the supply
current is highest, and ``make coils`` runs sp, noise, power and function at 1.5 ohm for each nH at
every corner (design/coil_high.toml, extracted, commit 4fb040c). Every row holds at both ends. The
0.3 ohm column is the verification run of commit 7a48f07, whose netlists differ from 4fb040c only in
comments.

.. list-table::
   :header-rows: 1

   * - Figure, worst corner
     - 0.3 ohm a nH
     - 1.5 ohm a nH
   * - power at typical (mW)
     - 13.41
     - 13.11
   * - S21 min (dB)
     - 15.36 (slow_hot)
     - 15.68 (slow_hot)
   * - noise figure max (dB)
     - 3.47 (fast_hot)
     - 3.33 (fast_hot)
   * - S11 max (dB)
     - -16.47 (fast_cold)
     - -16.29 (fast_cold)
   * - K min
     - 1.918 (fast_cold)
     - 2.055 (fast_cold)
   * - function gain (dB)
     - 16.22 (slow_hot)
     - 16.44 (slow_hot)

Wake-up
-------

The gate of M1 charges through Rb1 with Cin and the gate capacitance. With 7.5 kohm and 3.3 pF the
supply current came within 1% of its settled value only about 190 ns after pd was released at
typical, and 240 ns at slow_cold. Rb1 was therefore halved to 3.8 kohm, which costs 0.05 dB of noise
figure at slow_hot (3.29 against 3.24 dB, ``make trials``). Rb2 is 2 kohm, because Cc holds the
gate of M2 to d1 and sets the time constant there.

The function bench takes the settled current from an operating point with pd low, and times the
wake-up as the last moment the supply current leaves 1% of it. The tone starts at 178 ns and is
measured over 22 cycles (4 ns) from 180 ns. The own row function_settled requires the wake-up to end
before the tone starts. Before the tone the largest step is 0.5 ns, so a run takes about 23 s on
the schematic and 27 to 39 s on the extracted core, against 200 s for the first bench. On the
extracted core (the whole run of the results above):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled current (mA)
     - Wake-up (ns)
     - Spare before the tone (ns)
     - Gain (dB)
   * - typical
     - 11.25
     - 113.2
     - 59.8
     - 17.78
   * - slow_hot
     - 10.01
     - 134.1
     - 38.9
     - 16.39
   * - slow_cold
     - 9.37
     - 138.5
     - 34.5
     - 17.40
   * - fast_cold
     - 12.48
     - 94.3
     - 78.7
     - 18.80
   * - fast_hot
     - 12.93
     - 91.7
     - 81.3
     - 17.84

With the bias loops the wake-up is 127.5 ns at typical and 157.6 ns at slow_cold, which leaves
15.4 ns before the tone at slow_cold (function bench, extracted, commit 7a48f07).

Mixer input
-----------

The mixer's transconductor gate of 20 um by 0.13 um, biased at 0.70 V, loads the output with
26.5 fF at 5.5 GHz (ac run of the mixer input alone, typical), not the 60 fF estimated in the plan.
The bench load is kept as the device, not as the estimate.

First cut at slow_hot and fast_cold
-----------------------------------

Before the first cut was frozen, the sp bench was run at the two ends of the gain spread, with one
ground pin and no ground feed.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min (dB)
     - S11 max (dB)
     - K min
     - abs(Delta) max
   * - typical
     - 17.91
     - -11.87
     - 1.39
     - 0.983
   * - slow_hot
     - 16.02
     - -10.78
     - 1.72
     - 0.984
   * - fast_cold
     - 19.51
     - -11.00
     - 1.15
     - 0.982

S21 fell 1.9 dB from typical to slow_hot and rose 1.6 dB at fast_cold. abs(Delta) is highest at
0.1 GHz, where the DC blocks make both ports reflect almost fully.

Supply decoupling
-----------------

The core holds 40 pF of cap_cmim in two groups, each in series with 2.3 ohm of rsil, returned on
vss_supply, so that the bench's supply feed of 1 ohm and 0.5 nH resonates damped. The supply
impedance at the chip peaks at 4.14 ohm at 0.94 GHz with a Q of 1.46 from its half-power bandwidth,
and is 2.40 ohm at 5.5 GHz (``make decoupling`` at typical on the extracted core, commit fa551b4 with
the bench's fixes below). These resistors set the supply Q only and stay rsil.

On the extracted core the impedance rises again above 5 GHz, to 4.20 ohm at 10 GHz, the top of the
sweep, because the decoupling's series resistance and the wiring then set it. The bench took that
sweep edge as the peak and printed a Q of 15.8 against the half-power points of the 0.94 GHz
resonance. It now seeks the peak below 3 GHz and prints the impedance at 5.5 GHz apart. With the bias
loops in place the bench then stopped on a division by zero, because meas rounds the peak to about
seven digits, which can lie above every point of the vector. The peak is now matched to a part in
1e6.

Gain step
---------

The step is split between two lna_step shunts, one from d1 to vss_in and one from d2 to vss. Each is
a DC block of two cap_cmim in parallel, an rppd step resistor and an sg13_lv_nmos switch, with a 20
kohm rppd bleed that holds the switch node at its ground in both modes. Both switch gates are driven
by step = low_gain AND NOT pd, a NAND on the pd buffer's on node and an inverter, drawn in the bias
block's logic rows on vdd and vss_supply. The two blocks are drawn in a strip below the stages, each
under its drain bus, with its own substrate ring around the switch.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - Cstep
     - 2 x 39 um by 39 um, about 4.6 pF
     - -j6.8 ohm at 5.15 GHz, about a third of the 20 to 24 ohm shunt at every corner
   * - Rstep
     - rppd 20 um by 0.75 um, about 13 ohm (1.0 um until the package gain at the hot crossings below)
     - the larger part of the shunt, so that the step follows the switch less over the corners
   * - switch
     - 12 fingers of 6.5 um (78 um), L = 0.13 um
     - 7.9 ohm on at typical, 6.4 at fast_cold and 10.9 at slow_hot
   * - bleed
     - rppd 0.5 um by 38 um, about 20 kohm
     - no DC through either shunt, and no charge through Cstep at a mode change

The driving-point impedance that each shunt meets is printed by the node_impedance bench, an AC
current into the node with rf_in on 50 ohm and rf_out on the mixer input and 50 ohm, in high gain at
5.5 GHz.

.. list-table::
   :header-rows: 1

   * - node
     - schematic, first-cut step
     - extracted, final step (a2da3fa)
   * - d1
     - 26.4 - j10.9 ohm
     - 35.7 - j16.4 ohm
   * - d2
     - 80.7 - j20.1 ohm
     - 79.4 - j18.9 ohm

A shunt Z_s at a node of impedance Z steps the gain by about abs(1 + Z / Z_s), which puts 9 dB at
d1 near 15 ohm and at d2 near 45 ohm. Both were given the same block, near 26 ohm, because d1's
shunt also changes the input match, and the sum came out near 18 dB at typical.

The step at every corner (extracted, a2da3fa) is 17.46 to 20.68 dB on the bench and 15.24 to 17.75
dB in the package, against the own window of 15 to 21 dB. S11 in low gain stays under -11 dB.

Sizing attempts
~~~~~~~~~~~~~~~

Each attempt below was run with the step or package step bench at typical unless a corner is named.

1. The first cut (a 100 um switch and about 33 ohm at both nodes) stepped 14.2 dB on the schematic.
   The shunts were too high for d1's 26 ohm.
2. A 120 um switch with about 13 ohm of rppd at d1 and a 60 um switch with about 36 ohm at d2 stepped 17.65 dB
   on the schematic and 15.36 dB in the package, but the high-gain peak fell to 4.49 GHz in the
   package, with S21 from 11.35 to 13.73 dB across the band. The off switches more than doubled the
   capacitance beside C1.
3. Shortening Ld1 and Ld2 alone on the schematic (0.9 and 1.2 nH) moved the peak to 5.03 GHz but
   left 12.07 dB at it, because a coil of fixed Q has less parallel resistance when shorter. The
   schematic without wire loads also peaks about 0.4 GHz lower than the extracted core, so the
   retune was moved onto an extraction: the core as drawn before the step, with lna_step beside it
   as schematic.
4. 60 um switches with about 13 ohm of rppd at both nodes stepped 19.0 to 22.7 dB on the bench over the
   corners (fast_cold over 21 dB) and 16.3 to 18.9 dB in the package. The switch's on resistance
   falls most at fast_cold, so a larger share of the shunt was moved into the resistor (80 um and
   about 20 ohm), which gave 20.8 dB at fast_cold on the bench and 15.2 dB at slow_hot in the
   package.
5. Sixteen 5 um fingers did not fit the column beside the MIMs, so the switch became twelve 6.5 um
   fingers (78 um).
6. With the drive drawn, the bias block grew 6.4 um and reached the supply's ground straps, which
   shorted vdd to vss_in and to vdd1. The drive's 2 um NMOS were drawn as two 1 um fingers and the
   space between the bias rows was cut from 2.6 to 1.8 um, which keeps the bias block below them.
7. On the extracted core with both blocks drawn, the step at 1.25 um of rppd was 14.63 dB at slow_hot
   and 14.85 dB at slow_cold in the package. The resistor was cut to 1.1 um, which gave 15.24 dB there
   and 20.68 dB at fast_cold on the bench.

Retune and package gain
~~~~~~~~~~~~~~~~~~~~~~~

With both blocks drawn, the package's lowest S21 at slow_hot could not reach 12 dB at any tuning
tried (extracted, package_step at slow_hot), so Ld1 and Ld2 were set for the best band minimum and
not for a centred peak. The table is from commit 260ba5b, with 1.25 um step resistors.

.. list-table::
   :header-rows: 1

   * - Ld1, Ld2 (nH)
     - peak (GHz)
     - S21 in the band (dB)
     - ripple (dB)
   * - 0.80, 1.15
     - 5.31
     - 11.06 to 11.58
     - 0.52
   * - 0.85, 1.15
     - 5.21
     - 11.21 to 11.95
     - 0.74
   * - 0.85, 1.20
     - 5.16
     - 11.33 to 12.21
     - 0.88
   * - 1.00, 1.30
     - 4.82
     - 11.61 to 13.36
     - 1.75
   * - 1.00, 1.40
     - 4.74
     - 11.72 to 13.66
     - 1.94
   * - 1.05, 1.45
     - 4.64
     - 11.71 to 13.87
     - 2.16

Ld1 = 1.00 nH and Ld2 = 1.40 nH are kept. The package's gain ripple across 5.15 to 5.85 GHz is then
1.68 to 1.99 dB over the corners, against a target of 1 dB, and the own package_s21 row is missed at
slow_hot (11.73 dB, extracted, a2da3fa). The locked rows still hold on the bench, with S21 at least
13.80 dB. Before the step the drawn core gave 13.36 dB in the package at slow_hot (the whole run at
63b51a5). With 80 um switches and 20 ohm as schematic beside that extraction, Ld1 and Ld2 at 0.95
and 1.30 nH gave 12.15 dB, and the drawn blocks at the same coils 11.62 dB, so drawing them cost about
another 0.5 dB. Its cause was not found.

Package gain at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~

Three more attempts went after the package_s21 row at slow_hot, each a grid run by design/match.py on
the extraction of the drawn core at a2da3fa, at every corner, in the package feed (every ground pin at
0.25 nH, the 1 nH bond in Lg1), worst corner quoted.

8. A longer d2 damping resistor, tried in the extracted netlist at 15, 22.5 and 30 um (1, 1.5 and 2
   kohm) with Lg2 at 2.45 and 2.62 nH and Ld2 at 1.30 and 1.40 nH. It raised the band minimum by
   0.19 dB at most (11.92 dB at 2 kohm), because the output tank's Q is held by the coil. A shorter
   Lg2 lowered it.
9. Lg2 at 2.62, 2.80 and 3.00 nH with Ld1 at 0.95, 1.00 and 1.10 nH and Ld2 at 1.40 and 1.50 nH. A
   longer Lg2 raises the Q of stage 2's series-resonant input, and the band minimum rose to 11.97 dB
   at Lg2 = 3.00 nH, Ld1 = 1.00 nH and Ld2 = 1.50 nH.
10. Lg2 at 3.0, 3.2 and 3.4 nH with Ld2 at 1.5 and 1.6 nH and the d2 damping at 15 and 22.5 um. Lg2 =
    3.20 nH and Ld2 = 1.50 nH with the damping as drawn give 12.04 dB. Lg2 = 3.4 nH gives 12.10 dB but
    package S11 of -10.9 dB, and the longer damping resistor adds 0.12 dB but takes the bench's K at
    fast_cold from 1.36 to 1.20, so neither was kept. On the bench feed the chosen coils take K at
    fast_cold from 1.55 to 1.36.

The longer Lg2 also raised S21 in low gain, and the package step at slow_hot fell to 14.88 dB
(package_step, extracted). The step resistors were cut from 1.1 to 1.0 um, which gave 15.31 dB there
and 20.53 dB at fast_cold on the bench. With Lg2 = 3.20 nH, Ld1 = 1.00 nH, Ld2 = 1.50 nH and 1.0 um
step resistors, every row holds at every corner (signoff sim of every bench before the whole run of
f999cd9, extracted). The package S21 at slow_hot was then 12.05 dB, and the ripple in the package
1.98 to 2.18 dB with the peak at 4.55 to 4.73 GHz. The stretch noise figure of 3.5 dB was missed at
slow_hot (3.52 dB) and fast_hot (3.57 dB), against 3.47 dB before the step. The next section took
both further.

Package gain at the hot crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the package sp and noise benches added to the crossings (design/crossings.toml, 16 crossings of
1.08 and 1.32 V with -40 and 85 C at tt, ss and ff, and ss with bcs and ff with wcs passives), the
package_s21 row missed at three of them on the circuit above (``make crossings`` at b63e229,
extracted, every ground pin at 0.25 nH and the 1 nH bond in Lg1):

.. list-table::
   :header-rows: 1

   * - crossing
     - package S21 min (dB)
   * - slow_bcs (ss, 1.08 V, 85 C, bcs)
     - 11.50
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 11.89
   * - slow_bcs_hot_high (ss, 1.32 V, 85 C, bcs)
     - 11.91
   * - typical_hot_low (tt, 1.08 V, 85 C)
     - 12.05

Each minimum lies at 5.85 GHz, on the falling side of a response that peaks at 4.5 to 4.7 GHz. The
inductance of vss_ls1 adds to Ls1, so in the package the degeneration of stage 1 was 0.75 nH, and
heat, the low supply and bcs passives each take some of the gain that the degeneration leaves. The
locked corners had 0.05 dB to spare at slow_hot, and CI runs only those.

The single changes below were run by design/match.py on the extraction of the mended core with the
old values given back on its command line (Ls1 0.50 nH, C2 16.28 um, 1.0 um step resistors), at
slow_bcs and fast_cold, worst of the two quoted: package S21 in the package feed, and K and the noise
figure on the bench feed.

.. list-table::
   :header-rows: 1

   * - change
     - package S21 min (dB)
     - bench K min
     - bench NF max (dB)
   * - none
     - 11.49
     - 1.357
     - 3.63
   * - Ls1 0.45 nH
     - 11.76
     - 1.318
     - 3.54
   * - Ls1 0.40 nH
     - 12.04
     - 1.261
     - 3.46
   * - C2 16.28 by 20 um
     - 11.70
     - 1.374
     - not read
   * - C2 16.28 by 24.57 um
     - 11.80
     - 1.391
     - not read
   * - Rg2 1.0 um
     - 11.87
     - 1.157
     - not read
   * - d1 damping 6 um
     - 11.80
     - 1.227
     - not read
   * - d1 damping 8 um
     - 12.02
     - 1.138
     - not read
   * - d2 damping 22.5 um
     - 11.65
     - 1.195
     - not read
   * - Lg2 3.0 nH
     - 11.44
     - not read
     - not read
   * - Lg2 3.4 nH
     - 11.53
     - not read
     - not read
   * - Ld1 0.95 nH
     - 11.46
     - not read
     - not read
   * - Ld1 1.05 nH
     - 11.50
     - not read
     - not read

A shorter Ls1 acts at the cause, and it also lowers the noise figure. With the 1 nH bond and the pins
at 0.1 nH it raises S11 to -10.95 dB, under the limit of -8 dB. A longer C2 raises the output tank's
gain at the top of the band and K with it. The damping resistors buy gain with K, and the coils of
the interstage were already at their best. The reference stays at the specified 100 uA.

The changes were judged against the rule that none may worsen a figure listed in signoff/pending by
more than a tenth of its value.

11. Ls1 0.40 nH and C2 16.28 by 24.57 um (about 0.6 pF), drawn and extracted (lna_core PASS). The
    package S21 held at every crossing, but the package step fell to 14.21 dB at slow_hot and 14.45
    dB at slow_cold, under the own window of 15 to 21 dB: the larger C2 cut the step by about 1.1
    dB, and Ls1 alone moved it little.
12. The same with the step resistors cut from 1.0 to 0.75 um (rppd 20 by 0.75 um, about 13 ohm,
    measured 13.2 ohm against 16.5 ohm at typical). Every row holds at every locked corner, on the bench
    and in the package, in both modes (whole runs at 2bdd7aa and 26d5801, extracted, SIGNOFF PASS,
    45 of 45), and the package rows hold at every crossing.

Against the circuit before the mend (whole run at 6299135, extracted), the package S21 at slow_hot
rose from 12.05 to 12.73 dB and the bench S21 there from 14.09 to 14.68 dB. The noise figure fell
to at most 3.40 dB (fast_hot), which meets the stretch limit of 3.5 dB. Bench K at fast_cold fell
from 1.357 to 1.285, and S11 rose from -21.68 to -18.75 dB at worst. The model's high-gain P1dB
moved from -13.77 to -14.40 dBm (slow_hot), a row met with 7.6 dB to spare. Of the figures listed in
signoff/pending, the model's low-gain P1dB moved from -8.75 to -9.00 dBm (slow_cold, 3%), which fits
the lower degeneration of stage 1, where low gain compresses first. The package ripple (2.00 to
2.13 dB), S12, the low-gain peak voltage (1.408 V) and the switch node at -30 dBm (-0.119 V)
improved, and the supply power moved from 13.43 to 13.44 mW.

Power-down after a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the step in place the pd bench reads 2.43 uA at fast_hot, against 0.96 uA before. The pd bench
ramps the supply and measures from 300 to 400 ns. Each DC block then still charges toward vdd through
its bleed with a time constant near 95 ns (4.6 pF and 20 kohm), and the two blocks add about 1.5 uA in
that window. Once they have charged, power-down draws what it drew before: the pd deck of the whole
run at 7977c49 at fast_hot, run again to 2 us with its averages taken from 1.9 to 2.0 us, gives 0.98
uA with low_gain low and with it high, and 0.87 uA on split supplies (design run, extracted, 8 min on
one core), against 0.96 and 0.85 uA before the step. The row's figure is under the limit of 5 uA,
and the bleed was kept at 20 kohm, because a lower bleed would load the d2 tank in high gain (not
run).

The shunt at d2 is a single switch. Two switches in series, as planned for d2's swing, share the
drain-source voltage but not the drain-body voltage, because every NMOS body is the substrate on
vss_in, so the upper switch's drain junction meets d2's whole swing either way. The stress bench at fast_cold
with its high-gain tone raised (``signoff sim signoff/lna.toml stress --corner fast_cold --samples 0
--at pin_dbm=L``, commit 7977c49, extracted, about 1 min each) gives the lowest switch node:

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - d1 switch node min (V)
     - d2 switch node min (V)
     - M2 peak Vds (V)
   * - -30 (whole run)
     - -0.021
     - -0.140
     - 1.452
   * - -25
     - -0.038
     - -0.248
     - 1.564
   * - -20
     - -0.069
     - -0.412
     - 1.754
   * - -13
     - -0.170
     - -0.553
     - 2.230

Near the transistors' P1dB the d2 switch's drain junction conducts on each negative peak, against
the plan's margin of about 0.1 V. That input lies above the absolute maximum rating, where M2's drain
already passes 1.6 V, and ``make step_p1db`` finds no P1dB lost to the blocks, so the single switch
was kept and the plan's margin stays open in signoff/pending.

Runs with the step outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the step was drawn, the whole run of .ci/run on a clean clone at 758547d and again at 7977c49
(whose circuits and benches are the same) gave the same figures for every row, 45 of 45 spec items
and the four faults caught. The recorded targets were then run again at 7977c49 on the extracted
core, each beside others on the eight cores:

- ``make supply``: 11.06, 11.19 and 11.26 mA at 1.08, 1.20 and 1.32 V at typical (1.74% over the
  range) and 11.64, 11.72 and 11.77 mA at fast_hot (1.13%), against 11.05, 11.17 and 11.24 mA at
  typical before the step (7a48f07).
- ``make linearity``: input P1dB -13.23 dBm at typical and -12.54 dBm at fast_cold, small-signal
  gain 16.45 and 16.85 dB, output P1dB 2.21 and 3.30 dBm, 27.4 and 24.4 min on one core each. The
  model fitted in the whole run gives -13.51 and -13.05 dBm.
- ``make stage1`` (fast_cold and slow_cold, 9 s): the lowest real part at the stage-1 input from
  0.1 to 20 GHz is 3.46 ohm at 19.1 GHz at fast_cold and 2.48 ohm at 18.9 GHz at slow_cold, against
  2.65 and 1.61 ohm at 20 GHz before the step (743cd25).
- ``make coils`` (the coils' DC resistance at 1.5 ohm for each nH, five corners): every row of the
  sp, noise, power and function benches holds, with S21 at least 14.40 dB (slow_hot), the noise
  figure at most 3.42 dB (fast_hot) and 13.14 mW at typical.
- ``make isolation``: in the package S12 is -28.10 to -28.37 dB as it stands, -30.37 to -31.23 dB
  with vss_in alone at 0.1 nH and -30.76 to -31.66 dB with every pin at 0.1 nH, so vss_in still
  carries the coupling.
- ``make iip3``, ``make step_p1db`` and ``make stress``: in their own sections above.
- ``make ground JOBS=7`` (typical, slow_hot and fast_cold, high gain): every row holds to 0.25 nH on
  every ground pin together in all three conditions (bench, package and test package), and S21 at
  slow_hot fails first at 0.30 nH (11.81, 11.59 and 11.60 dB). K is at least 1.357 (bench,
  fast_cold, 0.1 nH) over the whole sweep to 0.50 nH. Before the step the tolerance was 0.35 nH on
  the bench and in the package and 0.30 nH in the test package (743cd25), so the retune for the
  package at 0.25 nH used that margin up. The low-gain rows were not swept.
- ``make schematic``: on the plain schematic the noise figure misses 4 dB at slow_hot (4.15 dB) and
  fast_hot (4.20 dB), and the package benches give S21 of 10.74 to 11.32 dB against the package
  rows' 12 dB, so the target ends in error. Every other row of design/schematic.toml holds, and
  every row holds on the extracted core. The plain schematic's bench S21 at typical is 13.29 dB
  against 14.89 dB extracted.

Runs after the package mend
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Ls1 at 0.40 nH, C2 at 16.28 by 24.57 um and 0.75 um step resistors (9a97086, whose benches
differ from those of 2bdd7aa and 26d5801 only in when a tone starts), the whole run of signoff/lna.toml
at 2bdd7aa and again at 26d5801 ended in SIGNOFF PASS, 45 of 45 spec items and the four faults
caught, with the same figures. The recorded targets were run again on the extracted core, each
beside others on the eight cores:

- ``make crossings JOBS=2`` at 26d5801: in Crossings above.
- ``make supply`` at 26d5801: 11.08, 11.20 and 11.27 mA at 1.08, 1.20 and 1.32 V at typical (1.73%)
  and 11.65, 11.73 and 11.78 mA at fast_hot (1.12%).
- ``make linearity`` at 26d5801, one corner a clone: input P1dB -13.16 dBm at typical and -11.90
  dBm at fast_cold, small-signal gain 17.02 and 17.51 dB, output P1dB 2.87 and 4.60 dBm, 44.7 and
  47.4 CPU minutes (57 and 60 min of wall time). The model fitted in the whole run gives
  -13.70 and -12.75 dBm.
- ``make stage1`` at 26d5801: the lowest real part at the stage-1 input from 0.1 to 20 GHz is 3.36
  ohm at 19.3 GHz at fast_cold and 2.48 ohm at 19.1 GHz at slow_cold.
- ``make coils`` at 2bdd7aa: every row of the sp, noise, power and function benches holds with the
  coils' DC resistance at 1.5 ohm for each nH, with S21 at least 14.99 dB (slow_hot), the noise figure
  at most 3.25 dB (fast_hot) and 13.20 mW at typical.
- ``make isolation`` at 26d5801: in the package S12 is -28.71 to -29.09 dB as it stands, -31.14 to
  -32.11 dB with vss_in alone at 0.1 nH and -31.94 to -32.85 dB with every pin at 0.1 nH.
- ``make ground JOBS=3`` at 26d5801 (typical, slow_hot and fast_cold, high gain): every row holds to
  0.35 nH on every ground pin together on the bench feed, to 0.30 nH with the 1 nH bond and to 0.25
  nH in the test package. S21 at slow_hot fails first on the bench feed (at 0.40 nH) and in the test
  package (at 0.30 nH). K and abs(Delta) hold over the whole sweep to 0.50 nH in all three. Before the
  mend every row held to 0.25 nH in all three (7977c49).
- ``make step_p1db JOBS=3`` at 2bdd7aa (plain schematic, with the linearity bench before its tones
  were delayed): input P1dB -11.54 dBm with the step blocks and -12.30 dBm without at typical, and
  -10.09 and -11.32 dBm at fast_cold, so none is lost. The gain is 15.35 and 15.57 dB, and 15.78 and
  16.19 dB, and the output P1dB 2.80 and 2.27 dBm, and 4.70 and 3.87 dBm.
- ``make iip3`` at 26d5801 (each bench on one core, 29.7 and 25.3 CPU minutes): iip3_dbm is -5.10
  dBm on the bench feed and -2.16 dBm in the package, oip3_dbm 11.85 and 12.30 dBm, gain_db 16.94 and
  14.46 dB, and the product slopes 2.96 to 2.97 and 2.99 dB per dB. Against 7977c49 the gain rose by
  0.6 and 0.8 dB, and the input intercepts fell by 0.5 and 0.9 dB.
- ``make stress`` at 26d5801: in Input level of the 1.6 V limit above. The stress bench at fast_cold
  with its input raised (``signoff sim signoff/lna.toml stress --corner fast_cold --samples 0 --at
  pin_dbm=L``) gives the lowest switch node at -0.046 and -0.211 V (d1 and d2) at -25 dBm, -0.082 and
  -0.368 V at -20 dBm and -0.198 and -0.533 V at -13 dBm, against -0.025 and -0.119 V at -30 dBm in
  the whole run, with M2's Vds at 1.519, 1.673 and 2.050 V.
- ``make schematic`` at 26d5801 (108 min on one core, two for the mismatch samples): on the plain
  schematic the noise figure misses 4 dB at fast_hot (4.04 dB) and meets it at slow_hot (4.00 dB),
  and the package benches give S21 of 11.25 to 12.08 dB against the package rows' 12 dB, so the
  target ends in error. The plain schematic's bench S21 at typical is 13.85 dB against 15.60 dB
  extracted.

Simulator traps met
-------------------

``echo "name = $&(expression)"`` is rejected by ngspice 45 as an unknown variable, so each
bench computes a vector with ``let`` and echoes that. ``meas`` after an ``sp`` analysis crashed ngspice 45 with a segmentation fault in a design run, so
the sp figures are reduced only by the post script from the Touchstone file. ``save none`` in the
sp bench leaves no S-parameter data at all. In ``.control``, a vector made before ``linearize`` or a
second analysis must be printed before that step, because the current plot changes. An expression in a
subcircuit parameter cannot use pi (ngspice 45 stops on an undefined parameter), so the bond wire's
loss is written as a number, 1.1519e9 ohm for each henry, for a Q of 30 at 5.5 GHz, and the coil
model's angular frequencies likewise.

A sine source that starts at time zero can stop a transient on its first step with 'timestep too
small'. After the package mend the model bench's -40 dBm low-gain tone failed so at typical (whole
run at 9a97086), and ``make linearity`` at its -31 dBm level (2bdd7aa), while the other levels ran.
Each tone now starts one sample or one step after the operating point, which runs every level. A 1
Tohm shunt on every node also cured the linearity case and was not kept.

Every run prints 'V(i1,c) voltage is greater than specified by vmax' and its V(i2,c) twin once for
each rppd and rsil whose ends are off ground (Rb1, Rb2, Rg2, the vdd1 filter, the d1 and d2 damping
and both supply damping resistors). The kit's r3_cmc model compares the voltage from each end's
internal node to the control terminal (the substrate) with vmax, which the rppd and rsil cards leave
at the model's default of 9.9e9 V. The warnings come only from ngspice's first, direct Newton attempt
at the initial operating point, whose iterates run away before it falls back to gmin stepping. With
``.option noopiter``, which skips that attempt, the power bench printed none and the same 13.5551 mW
(design run at typical on the landed lna), and one rppd held at 5 V alone prints none. No resistor
is biased beyond a model limit, so nothing was changed.
