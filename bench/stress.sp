lna device stress under a tone at the top of each mode's input range
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* -30 dBm available from 50 ohm is 20 mV peak at the source
* the peaks settle within 2 ns of the tone's start, so 4 ns leaves a 2 ns span before the window to check it
* 11 cycles of 5.5 GHz are exactly 2 ns
* at -10 dBm in low gain the peaks still creep after 4 ns as the bias follows the rectified swing,
* and 40 ns raised M2's peak Vds by only 3 mV at typical for four times the run time
.param ftone = 5.5e9
.param pin_dbm = -30
.param pin_low_dbm = -10
.param tsettle = 4n
.param tsettle_low = 4n
.param twindow = 2n
.param tstop = {tsettle + twindow}
.param tstop_low = {tsettle_low + twindow}
.param tstep = {1 / (64 * ftone)}
.csparam ftone = {ftone}
.csparam vtone_low = {sqrt(8 * 50 * 1e-3 * pow(10, pin_low_dbm / 10))}
.csparam supply_volts = {vdd}
.csparam tsettle = {tsettle}
.csparam tsettle_low = {tsettle_low}
.csparam twindow = {twindow}
.csparam tstop = {tstop}
.csparam tstop_low = {tstop_low}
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
* high gain first, low gain in the second run
vlow_gain low_gain_source 0 0
rlow_gain low_gain_source low_gain 1k
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1

* the gates are probed as the core's nets gate1 and gate2
* the extracted core is flat, so xstage1.gate and xstage2.gate exist only in the schematic
* the switch nodes are inner nets of lna_step, named here as in the schematic
save v(xdut.d1) v(xdut.s1) v(xdut.xcore.gate1) v(xdut.d2) v(xdut.xcore.gate2) v(vss) v(vss_in)
save v(xdut.xcore.step) v(xdut.xcore.switch1) v(xdut.xcore.switch2)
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

* switches off: drain at the switch node, gate step, source vss_in (first) or vss (second)
let switch1 = v(xdut.xcore.switch1)
let switch2 = v(xdut.xcore.switch2)
let switch1_vds_v = vecmax(abs(switch1 - v(vss_in)) * window)
let switch1_vgd_v = vecmax(abs(v(xdut.xcore.step) - switch1) * window)
let switch1_vgs_v = vecmax(abs(v(xdut.xcore.step) - v(vss_in)) * window)
let switch2_vds_v = vecmax(abs(switch2 - v(vss)) * window)
let switch2_vgd_v = vecmax(abs(v(xdut.xcore.step) - switch2) * window)
let switch2_vgs_v = vecmax(abs(v(xdut.xcore.step) - v(vss)) * window)
echo "switch1_vds_v = $&switch1_vds_v"
echo "switch1_vgd_v = $&switch1_vgd_v"
echo "switch1_vgs_v = $&switch1_vgs_v"
echo "switch2_vds_v = $&switch2_vds_v"
echo "switch2_vgd_v = $&switch2_vgd_v"
echo "switch2_vgs_v = $&switch2_vgs_v"

* lowest switch node in the window, where an off switch starts to conduct from its drain
* points outside the window are lifted by 10 V so that they cannot be the minimum
let switch1_min = vecmin(switch1 + (1 - window) * 10)
let switch2_min = vecmin(switch2 + (1 - window) * 10)
let switch_min = min(switch1_min, switch2_min)
echo "switch1_min_v = $&switch1_min"
echo "switch2_min_v = $&switch2_min"
echo "switch_node_min_v = $&switch_min"

* low gain at the top of its input range, again from the operating point
alter @vsource[sin] = [ 0 $&vtone_low $&ftone ]
alter vlow_gain dc = $&supply_volts
tran $&tstep $&tstop_low 0 $&tstep

let window = time ge tsettle_low
let before = (time ge tsettle_low - twindow) * (time lt tsettle_low)
let switch1 = v(xdut.xcore.switch1)
let switch2 = v(xdut.xcore.switch2)

let m1_vds = abs(v(xdut.d1) - v(xdut.s1))
let m1_vgd = abs(v(xdut.xcore.gate1) - v(xdut.d1))
let m1_vgs = abs(v(xdut.xcore.gate1) - v(xdut.s1))
let m2_vds = abs(v(xdut.d2) - v(vss))
let m2_vgd = abs(v(xdut.xcore.gate2) - v(xdut.d2))
let m2_vgs = abs(v(xdut.xcore.gate2) - v(vss))
let m1_vdb = abs(v(xdut.d1) - v(vss_in))
let m2_vdb = abs(v(xdut.d2) - v(vss_in))
let switch1_vds = abs(switch1 - v(vss_in))
let switch1_vgd = abs(v(xdut.xcore.step) - switch1)
let switch1_vgs = abs(v(xdut.xcore.step) - v(vss_in))
let switch2_vds = abs(switch2 - v(vss))
let switch2_vgd = abs(v(xdut.xcore.step) - switch2)
let switch2_vgs = abs(v(xdut.xcore.step) - v(vss))

let low_m1_vds_v = vecmax(m1_vds * window)
let low_m1_vgd_v = vecmax(m1_vgd * window)
let low_m1_vgs_v = vecmax(m1_vgs * window)
let low_m2_vds_v = vecmax(m2_vds * window)
let low_m2_vgd_v = vecmax(m2_vgd * window)
let low_m2_vgs_v = vecmax(m2_vgs * window)
let low_m1_vdb_v = vecmax(m1_vdb * window)
let low_m2_vdb_v = vecmax(m2_vdb * window)
let low_switch1_vds_v = vecmax(switch1_vds * window)
let low_switch1_vgd_v = vecmax(switch1_vgd * window)
let low_switch1_vgs_v = vecmax(switch1_vgs * window)
let low_switch2_vds_v = vecmax(switch2_vds * window)
let low_switch2_vgd_v = vecmax(switch2_vgd * window)
let low_switch2_vgs_v = vecmax(switch2_vgs * window)
echo "low_m1_vds_v = $&low_m1_vds_v"
echo "low_m1_vgd_v = $&low_m1_vgd_v"
echo "low_m1_vgs_v = $&low_m1_vgs_v"
echo "low_m2_vds_v = $&low_m2_vds_v"
echo "low_m2_vgd_v = $&low_m2_vgd_v"
echo "low_m2_vgs_v = $&low_m2_vgs_v"
echo "low_m1_vdb_v = $&low_m1_vdb_v"
echo "low_m2_vdb_v = $&low_m2_vdb_v"
echo "low_switch1_vds_v = $&low_switch1_vds_v"
echo "low_switch1_vgd_v = $&low_switch1_vgd_v"
echo "low_switch1_vgs_v = $&low_switch1_vgs_v"
echo "low_switch2_vds_v = $&low_switch2_vds_v"
echo "low_switch2_vgd_v = $&low_switch2_vgd_v"
echo "low_switch2_vgs_v = $&low_switch2_vgs_v"

* worst of the four devices
let low_vds_peak = max(max(low_m1_vds_v, low_m2_vds_v), max(low_switch1_vds_v, low_switch2_vds_v))
let low_vgd_peak = max(max(low_m1_vgd_v, low_m2_vgd_v), max(low_switch1_vgd_v, low_switch2_vgd_v))
let low_vgs_peak = max(max(low_m1_vgs_v, low_m2_vgs_v), max(low_switch1_vgs_v, low_switch2_vgs_v))
echo "low_vds_peak_v = $&low_vds_peak"
echo "low_vgd_peak_v = $&low_vgd_peak"
echo "low_vgs_peak_v = $&low_vgs_peak"

* settling in low gain, as in high gain
let change = abs(vecmax(m1_vds * before) - low_m1_vds_v)
let change = max(change, abs(vecmax(m1_vgd * before) - low_m1_vgd_v))
let change = max(change, abs(vecmax(m1_vgs * before) - low_m1_vgs_v))
let change = max(change, abs(vecmax(m2_vds * before) - low_m2_vds_v))
let change = max(change, abs(vecmax(m2_vgd * before) - low_m2_vgd_v))
let change = max(change, abs(vecmax(m2_vgs * before) - low_m2_vgs_v))
let change = max(change, abs(vecmax(switch1_vds * before) - low_switch1_vds_v))
let change = max(change, abs(vecmax(switch1_vgd * before) - low_switch1_vgd_v))
let change = max(change, abs(vecmax(switch2_vds * before) - low_switch2_vds_v))
let change = max(change, abs(vecmax(switch2_vgd * before) - low_switch2_vgd_v))
let change_mv = change * 1e3
echo "low_settle_change_mv = $&change_mv"
.endc
.end
