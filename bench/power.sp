lna supply power with the amplifier on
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
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.csparam supply_volts = {vdd}

.control
set num_threads=1
save i(vsupply) i(viref)
tran 0.1n 200n
meas tran supply_avg avg i(vsupply) from=150n to=200n
meas tran iref_avg avg i(viref) from=150n to=200n
let power = supply_volts * (iref_avg - supply_avg) * 1e3
let supply_current = -supply_avg * 1e3
let iref_current = iref_avg * 1e6
echo "power_mw = $&power"
echo "supply_ma = $&supply_current"
echo "iref_ua = $&iref_current"
.endc
.end
