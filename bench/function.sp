lna wakes from power-down, amplifies a -30 dBm tone at 5.5 GHz and steps its gain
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

* gain step: a second run starts settled in low gain, whose gain is taken from 2 to 6 ns, then
* low_gain falls at 6 ns and rises again after thold, and each edge is judged against the settled
* gain of the new mode (gain_db for high gain)
.param tfall = 6n
.param thold = 10n
.param trise = {tfall + thold}
.param tstop_step = {trise + thold}
.csparam supply_volts = {vdd}
.csparam tfall = {tfall}
.csparam trise = {trise}
.csparam tstop_step = {tstop_step}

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
* low_gain stays low in the wake-up run
vlow_gain low_gain_source 0 dc 0 pwl(0 0 1 0)
rlow_gain low_gain_source low_gain 1k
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
set gain_high = $&gain

* mode changes, from the operating point in low gain with pd low and the tone running from the start
alter @vsupply[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
alter @vbench[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vsource[sin] = [ 0 $&vtone $&ftone 0 ]
let fall_end = tfall + 100p
let rise_end = trise + 100p
alter @vlow_gain[pwl] = [ 0 $&supply_volts $&tfall $&supply_volts $&fall_end 0 $&trise 0 $&rise_end $&supply_volts ]
save v(rf_out)
tran $&tstep $&tstop_step 0 0.5n

* settled low gain, before the first edge
linearize v(rf_out)
let phase = 2 * pi * ftone * time
let product_i = v(rf_out) * cos(phase)
let product_q = v(rf_out) * sin(phase)
let inside = (time ge tfall - 4n) * (time lt tfall)
let in_phase = 2 * mean(product_i * inside) / mean(inside)
let quadrature = 2 * mean(product_q * inside) / mean(inside)
let gain_low = 20 * log10(2 * sqrt(in_phase^2 + quadrature^2) / vtone)
echo "gain_low_db = $&gain_low"

* envelope over a sliding whole cycle, as differences of running sums
* avg() is a running mean, so times the sample count it is a running sum
let cycle = floor(1 / (ftone * tstep) + 0.5)
let first = floor((tfall - 1n) / tstep + 0.5)
let last = length(time) - 1
let count = vector(length(time)) + 1
let sum_i = avg(product_i) * count
let sum_q = avg(product_q) * count
let moving_i = 2 * (sum_i[first,last] - sum_i[first-cycle,last-cycle]) / cycle
let moving_q = 2 * (sum_q[first,last] - sum_q[first-cycle,last-cycle]) / cycle
let envelope = 20 * log10(2 * sqrt(moving_i^2 + moving_q^2) / vtone)
let ends = time[first,last]

* settling, the end of the last cycle after each edge outside 1 dB of the new mode's settled gain
let outside_high = (abs(envelope - $gain_high) gt 1) * (ends ge tfall) * (ends lt trise)
let outside_low = (abs(envelope - gain_low) gt 1) * (ends ge trise)
let settle_high = max((vecmax(ends * outside_high) - tfall) * 1e9, 0)
let settle_low = max((vecmax(ends * outside_low) - trise) * 1e9, 0)
let settle = max(settle_low, settle_high)
echo "settle_high_ns = $&settle_high"
echo "settle_low_ns = $&settle_low"

* a gain still outside 1 dB in the last cycle of a hold has not settled within the run, so the
* figure is printed as nan and its row fails, rather than as the length of the hold
let unsettled = vecmax(outside_high * (ends ge trise - 1 / ftone)) + vecmax(outside_low * (ends ge tstop_step - 1 / ftone))
if unsettled > 0
  echo "step_settle_ns = nan"
else
  echo "step_settle_ns = $&settle"
end

* the envelope in a plot of its own, whose scale is the end of each cycle, for the datasheet's
* settling plot (doc/plots.py)
set envelope_plot = $curplot
setplot new
let ends = {$envelope_plot}.ends
let envelope = {$envelope_plot}.envelope
setscale ends
set wr_vecnames
set wr_singlescale
wrdata step_envelope.txt envelope
.endc
.end
