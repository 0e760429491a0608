lna gain step, s-parameters in both modes and noise figure in low gain
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* low_gain_level 1 raises low_gain to vdd
* noise_run 1 swaps the ports for a source at 290 K and a noiseless load, because a port's own
* 50 ohm makes noise at the corner's temperature
.param low_gain_level = 0
.param noise_run = 0
.param port_link = {noise_run ? 1e12 : 1e-3}
.param noise_link = {noise_run ? 50 : 1e12}

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k
vlow_gain low_gain_source 0 {low_gain_level * vdd}
rlow_gain low_gain_source low_gain 1k

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
rport1 port1 rf_in {port_link}
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out supply 0 mixer_input
rport2 rf_out port2 {port_link}
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

* ngspice 45 takes a resistor's temp as an offset from 300.15 K in .noise: temp=-10.15 is 290 K
vsource source 0 dc 0 ac 1
rsource source rf_in {noise_link} temp=-10.15
rload rf_out 0 {noise_link} noisy=0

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

* low-gain noise figure
alterparam noise_run = 1
reset
noise v(rf_out) vsource lin 71 5.15e9 5.85e9
setplot previous
wrdata noise_low.txt inoise_spectrum
.endc
.end
