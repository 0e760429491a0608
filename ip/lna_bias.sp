.subckt lna_bias iref pd vb1 vb2 vdd vss vss_in
* instance lines between the fingers markers are typed out by ip/fingers.py

* power-down buffer
* minimum length, because the lv nmos leaks more off current when drawn longer
xinverter_n on pd vss vss_in sg13_lv_nmos w=1u l=0.13u
xinverter_p on pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuffer_n off on vss vss_in sg13_lv_nmos w=1u l=0.13u
xbuffer_p off on vdd vdd sg13_lv_pmos w=2u l=0.13u

* series switch
* both halves sit near threshold at mid-rail at slow_cold, and 16 um keeps the drop near 40 mV there
* the pmos well is tied to iref to avoid its body effect
xswitch_n iref on reference vss_in sg13_lv_nmos w=16u l=0.13u
xswitch_p iref off reference iref sg13_lv_pmos w=16u l=0.13u

* reference diode
* 2 um for output resistance, and wide enough to keep iref under 0.5 V at slow_cold
* fingers reference d=reference g=reference s=vss b=vss_in w=8u l=2u count=5 rfmode=0
xreference_1 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_2 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_3 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_4 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
xreference_5 reference reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers

* sink, one fifth of iref
* fingers sink d=mirror g=reference s=vss b=vss_in w=8u l=2u count=1 rfmode=0
xsink_1 mirror reference vss vss_in sg13_lv_nmos w=8u l=2u ng=1 rfmode=0
* end fingers

* pmos diode
* 0.5 um keeps the mirror gate small enough to settle within a few ns at 20 uA
* fingers pdiode d=mirror g=mirror s=vdd b=vdd w=2u l=0.5u count=2 rfmode=0 model=sg13_lv_pmos
xpdiode_1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
xpdiode_2 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 rfmode=0
* end fingers

* sources into the stage diodes
* about 10 uA a finger, counts set for the stage currents at typical
* fingers source1 d=vb1 g=mirror s=vdd b=vdd w=1.835u l=0.5u count=38 rfmode=0 model=sg13_lv_pmos
xsource1_1 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_2 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_3 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_4 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_5 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_6 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_7 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_8 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_9 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_10 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_11 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_12 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_13 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_14 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_15 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_16 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_17 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_18 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_19 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_20 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_21 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_22 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_23 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_24 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_25 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_26 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_27 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_28 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_29 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_30 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_31 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_32 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_33 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_34 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_35 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_36 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_37 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
xsource1_38 vb1 mirror vdd vdd sg13_lv_pmos w=1.835u l=0.5u ng=1 rfmode=0
* end fingers
* fingers source2 d=vb2 g=mirror s=vdd b=vdd w=1.83u l=0.5u count=50 rfmode=0 model=sg13_lv_pmos
xsource2_1 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_2 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_3 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_4 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_5 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_6 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_7 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_8 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_9 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_10 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_11 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_12 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_13 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_14 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_15 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_16 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_17 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_18 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_19 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_20 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_21 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_22 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_23 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_24 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_25 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_26 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_27 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_28 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_29 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_30 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_31 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_32 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_33 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_34 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_35 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_36 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_37 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_38 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_39 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_40 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_41 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_42 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_43 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_44 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_45 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_46 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_47 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_48 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_49 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
xsource2_50 vb2 mirror vdd vdd sg13_lv_pmos w=1.83u l=0.5u ng=1 rfmode=0
* end fingers

* stage diodes
* at typical one finger at vds = vdd carries 1.31 (m1) and 1.14 (m2) times its current at vds = vgs,
* so the diodes take 330 uA and 490 uA for 15 and 7.5 times fewer fingers than the stages
* fingers diode1 d=vb1 g=vb1 s=vss b=vss_in w=4u l=0.13u count=4
xdiode1_1 vb1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_2 vb1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_3 vb1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xdiode1_4 vb1 vb1 vss vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* end fingers
* fingers diode2 d=vb2 g=vb2 s=vss b=vss_in w=2u l=0.13u count=4
xdiode2_1 vb2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_2 vb2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_3 vb2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xdiode2_4 vb2 vb2 vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* end fingers

* clamps
xclamp_reference reference off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_vb1 vb1 off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_vb2 vb2 off vss vss_in sg13_lv_nmos w=1u l=0.13u
xclamp_mirror mirror on vdd vdd sg13_lv_pmos w=1u l=0.13u

* decoupling
xdecouple1 vb1 vss cap_cmim w=36u l=36u
xdecouple2 vb2 vss cap_cmim w=36u l=36u
.ends lna_bias
