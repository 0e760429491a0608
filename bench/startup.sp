lna start-up from a supply ramp, with pd low throughout and with pd released
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* the first run holds pd low through the ramp, the second holds it high until release
.param held = 0
.param release = 150n

vsupply supply 0 pwl(0 0 5n {vdd})
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 pwl(0 0 5n {vdd})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 pwl(0 0 5n {held*vdd} {release} {held*vdd} {release+1n} 0)
rpd pd_source pd 1k

rsource rf_in 0 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
save i(vsupply) i(viref)

* pd low through the ramp
tran 0.1n 450n
let current = i(viref) - i(vsupply)
meas tran ramp_final avg current from=400n to=450n
let ramp_error = abs(current / ramp_final - 1)
meas tran ramp_settled when ramp_error=0.01 cross=last
let ramp_ma = ramp_final * 1e3
let ramp_ns = (ramp_settled - 5n) * 1e9
echo "startup_ramp_ma = $&ramp_ma"
echo "startup_ramp_ns = $&ramp_ns"
* a variable, because the next run's vectors live in a plot of their own
set ramp_value = "$&ramp_final"

* pd high through the ramp, then released
alterparam held = 1
reset
tran 0.1n 600n
let current = i(viref) - i(vsupply)
meas tran release_final avg current from=550n to=600n
let release_error = abs(current / release_final - 1)
meas tran release_settled when release_error=0.01 cross=last from=150n
let release_ma = release_final * 1e3
let release_ns = (release_settled - 150n) * 1e9
let match_pct = 100 * abs($ramp_value / release_final - 1)
echo "startup_release_ma = $&release_ma"
echo "startup_release_ns = $&release_ns"
echo "startup_match_pct = $&match_pct"
.endc
.end
