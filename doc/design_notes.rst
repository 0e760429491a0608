Design notes
============

Each note records a failure met while the first cut was designed, its cause and its fix. Figures
are from the schematic with estimated wire loads. A figure named with a corner and a bench comes
from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` on the committed netlists. Figures of
earlier, discarded values come from design runs outside the project, with the same kit models and
coil model but ideal bias voltages, and are quoted only to show the failure.

The values of the stages and coils were found by a search over the stage values (finger counts,
stage currents, capacitors, resistors and the five coils) against S21, S11, noise figure, Rollett K
and the real part at the gate of M1 at typical, fast_hot and fast_cold. The search script is a design
aid and is not part of the project. Every figure below was then simulated on the committed netlists.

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
gm/Cgd, and M1 was made smaller (60 fingers, gm/ID of 9.7 S/A), which cuts the Miller feedback of
stage 1. An 11 ohm rsil sits in series with the gate of M2, 2.4 kohm lies across Ld2 and 260 ohm
across Ld1, each damping resistor returned to vss through a cap_cmim. K is now 1.39 at typical
(sp, typical) and at least 1.15 at every corner.

Shared supply impedance closes a loop
-------------------------------------

With the bench supply feed of 1 ohm and 0.5 nH, K fell from 1.57 to 0.90 at 4.65 GHz at typical.
The same netlist with vdd driven directly gave 1.57.

Cause: the RF current of stage 2 flows in the supply feed and in the damped decoupling, about
1.2 ohm at 5 GHz, and that ripple reaches d1 through Ld1, a path from the output stage back to the
interstage.

Fix: Ld1 returns to its own node vdd1, fed from vdd through 12 ohm of rsil and held by 10 pF of
cap_cmim. The core gains the port vdd1. On the same values the filter brought K to 1.77 in a design
run, and on the final values K is 1.39 at typical (sp, typical). The filter drops about 70 mV at
the stage-1 current of 5.6 mA.

Real part at the gate of M1 below the band
------------------------------------------

In the first cut the real part at the gate went to -3.4 ohm at 3.2 GHz at typical, the negative
conductance of the inductive drain load through Cgd.

Fix: the smaller M1, the 260 ohm across Ld1, and the damping of the source node (100 ohm in series
with 1.8 pF). The lowest real part at the stage-1 input is 5.78 ohm at 4.08 GHz at typical and
5.58 ohm at 4.03 GHz at slow_cold, and 7.46 ohm at 20 GHz at fast_cold (stage1 bench, ``make
stage1``). The real part stays positive from 0.1 to 20 GHz, but the 10 ohm target at fast_cold is
not reached. Rollett K holds above 1 at every corner.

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
typical, which loads the diodes with the stage fingers. Because each reference diode is four
fingers at the stage's own current density, the diodes take 330 uA and 490 uA, and the bias block
draws 0.94 mA with the reference (bias, typical), against 0.3 mA in the budget.

Wake-up
-------

The gate of M1 charges through Rb1 (7.5 kohm) with Cin and the gate capacitance, about 21 ns, and
the supply current reaches 98% of its final value 107 ns after pd is released (function, typical).
A 5 kohm Rb1 raised the noise figure by about 0.2 dB in a design run and was not kept. Rb2 is
2 kohm, because Cc holds the gate of M2 to d1 and sets the time constant there. The function
bench therefore measures the tone from 100 ns to 110 ns after release.

Mixer input
-----------

The mixer's transconductor gate of 20 um by 0.13 um, biased at 0.70 V, loads the output with
26.5 fF at 5.5 GHz (ac run of the mixer input alone, typical), not the 60 fF estimated in the plan.
The bench load is kept as the device, not as the estimate.

S-parameters at slow_hot and fast_cold
--------------------------------------

Before the first cut was frozen, the sp bench was run at the two ends of the gain spread.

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

S21 falls 1.9 dB from typical to slow_hot and rises 1.6 dB at fast_cold. abs(Delta) is highest at
0.1 GHz, where the DC blocks make both ports reflect almost fully, and stays below 0.99 at every
corner.

Supply decoupling
-----------------

The core holds 40 pF of cap_cmim in two groups, each in series with 2.3 ohm of rsil, so that the
bench's supply feed of 1 ohm and 0.5 nH resonates damped. The supply impedance at the chip peaks
at 4.7 ohm at 1.05 GHz with a Q of 1.25 from its half-power bandwidth (decoupling bench, typical).

Simulator traps met
-------------------

``echo "name = $&(expression)"`` is rejected by ngspice 45 as an unknown variable, so each
bench computes a vector with ``let`` and echoes that. ``meas`` after an ``sp`` analysis crashed ngspice 45 with a segmentation fault in a design run, so
the sp figures are reduced only by the post script from the Touchstone file. ``save none`` in the
sp bench leaves no S-parameter data at all. In ``.control``, a vector made before ``linearize`` or a
second analysis must be printed before that step, because the current plot changes.
