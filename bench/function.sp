lna wakes from power-down and amplifies a -30 dBm tone at 5.5 GHz
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* 20 mV peak from 50 ohm is -30 dBm available
.param ftone = 5.5e9
.param vtone = 20m
.param trelease = 10n
.csparam ftone = {ftone}
.csparam vtone = {vtone}
.csparam trelease = {trelease}

vsupply supply 0 pwl(0 0 2n {vdd})
xfeed supply vdd supply_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 pwl(0 0 2n {vdd})
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
rpd pd_source pd 1k

vsource source 0 sin(0 {vtone} {ftone})
rsource source rf_in 50
xdut rf_in rf_out vdd vss_in vss vss_supply iref pd lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) i(vsupply)
* 55 cycles of 5.5 GHz are exactly 10 ns
tran 5p 120n
meas tran supply_on avg i(vsupply) from=110n to=120n
let supply_current = -supply_on * 1e3
let threshold = 0.98 * supply_on
meas tran settled when i(vsupply)=$&threshold cross=last
let wake = (settled - trelease) * 1e9
echo "wake_ns = $&wake"
echo "supply_on_ma = $&supply_current"

* tone amplitude by a dft over the window
linearize v(rf_out)
let inside = time ge 110e-9
let phase = 2 * pi * ftone * time
let in_phase = 2 * mean(v(rf_out) * cos(phase) * inside) / mean(inside)
let quadrature = 2 * mean(v(rf_out) * sin(phase) * inside) / mean(inside)
let amplitude = sqrt(in_phase^2 + quadrature^2)
let gain = 20 * log10(2 * amplitude / vtone)
echo "gain_db = $&gain"
.endc
.end
