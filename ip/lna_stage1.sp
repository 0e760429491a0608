.subckt lna_stage1 lg1 s1 d1 gate vb1 pd vss_in
* instance lines between the fingers markers are typed out by ip/fingers.py

* input dc block
xcin lg1 gate cap_cmim w=47.195u l=47.195u

* gate bias feed
* 3.8 kohm sets the wake-up with cin, and costs about 0.05 dB of noise against 7.5 kohm
xrb1 vb1 gate vss_in rppd w=0.5u l=7.2u

* source damping
* 145 ohm and 1.8 pF load s1 above the band, where ls1 turns capacitive and
* the resistance reflected to the gate would go negative
xdamp s1 damp vss_in rppd w=4u l=1.96u
xdamp_cap damp vss_in cap_cmim w=34.89u l=34.89u

* power-down clamp
xclamp gate pd vss_in vss_in sg13_lv_nmos w=1u l=0.13u

* m1
* about 100 uA a finger at typical, 60 fingers for 6.0 mA
* a gm/id below the noise optimum keeps cgd, and the miller feedback through it, small
* one ng = 1 instance a finger puts 1.2 ohm of gate resistance in series with the gate
* fingers m1 d=d1 g=gate s=s1 b=vss_in w=4u l=0.13u count=60
xm1_1 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_2 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_3 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_4 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_5 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_6 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_7 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_8 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_9 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_10 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_11 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_12 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_13 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_14 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_15 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_16 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_17 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_18 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_19 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_20 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_21 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_22 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_23 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_24 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_25 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_26 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_27 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_28 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_29 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_30 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_31 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_32 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_33 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_34 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_35 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_36 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_37 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_38 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_39 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_40 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_41 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_42 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_43 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_44 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_45 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_46 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_47 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_48 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_49 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_50 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_51 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_52 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_53 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_54 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_55 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_56 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_57 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_58 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_59 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_60 d1 gate s1 vss_in sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* end fingers
.ends lna_stage1
