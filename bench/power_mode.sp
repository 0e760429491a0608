lna supply power in low gain and its change between the modes
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

vsupply supply 0 pwl(0 0 5n {vdd})
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 pwl(0 0 5n {vdd})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 0
rpd pd_source pd 1k

rsource rf_in 0 50
* low gain from the start, then low_gain lowered at 200 ns
vlow_gain low_gain_source 0 dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rlow_gain low_gain_source low_gain 1k
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.csparam supply_volts = {vdd}

.control
set num_threads=1
save i(vsupply) i(viref)

* both modes are taken from one run, because a run that starts in high gain still holds the
* discharge of both dc blocks through their bleeds after the supply ramp (about 20 uA at 150 ns),
* while the closed switches hold the switch nodes at ground until the edge
tran 0.1n 400n
meas tran low_supply_avg avg i(vsupply) from=150n to=200n
meas tran low_iref_avg avg i(viref) from=150n to=200n
meas tran high_supply_avg avg i(vsupply) from=350n to=400n
meas tran high_iref_avg avg i(viref) from=350n to=400n
let power_low = supply_volts * (low_iref_avg - low_supply_avg) * 1e3
let supply_low = -low_supply_avg * 1e3
let change = 100 * abs((low_iref_avg - low_supply_avg) / (high_iref_avg - high_supply_avg) - 1)
echo "power_low_gain_mw = $&power_low"
echo "supply_low_gain_ma = $&supply_low"
echo "power_mode_change_pct = $&change"
.endc
.end
