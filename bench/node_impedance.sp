lna driving-point impedance at d1 and d2 at 5.5 GHz
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

* input terminated, output on the mixer input and the port, as the sp bench loads them
rsource rf_in 0 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out supply 0 mixer_input
rload rf_out 0 50

* one probe at a time, the other held at zero
iprobe1 0 xdut.d1 dc 0 ac 1
iprobe2 0 xdut.d2 dc 0 ac 0

.control
set num_threads=1
ac lin 3 5.45e9 5.55e9
let z1 = v(xdut.d1)
let r1 = real(z1[1])
let x1 = imag(z1[1])
echo "d1_real_ohm = $&r1"
echo "d1_imag_ohm = $&x1"
alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac lin 3 5.45e9 5.55e9
let z2 = v(xdut.d2)
let r2 = real(z2[1])
let x2 = imag(z2[1])
echo "d2_real_ohm = $&r2"
echo "d2_imag_ohm = $&x2"
.endc
.end
