.subckt lna_stage2 d1 lg2a lg2b d2 out gate vb2 pd vss_in vss
* instance lines between the fingers markers are typed out by ip/fingers.py

* interstage match with ld1 and lg2
* c1 fixes part of the d1 capacitance, which m1's drain junction alone would move with bias and process
xc1 d1 vss_in cap_cmim w=12u l=12u
xcc d1 lg2a cap_cmim w=59.385u l=59.385u

* interstage damping
* 300 ohm across ld1 lowers the q of the d1 tank, which keeps the real part at m1's gate
* positive below the band
xdamp1 d1 damp1 vss_in rppd w=4u l=4.35u
xdamp1_cap damp1 vss_in cap_cmim w=36.51u l=36.51u

* gate bias feed
* low value, because cc holds the gate to d1 and sets the wake-up time with it
xrb2 vb2 lg2b vss_in rppd w=0.5u l=3.845u

* gate stabilizing resistor
* m2's cgd feeds d2 back into the series-resonant gate, and about 29 ohm damps that loop
* with vss grounded ideally the extracted core needs it, because nothing then degenerates m2
* rppd, because rsil drifts 3100 ppm/K and would be lowest at fast_cold where k is
xrg2 lg2b gate vss_in rppd w=20u l=2u

* drain damping
* 1 kohm across ld2 lowers the q of the output tank for the same reason
xdamp2 d2 damp2 vss_in rppd w=4u l=15u
xdamp2_cap damp2 vss cap_cmim w=36.51u l=36.51u

* output series capacitor with ld2
* about 0.6 pF, which lifts the package gain at 5.85 GHz
xc2 d2 out cap_cmim w=16.28u l=24.57u

* power-down clamp
xclamp gate pd vss vss_in sg13_lv_nmos w=1u l=0.13u

* m2
* gm/id of 6.5 S/A and 139 uA a finger at typical, 30 fingers for 4.2 mA
* the high current density raises gm/cgd, which the stability of the stage needs
* fingers m2 d=d2 g=gate s=vss b=vss_in w=2u l=0.13u count=30
xm2_1 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_2 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_3 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_4 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_5 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_6 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_7 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_8 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_9 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_10 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_11 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_12 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_13 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_14 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_15 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_16 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_17 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_18 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_19 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_20 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_21 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_22 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_23 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_24 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_25 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_26 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_27 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_28 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_29 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_30 d2 gate vss vss_in sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* end fingers
.ends lna_stage2
