lna bias block driving the stage devices through power-down and wake-up
.include ../ip/lna_bias.sp
.include supply.sp
.include iref_source.sp
* instance lines between the fingers markers are typed out by ip/fingers.py

.param trelease = 100n
.csparam trelease = {trelease}

vsupply supply 0 pwl(0 0 5n {vdd})
xfeed supply vdd supply_feed
xground_in vss_in 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 pwl(0 0 5n {vdd})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
rpd pd_source pd 1k
* high gain: low_gain low, and the step drive left open
vlow_gain low_gain 0 0
xdut iref pd low_gain step vb1 vb2 vdd vss_supply vss_in lna_bias

* stage 1 load
xbias1 vb1 gate1 0 rppd w=0.5u l=7.2u
cgate1 gate1 0 3.6p
vstage1 drain1 0 {vdd}
* fingers m1 d=drain1 g=gate1 s=0 b=0 w=4u l=0.13u count=60
xm1_1 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_2 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_3 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_4 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_5 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_6 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_7 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_8 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_9 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_10 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_11 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_12 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_13 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_14 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_15 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_16 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_17 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_18 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_19 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_20 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_21 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_22 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_23 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_24 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_25 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_26 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_27 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_28 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_29 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_30 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_31 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_32 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_33 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_34 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_35 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_36 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_37 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_38 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_39 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_40 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_41 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_42 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_43 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_44 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_45 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_46 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_47 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_48 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_49 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_50 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_51 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_52 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_53 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_54 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_55 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_56 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_57 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_58 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_59 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xm1_60 drain1 gate1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* end fingers

* stage 2 load
xbias2 vb2 gate2 0 rppd w=1u l=7.6u
cgate2 gate2 0 5.5p
vstage2 drain2 0 {vdd}
* fingers m2 d=drain2 g=gate2 s=0 b=0 w=2u l=0.13u count=30
xm2_1 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_2 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_3 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_4 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_5 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_6 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_7 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_8 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_9 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_10 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_11 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_12 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_13 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_14 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_15 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_16 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_17 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_18 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_19 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_20 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_21 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_22 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_23 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_24 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_25 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_26 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_27 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_28 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_29 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm2_30 drain2 gate2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* end fingers

.control
set num_threads=1
save i(vsupply) i(viref) i(vstage1) i(vstage2) v(vb1) v(vb2) v(iref) v(gate1) v(gate2)
tran 50p 300n

let block = -i(vsupply) + i(viref)
let stage1 = -i(vstage1)
let stage2 = -i(vstage2)
let stages = stage1 + stage2

meas tran stage1_on avg stage1 from=280n to=300n
meas tran stage2_on avg stage2 from=280n to=300n
meas tran block_on avg block from=280n to=300n
meas tran block_off avg block from=60n to=100n
meas tran stages_off avg stages from=60n to=100n
meas tran vb1_on avg v(vb1) from=280n to=300n
meas tran vb2_on avg v(vb2) from=280n to=300n
meas tran iref_on avg v(iref) from=280n to=300n

* last time either stage current leaves its 1% band
let error1 = abs(stage1 / stage1_on - 1)
let error2 = abs(stage2 / stage2_on - 1)
meas tran settled1 when error1=0.01 cross=last from=$&trelease
meas tran settled2 when error2=0.01 cross=last from=$&trelease
let wake = (max(settled1, settled2) - trelease) * 1e9

let stage1_ma = stage1_on * 1e3
let stage2_ma = stage2_on * 1e3
let bias_ua = block_on * 1e6
let pd_bias_na = block_off * 1e9
let pd_stage_na = stages_off * 1e9
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "bias_ua = $&bias_ua"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_stage_na = $&pd_stage_na"
echo "wake_ns = $&wake"
echo "vb1 = $&vb1_on"
echo "vb2 = $&vb2_on"
echo "iref_v = $&iref_on"
.endc
.end
