# lna

lna is a 5.15 to 5.85 GHz low-noise amplifier for the WLAN receiver of a wireless microcontroller,
built as hard IP on IHP SG13G2 with the 1.2 V sg13_lv MOS devices. It takes a 50 ohm antenna port to
the mixer input. It carries the two-stage common-source LNA of "A Miniature 4.3-7-GHz, 1-V CMOS LNA
with Helical Inductors" (section II) to SG13G2: stage 1 has inductive source degeneration and is
sized for noise, stage 2 is sized for gain, a drain coil, a gate coil and the drain capacitance of
M1 form the interstage match, and a shunt coil with a series capacitor matches the output. The five
coils are lumped models (Q of 8 at 5 GHz, self-resonance at 16 GHz) outside the core. A mirror from
a 100 uA reference current biases both stages, and pd powers the amplifier down.

```
            vdd ---[12 ohm]--- vdd1          vdd
                                |             |
                               Ld1           Ld2 --[2.4k]-- (ac to vss)
                                |             |
rf_in-[pad]-Lg1-|Cin|-+-M1  d1 -+-|Cc|-Lg2-[11 ohm]-+-M2  d2 -+-|C2|-[pad]- rf_out -> mixer input
                      |  |      |                   |   |
                     Rb1 s1   [260]                Rb2 vss
                      |  |      |                   |
                     vb1 Ls1  (ac to vss)          vb2
                         |
                        vss + [100 ohm + 1.8 pF]     iref, pd -> lna_bias -> vb1, vb2
```

Stage 2 carries a small gate resistor and both drain tanks carry damping resistors, because the Cgd
of each common-source device otherwise makes the amplifier potentially unstable. Ld1 returns to a
filtered supply node, vdd1, so that stage 2's RF current in the shared supply does not reach d1. The
reasons are in doc/design_notes.rst.

## Results

Figures of the first cut, all from the schematic with estimated wire loads (lna_core_wires), none
from an extracted layout. Each comes from one whole run, `signoff run signoff/lna.toml`, of the
committed netlists on 2026-12-23. Corner names a worst case where the row holds at every corner.

| row | figure | worst corner | limit | netlist |
|---|---|---|---|---|
| s21 | 16.02 dB (16.02 to 19.51) | slow_hot | at least 12 dB | schematic |
| nf | 3.50 dB (2.35 to 3.50) | slow_hot | at most 4.0 dB | schematic |
| s11 | -10.66 dB (-12.98 to -10.66) | fast_hot | at most -8 dB | schematic |
| rollett_k | 1.146 (1.146 to 1.715) | fast_cold | above 1 | schematic |
| delta | 0.984 (0.982 to 0.984) | slow_hot | below 1 | schematic |
| power | 12.68 mW | typical | at most 16 mW | schematic |
| pd_current | 1.04 uA | fast_hot | at most 5 uA | schematic |
| function_typical | 18.30 dB | typical | at least 12 dB | schematic |
| function | 16.07 dB (16.07 to 20.22) | slow_hot | at least 12 dB | schematic |
| s21_mismatch | 17.70 dB (30 samples) | typical | at least 12 dB | schematic |
| power_mismatch | 13.26 mW (30 samples) | typical | at most 16 mW | schematic |
| p1db | not measured | | at least -22 dBm | model not written |
| model_s21 | not measured | | at most 0.5 dB | model not written |
| s11_stretch | -10.66 dB | fast_hot | at most -10 dB (stretch) | schematic |
| nf_stretch | 3.50 dB | slow_hot | at most 3.5 dB (stretch) | schematic |

The open items, with their reasons, are listed in signoff/pending, which CI prints. The core is not
drawn yet, and the Verilog-A model, the planted faults and the datasheet are not written yet.

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | antenna port, 50 ohm, DC at 0 V, through a pad with the kit's ESD diode pair |
| rf_out | output | to the mixer input, and to a 50 ohm test port through a pad |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| iref | input | 100 uA into the pin while pd is low, from a source with at least 0.3 V of compliance below vdd |
| pd | input | power-down, 1.2 V CMOS, high is off |

## Files

| path | contents |
|---|---|
| ip/lna_stage1.sp | M1 (60 fingers of 4 um), Cin, Rb1, source damping, power-down gate clamp |
| ip/lna_stage2.sp | M2 (30 fingers of 2 um), Cc, Rb2, gate resistor, drain damping, C2, power-down gate clamp |
| ip/lna_bias.sp | reference and stage diodes, PMOS mirror, pd buffer, series switch and clamps, bias decoupling |
| ip/lna_core.sp | the core: the three blocks, the damped supply decoupling and the vdd1 filter |
| ip/coil.sp, ip/rf_pad.sp, ip/lna_core_wires.sp | coil model, pad with ESD diodes, estimated wire loads |
| ip/lna.sp | the hard IP: core, five coils, two pads and wire loads |
| ip/fingers.py | types out the per-finger instances between `* fingers` and `* end fingers` (`make fingers`) |
| bench/ | the ngspice benches, the mixer input load and the bench reference source |
| measure/ | reduction of the Touchstone file and the noise table to figures (product code) |
| design/gmid.py | gm/ID sweep of one finger at typical, which writes design/gmid.png (`make gmid`) |
| tests/ | pytest suite of the measurement code and the coil model, with its inputs in tests/cases |
| doc/ | design review table and design notes |

The instance lines between the fingers markers in ip/ and bench/ are generated by ip/fingers.py and
committed with it. design/gmid.png is generated by design/gmid.py.

## Commands

`make sim` runs every bench at typical with `signoff sim` (mismatch samples left out) and prints
the table of results. `make check` is what CI runs: the pytest suite, then `signoff run` on each
configuration in signoff/. `make stage1` prints the lowest real part at the stage-1 input from 0.1
to 20 GHz at fast_cold and slow_cold, and `make decoupling` the peak and Q of the supply impedance
at the chip with the bench's supply feed of 1 ohm and 0.5 nH.

The test command is `.ci/run`. It installs the Python packages of requirements.txt, checks for
ngspice, signoff and make, prints signoff/pending and runs `make check`. On a clean clone with an empty HOME and 8 cores
the whole of `.ci/run` took 4 min 1 s, of which the pytest suite took 7.5 s. The function bench
is the longest single run, about 200 s a corner.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy,
scikit-rf, matplotlib and pytest, and `signoff`, the sign-off command installed on the machine.
signoff judges every row of the specification, and only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The specification asks for the project's own measurement of two kit rules (LU.b and the spacing
beside wide metal). It is not written, because signoff's drc runs the kit's deck with LU.b and the
wide-metal spacing rules, and the project writes no check that signoff makes.
