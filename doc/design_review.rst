Design review
=============

The plan was reviewed once, before any design work, by reviewers who had no part in it and were given
only the requirements and the plan. They worked concrete cases by hand and against the PDK's model
files, and ran no circuit simulation. The plan was then fixed. The table keeps each finding, its fix
and the test or run that covers it in this project. A row that names a later part is not yet covered.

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
       The noise bench at every corner. Extracted against schematic comes with the drawn core.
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
       and 19.5 dB). The model's P1dB at fast_cold comes with the Verilog-A model.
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
     - The core area from the drawn layout, which comes with the drawn core.
