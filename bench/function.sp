lna wakes from power-down and amplifies a -30 dBm tone at 5.5 GHz
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* 20 mV peak from 50 ohm is -30 dBm available
* the tone starts 2 ns before the window so that the output tanks have rung in
* 22 cycles of 5.5 GHz are exactly 4 ns
.param ftone = 5.5e9
.param vtone = 20m
.param trelease = 5n
.param twindow = 180n
.param ttone = {twindow - 2n}
.param tstop = {twindow + 4n}
.param tstep = {1 / (16 * ftone)}
.csparam ftone = {ftone}
.csparam vtone = {vtone}
.csparam trelease = {trelease}
.csparam twindow = {twindow}
.csparam ttone = {ttone}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

* dc values give the settled operating point with pd low
vsupply supply 0 dc {vdd} pwl(0 0 2n {vdd})
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 dc {vdd} pwl(0 0 2n {vdd})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
rpd pd_source pd 1k

vsource source 0 dc 0 sin(0 {vtone} {ftone} {ttone})
rsource source rf_in 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
op
let settled = -i(vsupply)
let settled_ma = settled * 1e3
echo "settled_ma = $&settled_ma"

save v(rf_out) i(vsupply)
* a long largest step while only the bias moves, the tone then sets the step by truncation error
tran $&tstep $&tstop 0 0.5n

* wake-up against the settled current, before the tone starts
let error = abs(-i(vsupply) / op1.settled - 1)
meas tran settled_at when error=0.01 cross=last from=$&trelease to=$&ttone
let wake = (settled_at - trelease) * 1e9
let spare = (ttone - settled_at) * 1e9
echo "wake_ns = $&wake"
echo "settle_spare_ns = $&spare"

* tone amplitude by a dft over the window
linearize v(rf_out)
let inside = time ge twindow
let phase = 2 * pi * ftone * time
let in_phase = 2 * mean(v(rf_out) * cos(phase) * inside) / mean(inside)
let quadrature = 2 * mean(v(rf_out) * sin(phase) * inside) / mean(inside)
let amplitude = sqrt(in_phase^2 + quadrature^2)
let gain = 20 * log10(2 * amplitude / vtone)
echo "gain_db = $&gain"
.endc
.end
