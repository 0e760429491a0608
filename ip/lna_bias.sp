.subckt lna_bias iref pd low_gain step vb1 vb2 vdd vss vss_in
* instance lines between the fingers markers are typed out by ip/fingers.py

* power-down buffer
* minimum length, because the lv nmos leaks more off current when drawn longer
xinverter_n on pd vss vss_in sg13_lv_nmos w=1u l=0.13u
xinverter_p on pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuffer_n off on vss vss_in sg13_lv_nmos w=1u l=0.13u
xbuffer_p off on vdd vdd sg13_lv_pmos w=2u l=0.13u

* gain-step drive: step = low_gain and not pd, so both shunts are off in power-down whatever low_gain is
* the nand takes pd through the buffer's on node; minimum length for a fast edge into the two switch gates
xstep_nand_n1 step_b low_gain step_nand vss_in sg13_lv_nmos w=2u l=0.13u
xstep_nand_n2 step_nand on vss vss_in sg13_lv_nmos w=2u l=0.13u
xstep_nand_p1 step_b low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u
xstep_nand_p2 step_b on vdd vdd sg13_lv_pmos w=2u l=0.13u
xstep_n step step_b vss vss_in sg13_lv_nmos w=2u l=0.13u
xstep_p step step_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* series switch
* both halves sit near threshold at mid-rail at slow_cold, and 16 um keeps the drop near 40 mV there
* the pmos well is tied to iref to avoid its body effect
xswitch_n iref on lifted vss_in sg13_lv_nmos w=16u l=0.13u
xswitch_p iref block lifted iref sg13_lv_pmos w=16u l=0.13u

* pmos switch drive, supplied from iref
* in power-down the pmos gate follows iref, so the switch stays off when the reference's supply is above vdd
xblock_n block on vss vss_in sg13_lv_nmos w=1u l=0.13u
xblock_p block on iref iref sg13_lv_pmos w=1u l=0.13u

* reference diode
* 2 um for output resistance, and wide enough to keep the diode under 0.5 V at slow_cold
* 1.6 kohm lifts the cascode gate about 0.16 V above the diode and keeps 0.3 V of compliance at slow_cold and 1.08 V
xlift lifted reference vss_in rppd w=0.5u l=3.1u
* fingers reference d=reference g=reference s=vss b=vss_in w=8u l=2u count=5 rfmode=0
xreference_1 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_2 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_3 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_4 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_5 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers

* sinks, 20 uA a finger
* the cascode holds the sink's drain near 0.2 V, because even at 2 um it moves 3% for each 0.1 V
* fingers sink d=tail g=reference s=vss b=vss_in w=8u l=2u count=1 rfmode=0
xsink_1 tail reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers
xcascode shift lifted tail vss_in sg13_lv_nmos w=8u l=0.5u
* fingers hold1 d=vb1 g=reference s=vss b=vss_in w=8u l=2u count=1 rfmode=0
xhold1_1 vb1 reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers
* fingers hold2 d=vb2 g=reference s=vss b=vss_in w=8u l=2u count=1 rfmode=0
xhold2_1 vb2 reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers

* pmos diode
* 0.5 um keeps the mirror gate small enough to settle within a few ns at 20 uA
* 7.5 kohm puts the feedback gates 0.15 V below the mirror gate
* fingers pdiode d=mirror g=mirror s=vdd b=vdd w=2u l=0.5u count=2 rfmode=0 model=sg13_lv_pmos
xpdiode_1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xpdiode_2 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
* end fingers
xshift mirror shift vss_in rppd w=0.5u l=14.4u

* sources into the stage diodes
* their drains stay about 0.27 V below vdd, so their current does not follow the supply
* fingers source1 d=drain1 g=mirror s=vdd b=vdd w=2.465u l=0.5u count=38 rfmode=0 model=sg13_lv_pmos
xsource1_1 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_2 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_3 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_4 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_5 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_6 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_7 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_8 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_9 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_10 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_11 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_12 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_13 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_14 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_15 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_16 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_17 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_18 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_19 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_20 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_21 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_22 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_23 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_24 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_25 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_26 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_27 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_28 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_29 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_30 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_31 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_32 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_33 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_34 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_35 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_36 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_37 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
xsource1_38 drain1 mirror vdd vdd sg13_lv_pmos w=2.465u l=0.5u ng=1 rfmode=0
* end fingers
* fingers source2 d=drain2 g=mirror s=vdd b=vdd w=2.45u l=0.5u count=50 rfmode=0 model=sg13_lv_pmos
xsource2_1 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_2 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_3 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_4 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_5 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_6 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_7 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_8 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_9 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_10 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_11 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_12 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_13 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_14 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_15 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_16 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_17 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_18 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_19 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_20 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_21 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_22 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_23 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_24 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_25 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_26 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_27 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_28 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_29 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_30 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_31 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_32 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_33 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_34 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_35 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_36 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_37 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_38 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_39 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_40 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_41 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_42 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_43 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_44 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_45 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_46 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_47 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_48 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_49 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
xsource2_50 drain2 mirror vdd vdd sg13_lv_pmos w=2.45u l=0.5u ng=1 rfmode=0
* end fingers

* feedback to the stage-diode gates
* each holds its diode's drain a pmos vsg above the shifted gate, so the diode's vds moves with
* vdd as the stage's does. 1.3 uA a finger keeps vsg low enough for the sources to stay saturated
* fingers feedback1 d=vb1 g=shift s=drain1 b=vdd w=2u l=0.5u count=16 rfmode=0 model=sg13_lv_pmos
xfeedback1_1 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_2 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_3 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_4 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_5 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_6 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_7 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_8 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_9 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_10 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_11 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_12 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_13 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_14 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_15 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback1_16 vb1 shift drain1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
* end fingers
* fingers feedback2 d=vb2 g=shift s=drain2 b=vdd w=2u l=0.5u count=16 rfmode=0 model=sg13_lv_pmos
xfeedback2_1 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_2 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_3 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_4 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_5 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_6 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_7 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_8 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_9 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_10 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_11 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_12 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_13 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_14 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_15 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xfeedback2_16 vb2 shift drain2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
* end fingers

* stage diodes
* at typical they carry 382 and 505 uA, and a finger of m1 or m2 carries 1.06 or 1.07 times a diode
* finger (power bench operating point on the schematic)
* fingers diode1 d=drain1 g=vb1 s=vss b=vss_in w=4u l=0.13u count=4
xdiode1_1 drain1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_2 drain1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_3 drain1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_4 drain1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* end fingers
* fingers diode2 d=drain2 g=vb2 s=vss b=vss_in w=2u l=0.13u count=4
xdiode2_1 drain2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_2 drain2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_3 drain2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_4 drain2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* end fingers

* clamps
xclamp_reference reference off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_vb1 vb1 off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_vb2 vb2 off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_mirror mirror on vdd vdd sg13_lv_pmos w=1u l=0.13u

* decoupling
* with the loops' gain these also set their dominant poles
xdecouple1 vb1 vss cap_cmim w=36u l=36u
xdecouple2 vb2 vss cap_cmim w=36u l=36u
.ends lna_bias
