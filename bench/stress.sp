lna device stress under a tone at the top of the high-gain input range
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* -30 dBm available from 50 ohm is 20 mV peak at the source
* the peaks settle within 2 ns of the tone's start, so 4 ns leaves a 2 ns span before the window to check it
* 11 cycles of 5.5 GHz are exactly 2 ns
.param ftone = 5.5e9
.param pin_dbm = -30
.param tsettle = 4n
.param twindow = 2n
.param tstop = {tsettle + twindow}
.param tstep = {1 / (64 * ftone)}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 {vdd}
xreference iref bench 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

vsource source 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))} {ftone})
rsource source rf_in 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1

* the gates are probed as the core's nets gate1 and gate2
* the extracted core is flat, so xstage1.gate and xstage2.gate exist only in the schematic
save v(xdut.d1) v(xdut.s1) v(xdut.xcore.gate1) v(xdut.d2) v(xdut.xcore.gate2) v(vss) v(vss_in)
tran $&tstep $&tstop 0 $&tstep

let window = time ge tsettle
let before = (time ge tsettle - twindow) * (time lt tsettle)

* m1: drain d1, gate gate1, source s1, body vss_in
let m1_vds = abs(v(xdut.d1) - v(xdut.s1))
let m1_vgd = abs(v(xdut.xcore.gate1) - v(xdut.d1))
let m1_vgs = abs(v(xdut.xcore.gate1) - v(xdut.s1))
let m1_vdb = abs(v(xdut.d1) - v(vss_in))

* m2: drain d2, gate gate2, source vss, body vss_in
let m2_vds = abs(v(xdut.d2) - v(vss))
let m2_vgd = abs(v(xdut.xcore.gate2) - v(xdut.d2))
let m2_vgs = abs(v(xdut.xcore.gate2) - v(vss))
let m2_vdb = abs(v(xdut.d2) - v(vss_in))

* peaks in the window
let m1_vds_v = vecmax(m1_vds * window)
let m1_vgd_v = vecmax(m1_vgd * window)
let m1_vgs_v = vecmax(m1_vgs * window)
let m1_vdb_v = vecmax(m1_vdb * window)
let m2_vds_v = vecmax(m2_vds * window)
let m2_vgd_v = vecmax(m2_vgd * window)
let m2_vgs_v = vecmax(m2_vgs * window)
let m2_vdb_v = vecmax(m2_vdb * window)
echo "m1_vds_v = $&m1_vds_v"
echo "m1_vgd_v = $&m1_vgd_v"
echo "m1_vgs_v = $&m1_vgs_v"
echo "m1_vdb_v = $&m1_vdb_v"
echo "m2_vds_v = $&m2_vds_v"
echo "m2_vgd_v = $&m2_vgd_v"
echo "m2_vgs_v = $&m2_vgs_v"
echo "m2_vdb_v = $&m2_vdb_v"

* worst of both devices
let vds_peak = max(m1_vds_v, m2_vds_v)
let vgd_peak = max(m1_vgd_v, m2_vgd_v)
let vgs_peak = max(m1_vgs_v, m2_vgs_v)
let vdb_peak = max(m1_vdb_v, m2_vdb_v)
echo "vds_peak_v = $&vds_peak"
echo "vgd_peak_v = $&vgd_peak"
echo "vgs_peak_v = $&vgs_peak"
echo "vdb_peak_v = $&vdb_peak"

* settling, the largest change of a peak from the span before the window
let change = abs(vecmax(m1_vds * before) - m1_vds_v)
let change = max(change, abs(vecmax(m1_vgd * before) - m1_vgd_v))
let change = max(change, abs(vecmax(m1_vgs * before) - m1_vgs_v))
let change = max(change, abs(vecmax(m1_vdb * before) - m1_vdb_v))
let change = max(change, abs(vecmax(m2_vds * before) - m2_vds_v))
let change = max(change, abs(vecmax(m2_vgd * before) - m2_vgd_v))
let change = max(change, abs(vecmax(m2_vgs * before) - m2_vgs_v))
let change = max(change, abs(vecmax(m2_vdb * before) - m2_vdb_v))
let change_mv = change * 1e3
echo "settle_change_mv = $&change_mv"
.endc
.end
