lna current in power-down with the reference running
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* the second run raises low_gain, which must leave both switches off
* the third holds vdd at the bottom of its range with the reference's supply at the top
.param supply_volts = {vdd}
.param reference_volts = {vdd}
.csparam corner_volts = {vdd}

vsupply supply 0 pwl(0 0 5n {supply_volts})
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 pwl(0 0 5n {reference_volts})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 pwl(0 0 5n {supply_volts})
rpd pd_source pd 1k

rsource rf_in 0 50
* low_gain low in the first and third runs
vlow_gain low_gain_source 0 0
rlow_gain low_gain_source low_gain 1k
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
save i(vsupply) i(viref)
tran 0.1n 400n
meas tran supply_avg avg i(vsupply) from=300n to=400n
meas tran iref_avg avg i(viref) from=300n to=400n
let pd_current = (iref_avg - supply_avg) * 1e6
let pd_supply = -supply_avg * 1e6
let pd_iref = iref_avg * 1e6
echo "pd_current_ua = $&pd_current"
echo "pd_supply_ua = $&pd_supply"
echo "pd_iref_ua = $&pd_iref"

alter vlow_gain dc = $&corner_volts
tran 0.1n 400n
meas tran low_supply_avg avg i(vsupply) from=300n to=400n
meas tran low_iref_avg avg i(viref) from=300n to=400n
let pd_current_low = (low_iref_avg - low_supply_avg) * 1e6
echo "pd_current_low_gain_ua = $&pd_current_low"

alter vlow_gain dc = 0
alterparam supply_volts = 1.08
alterparam reference_volts = 1.32
reset
tran 0.1n 400n
meas tran split_supply_avg avg i(vsupply) from=300n to=400n
meas tran split_iref_avg avg i(viref) from=300n to=400n
let pd_current_split = (split_iref_avg - split_supply_avg) * 1e6
let pd_iref_split = split_iref_avg * 1e6
echo "pd_current_split_ua = $&pd_current_split"
echo "pd_iref_split_ua = $&pd_iref_split"
.endc
.end
