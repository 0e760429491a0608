lna gain step in the QFN package, s-parameters in both modes
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* low_gain_level 1 raises low_gain to vdd
.param low_gain_level = 0

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

* downbonds to the exposed pad
xground_ls1 vss_ls1 0 ground_feed inductance=0.25n
xground_in vss_in 0 ground_feed inductance=0.25n
xground vss 0 ground_feed inductance=0.25n
xground_supply vss_supply 0 ground_feed inductance=0.25n

vlow_gain low_gain_source 0 {low_gain_level * vdd}
rlow_gain low_gain_source low_gain 1k

* the bond wire is part of Lg1, and lg1_bond draws the coil shorter by as much
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
xbond pin rf_in bond_wire inductance=1n
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna lg1_bond=1n
xmixer rf_out supply 0 mixer_input
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* high gain
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_high.s2p

* low gain
alterparam low_gain_level = 1
reset
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_low.s2p
.endc
.end
