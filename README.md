# lna

lna is a 5.15 to 5.85 GHz low-noise amplifier for the WLAN receiver of a wireless microcontroller,
built as hard IP on IHP SG13G2 with the 1.2 V sg13_lv MOS devices. It takes a 50 ohm antenna port to
the mixer input. It carries the two-stage common-source LNA of "A Miniature 4.3-7-GHz, 1-V CMOS LNA
with Helical Inductors" (section II) to SG13G2: stage 1 has inductive source degeneration and is
sized for noise, stage 2 is sized for gain, a drain coil, a gate coil and a shunt capacitor (C1 with
the drain capacitance of M1) form the interstage match, and a shunt coil with a series capacitor
matches the output. The five coils are lumped models (Q of 8 at 5 GHz, self-resonance at 16 GHz)
outside the drawn core. A mirror from a 100 uA reference current biases both stages, and pd powers
the amplifier down.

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
```

The lna has four ground pins, so that the RF current of one stage never flows in the return of
another: vss_ls1 (Ls1, the input pad and the shields of Lg1 and Ls1, which is the input loop's own
return), vss_in (stage 1 in the core and the substrate), vss (stage 2 and the output pad) and
vss_supply (the supply decoupling and the bias block). Every row holds in a QFN package with up to
0.40 nH on every ground pin together and a 1 nH bond wire in Lg1. Stage 2 carries a gate resistor
and both drain tanks carry damping resistors, because the Cgd of each common-source device
otherwise makes the amplifier potentially unstable. Ld1 returns to its own filtered supply node,
vdd1, which lowers the supply ripple of stage 2 that reaches d1. The core is drawn by
layout/lna_core.py and is 223 um by 267 um. The reasons are in doc/design_notes.rst.

![lna_core layout](doc/lna_core.png)

doc/lna_core.png is generated from build/gds/lna_core.gds by layout/plot.py (`make plot`).

## Results

Every figure below comes from one whole run, `signoff run signoff/lna.toml`, in .ci/run on a clean
clone of commit 1185bfb, and is from the extracted core (lna_core, drawn and extracted by signoff
with Magic) with the schematic coils and pads of ip/lna.sp attached, or, for p1db and model_s21,
from the Verilog-A model fitted to it by the model bench of the same run. signoff's own table calls these
rows "met on the schematic" because the coils and pads have no layout. Worst corner names the
corner of the figure where the row holds at every corner. The package rows are the project's own:
every ground pin at 0.25 nH and rf_in through a 1 nH bond wire of Q 30, with Lg1 drawn shorter by the
bond. Every row at every corner with the schematic figure beside the extracted one, the mismatch
spread, the figures without a limit and the plots are in doc/datasheet.rst, and the crossings and
the joint ground sweep are in doc/design_notes.rst.

| row | figure | worst corner | limit | netlist |
|---|---|---|---|---|
| s21 | 16.00 dB (16.00 to 18.67) | slow_hot | at least 12 dB | extracted |
| nf | 3.07 dB (2.10 to 3.07) | slow_hot | at most 4.0 dB | extracted |
| s11 | -16.20 dB (-17.76 to -16.20) | fast_cold | at most -8 dB | extracted |
| rollett_k | 2.008 (2.008 to 2.739) | fast_cold | above 1 | extracted |
| delta | 0.975 (0.971 to 0.975) | slow_hot | below 1 | extracted |
| power | 13.56 mW | typical | at most 16 mW | extracted |
| pd_current | 1.03 uA | fast_hot | at most 5 uA | extracted |
| function_typical | 18.15 dB | typical | at least 12 dB | extracted |
| function | 16.58 dB (16.58 to 19.37) | slow_hot | at least 12 dB | extracted |
| s21_mismatch | 17.38 dB (30 samples, 17.38 to 17.77) | typical | at least 12 dB | extracted |
| power_mismatch | 14.18 mW (30 samples, 13.08 to 14.18) | typical | at most 16 mW | extracted |
| p1db | -16.06 dBm (-16.06 to -15.78) | slow_cold | at least -22 dBm | model fitted to the extracted core |
| model_s21 | 0.031 dB (0.001 to 0.031) | slow_cold | at most 0.5 dB | model against the extracted core |
| s11_stretch | -16.20 dB | fast_cold | at most -10 dB (stretch) | extracted |
| nf_stretch | 3.07 dB | slow_hot | at most 3.5 dB (stretch) | extracted |
| function_settled (own row) | 34.6 ns | slow_cold | at least 0 ns | extracted |
| package_s21 (own row) | 14.01 dB (14.01 to 15.91) | slow_hot | at least 12 dB | extracted |
| package_s11 (own row) | -13.32 dB (-15.16 to -13.32) | fast_cold | at most -8 dB | extracted |
| package_nf (own row) | 3.16 dB (2.14 to 3.16) | slow_hot | at most 4.0 dB | extracted |
| package_k (own row) | 1.218 (1.218 to 1.265), at 20 GHz | slow_cold | above 1 | extracted |
| package_delta (own row) | 0.975 (0.971 to 0.975) | slow_hot | below 1 | extracted |

The same run of `signoff run signoff/lna_core.toml` ends in SIGNOFF PASS: zero DRC markers, an LVS
match, S21 of the lna with the extracted core of at least 12 dB at every corner, a core area of
59,636 um2 against the plan's 60,000 um2, and the planted layout fault caught by LVS. The run of
signoff/lna.toml ends in SIGNOFF PASS as well: its spec check passes 19 of 19 items, every row met
at every corner, and both planted faults are caught (Ls1 returned to vss, caught by rollett_k, and
Ls1 returned to vss_in, caught by package_s11). The model's circuit fault came after that run: Lg1
typed as 0.255 nH in place of 2.55 nH fails the own row model_s11 (the model's worst S11 in band,
at most -8 dB) at every corner, with -1.79 to -1.94 dB in `signoff sim` of the model bench on a
patched copy of commit 2f12a7a, and no whole run has judged it yet. Items that signoff does not
judge stay open in signoff/pending, which CI prints, each with its figure and reason: the
project's own measurement of two kit rules, the plan's targets that the design misses, and the findings of the review of the drawn core that are not yet covered. The transistors'
own P1dB, from the input power sweep of `make linearity` outside CI, is -15.83 dBm at typical and
-16.06 dBm at fast_cold (extracted core, commit 3f27e54, whose netlists are those of 1185bfb).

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
| iref | input | 100 uA into the pin while pd is low, from a source with at least 0.3 V of compliance below vdd |
| pd | input | power-down, 1.2 V CMOS, high is off |

Every ground pin must reach the board ground on its own downbonds. With every pin fed through the
same inductance, every row holds at every corner up to 0.40 nH with a 1 nH bond wire in Lg1 and up
to 0.45 nH without it, and K stays above 1 over the same ranges (`make ground` at five corners at commit 84db679, extracted
core).
Lg1 is the whole inductance from the package pin to the core's lg1 port, bond wire included, so the
coil is drawn shorter by the bond (the lna parameter lg1_bond).

## Files

| path | contents |
|---|---|
| ip/lna_stage1.sp | M1 (60 fingers of 4 um), Cin, Rb1, source damping, power-down gate clamp |
| ip/lna_stage2.sp | M2 (30 fingers of 2 um), C1, Cc, d1 damping, Rb2, gate resistor, d2 damping, C2, power-down gate clamp |
| ip/lna_bias.sp | reference and stage diodes, PMOS mirror, pd buffer, series switch and clamps, bias decoupling |
| ip/lna_core.sp | the core: the three blocks, the damped supply decoupling and the vdd1 filter |
| ip/coil.sp, ip/rf_pad.sp | coil model, pad with ESD diodes |
| ip/lna.sp | the hard IP: core, five coils and two pads, with the parameter lg1_bond |
| ip/fingers.py | types out the per-finger instances between `* fingers` and `* end fingers` (`make fingers`) |
| layout/lna_core.py | klayout.db script that draws the core with the kit's PCells (`make layout`) |
| layout/plot.py | writes doc/lna_core.png from the GDS (`make plot`) |
| bench/ | the ngspice benches, the supply and ground feeds, the mixer input load and the bench reference source |
| bench/package_sp.sp, bench/package_noise.sp | the sp and noise benches in the QFN package: 0.25 nH on each ground pin, a 1 nH bond wire to rf_in and Lg1 drawn shorter by the bond |
| model/lna.va | the Verilog-A model of the lna for OpenVAF (`make model` compiles it to build/model/lna.osdi) |
| model/fit.py, model/bench.py | the fit of the model to the transistors, and the model bench that signoff runs at each corner (product code) |
| measure/ | reduction of the Touchstone file and the noise table to figures (product code) |
| design/ | design scripts: gm/ID sweep, the searches that chose the values, the joint ground sweep, the trials of the ground returns, and the configurations of the crossings, of the linearity sweep and of the plain schematic |
| signoff/ | lna.toml (kind models, every locked row), lna_core.toml (kind analog, the drawn core), their locked limits, and pending |
| tests/ | pytest suite of the measurement code, the coil model and the model fit, its inputs in tests/cases, and the planted faults in tests/faults |
| doc/datasheet.rst | the datasheet: ports, pin conditions, modes, the changes from the published design, the results and the model |
| doc/plots.py | writes doc/results.rst and the plots of the datasheet from signoff run folders (`make datasheet`) |
| doc/results.rst | the results tables, generated by doc/plots.py with doc/s21.png, s11.png, s22.png, nf.png, rollett_k.png and compression.png |
| doc/ | design review table, design notes and the layout image |

The instance lines between the fingers markers in ip/ and bench/ are generated by ip/fingers.py and
committed with it. design/gmid.png is generated by design/gmid.py, and doc/lna_core.png by
layout/plot.py. The GDS and every extraction are built, never committed.

## Commands

| target | what it does |
|---|---|
| `make check` | what CI runs: the pytest suite, `make layout`, then `signoff run` on each configuration in signoff/ |
| `make model` | compile model/lna.va with OpenVAF to build/model/lna.osdi |
| `make layout`, `make plot` | draw build/gds/lna_core.gds, and write doc/lna_core.png from it |
| `make sim` | every bench at typical with `signoff sim`, mismatch samples left out, and the table of results |
| `make stage1` | the lowest real part at the stage-1 input from 0.1 to 20 GHz at fast_cold and slow_cold |
| `make decoupling` | the peak and Q of the supply impedance at the chip with the bench's supply feed |
| `make gmid` | gm/ID sweep of one finger at typical (design/gmid.png) |
| `make recentre`, `make trials` | the coordinate search on the schematic, and the single changes tried from its result |
| `make match` | grids of the off-core coils and two stage-2 resistors on the extracted core, on the bench and in the package (MATCH_ARGS passes the grid, --feeds, --bond and --jobs) |
| `make returns` | sp on the extracted core with the returns of the input loop and of the d1 tank moved between ground pins, on the bench and in the package, in build/returns.txt |
| `make ground` | sp and noise on the extracted core with all four ground pins at the same feed inductance, 0.1 to 0.5 nH, at typical, slow_hot and fast_cold, with rf_in on the bench and through a 1 nH bond wire: S21, S11, NF, K and \|Delta\| against their limits and the largest inductance that holds them, in build/ground.txt (GROUND_ARGS passes --jobs and --corners) |
| `make crossings` | the short benches at the crossings of the specification's ranges (design/crossings.toml, outside CI) |
| `make linearity` | the input power sweep at 5.5 GHz on the extracted core at typical and fast_cold, for P1dB of the transistors (design/linearity.toml, outside CI) |
| `make schematic` | the sp, noise, function, model, power and pd benches of design/schematic.toml at their corners, one run folder each under build/datasheet/schematic |
| `make datasheet` | doc/results.rst and the plots from the whole run in RUN (default build/signoff/lna), the schematic runs, and MODEL and LINEARITY folders when given |

The test command is `.ci/run`. It installs the Python packages of requirements.txt, checks for
ngspice, openvaf, klayout, signoff and make, prints signoff/pending and runs `make check`.
On a clean clone of commit 1185bfb with an empty HOME and 8 cores the whole of `.ci/run` took 4 min
22 s of wall time and 24 min 24 s of user time (36 s of system time), of which the pytest suite took
15.1 s. Its 24 min of CPU time would spread over about 12 to 13 min of wall time on 2 cores
(estimated, not run), against the aim of 30 minutes on 8 cores and 100 minutes of user time. The
model bench is the longest single run, about 50 to 60 s a corner, then the function bench, 24 to 42 s.
A `make linearity` run on one core was running beside it on the same machine.

## Tools

The project needs ngspice 45, OpenVAF, KLayout 0.30 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with numpy, scikit-rf, matplotlib and pytest, and `signoff`, the sign-off command installed on the
machine, which runs Magic and netgen for LVS and extraction. signoff judges every row of the
specification, and only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

The lna has no logic. pd is a static input, driven from a register of the microcontroller, so no
logic fault, OpenROAD flow or Icarus reset test applies to it. The specification
asks for the project's own measurement of two kit rules (LU.b and the spacing beside wide metal). It
is not written, because signoff's drc runs the kit's deck with LU.b and the wide-metal spacing rules,
and the project writes no check that signoff makes.
