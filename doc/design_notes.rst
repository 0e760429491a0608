Design notes
============

Each note records a failure met while the design was brought up, its cause and its fix. Figures
are from the schematic with estimated wire loads. A figure named with a corner and a bench comes
from ``signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`` on the committed netlists.
Figures of the first cut come from design runs on the netlists of that time, and are quoted only to
show the failure.

The values of the coils, capacitors and damping resistors were set by a coordinate search against
sp and noise at the five corners (``make recentre``, design/recentre.py), started from the first
cut's values and limited by a count of evaluations. The single changes tried from there are rerun
by ``make trials`` (design/trials.py). Both run plain ngspice on a copy of ip/ through design/runs.py,
one thread a run and four runs at a time.

Ground plan
-----------

The lna has three ground pins. Each reaches the bench ground (node 0) through 0.05 ohm and 0.1 nH
(ground_feed in bench/supply.sp), where the ports, the source, the mixer input load and the supply
return.

.. list-table::
   :header-rows: 1

   * - Pin
     - Returns
   * - vss_in
     - Ls1, the source damping, the d1 damping, C1, the vdd1 filter capacitors, the input pad's ESD
       diode, the shields of Lg1, Ls1 and Ld1, and the substrate
   * - vss
     - the source of M2, the d2 damping, the stage-2 gate clamp, the output pad and the shields of
       Lg2 and Ld2
   * - vss_supply
     - the damped supply decoupling and the bias block

Magic joins every substrate tie into one net, so the substrate of the core is vss_in alone. Every
NMOS body and ptap and the substrate terminal of every rppd and rsil in the core is on vss_in,
including those of stage 2 and the bias block, whose RF returns are kept apart in metal. The coil
node named sub is the coil's ground shield, tied in metal to the pin of its stage.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - lna
     - rf_in rf_out vdd vss_in vss vss_supply iref pd
   * - lna_core
     - lg1 s1 d1 lg2a lg2b d2 out vdd vdd1 vss_in vss vss_supply iref pd
   * - lna_stage1
     - lg1 s1 d1 gate vb1 pd vss_in
   * - lna_stage2
     - d1 lg2a lg2b d2 out gate vb2 pd vss_in vss
   * - lna_bias
     - iref pd vb1 vb2 vdd vss vss_in (vss is vss_supply in the core)
   * - lna_core_wires
     - lg1 s1 d1 gate1 lg2a lg2b d2 out gate2 vss_in

The wiring estimate, including the gate-drain estimate of 0.25 fF a finger on M1 (15 fF) and
0.12 fF a finger on M2 (3.6 fF), is the one instance xwires in lna_core, so it leaves with the
schematic of the core. The stage cells bring out their gates for it.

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

``make ground`` sweeps the feed inductance of one pin from 0 to 1 nH in steps of 0.025 nH at
fast_cold, the other pins at 0.1 nH.

.. list-table::
   :header-rows: 1

   * - Pin
     - K above 1 from (nH)
     - to (nH)
     - K at 0 nH
     - K at 0.1 nH
   * - vss_in
     - 0
     - 0.325
     - 1.874
     - 1.413
   * - vss
     - 0
     - above 1.0
     - 1.042
     - 1.413
   * - vss_supply
     - 0
     - above 1.0
     - 1.858
     - 1.413

More inductance on vss_in adds to Ls1 and the input loop, and K fell to 0.76 at 0.4 nH. With Rg2 at
13 ohm and the d2 damping at 2.1 kohm, K with no inductance on vss was 0.89 at 7 GHz, because the
bench feed of vss degenerates M2. Rg2 was raised to 17 ohm and the d2 damping lowered to 1.5 kohm,
so that K holds above 1 for any inductance of vss in the sweep.

Results at the corners
----------------------

On the committed netlists (schematic with the wire estimate), by ``signoff sim signoff/lna.toml
BENCH --corner CORNER --samples 0``:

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

Crossings
---------

``make crossings`` runs the short benches once at each crossing of design/crossings.toml, which
lies outside signoff/ and so outside CI. slow_cold at 1.08 V is a locked corner. The ss and ff
crossings with the other passives take the temperature and supply at which their risk is largest:
slow devices with bcs passives hot and at 1.08 V, where gain and noise are worst, and fast devices
with wcs passives cold and at 1.32 V, where gain and the damping resistors are highest.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high (ss, 1.32 V, -40 C, wcs)
     - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - slow_bcs (ss, 1.08 V, 85 C, bcs)
     - fast_wcs (ff, 1.32 V, -40 C, wcs)
   * - stage1 lowest real part (ohm)
     - 0.22
     - 1.30
     - 1.19
     - 0.47
   * - bias stage currents (mA)
     - 7.08, 4.16
     - 7.37, 4.20
     - 6.41, 3.68
     - 8.08, 4.70
   * - s21_min_db
     - 15.94
     - 14.73
     - 14.02
     - 16.44
   * - s11_max_db
     - -14.26
     - -12.80
     - -13.61
     - -13.78
   * - s12_max_db
     - -26.31
     - -25.15
     - -25.02
     - -26.46
   * - k_min
     - 1.467
     - 1.616
     - 1.708
     - 1.420
   * - delta_max
     - 0.975
     - 0.973
     - 0.973
     - 0.975
   * - nf_max_db
     - 2.146
     - 3.232
     - 3.327
     - 2.111
   * - power_mw
     - 14.74
     - 12.38
     - 10.94
     - 16.54 (over 16)
   * - pd_current_ua
     - 0.0002
     - 0.91
     - 0.034
     - 0.0052

Every row that applies at every corner holds at every crossing. Supply power is over 16 mW at
fast_wcs, as at the locked fast_cold, where the power row does not apply, so the target fails on
that line alone. The first pass also failed on pd_current at slow_cold_high, 0.2 nA, which signoff
took for a figure in the wrong unit. The crossings configuration now lists pd_current_ua as printed.

Circuit fault
-------------

tests/faults/ls1_on_vss.patch returns Ls1 to vss in place of vss_in. The return current of the
output stage then flows through the degeneration of M1, and K falls to between 0.42 and 0.72 at
the five corners (sp bench), so the rollett_k row catches it. The patch touches ip/lna.sp, which
stays a schematic once the core is drawn. Ld1 returned to vdd in place of vdd1 was tried first and
is not caught on the three-pin ground (K at least 1.34).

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
pad, and gives the lowest real part from 0.1 to 20 GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest real part (ohm)
     - At (GHz)
   * - typical
     - 0.44
     - 3.47
   * - slow_hot
     - -1.12
     - 3.39
   * - slow_cold
     - -0.33
     - 3.39
   * - fast_cold
     - 2.51
     - 3.60
   * - fast_hot
     - 1.77
     - 3.55

The real part is positive at fast_cold but falls just below zero at the slow corners near
3.4 GHz. The series loss of Lg1 (6 ohm) more than covers it, and Rollett K of the whole lna holds
above 1.4 at every corner. A longer Ls1 (0.52 nH) or a larger C1 with a shorter Ld1 lifts it, and
each raised the noise figure at slow_hot to 3.39 to 3.54 dB in a design run, so neither was kept.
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
diode current at Vds = vdd, not 1.2 to 1.3. At the chosen bias the ratio is 1.31 for the stage-1
finger and 1.14 for the stage-2 finger. The stage currents are also lowered by the DC drop of Ls1
(1.9 ohm) and of the vdd1 filter. The PMOS source counts were therefore set from the bias bench at
typical, which loads the diodes with the stage fingers. Stage 1 has 38 source fingers and stage 2
has 50. Because each reference diode is four fingers at the stage's own current density, the bias
block draws 0.99 mA with the reference (bias, typical), against 0.3 mA in the budget.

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
before the tone starts. Before the tone the largest step is 0.5 ns, so a run takes about 23 s,
against 200 s for the first bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled current (mA)
     - Wake-up (ns)
     - Spare before the tone (ns)
     - Gain (dB)
   * - typical
     - 11.24
     - 112.5
     - 60.5
     - 15.84
   * - slow_hot
     - 10.01
     - 133.3
     - 39.7
     - 14.30
   * - slow_cold
     - 9.39
     - 137.5
     - 35.5
     - 15.33
   * - fast_cold
     - 12.47
     - 93.8
     - 79.2
     - 16.96
   * - fast_hot
     - 12.92
     - 91.0
     - 82.0
     - 16.05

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
impedance at the chip peaks at 4.2 ohm at 0.95 GHz with a Q of 1.47 from its half-power bandwidth
(decoupling bench, typical). These resistors set the supply Q only and stay rsil.

Simulator traps met
-------------------

``echo "name = $&(expression)"`` is rejected by ngspice 45 as an unknown variable, so each
bench computes a vector with ``let`` and echoes that. ``meas`` after an ``sp`` analysis crashed ngspice 45 with a segmentation fault in a design run, so
the sp figures are reduced only by the post script from the Touchstone file. ``save none`` in the
sp bench leaves no S-parameter data at all. In ``.control``, a vector made before ``linearize`` or a
second analysis must be printed before that step, because the current plot changes.
