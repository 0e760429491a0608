lna transducer gain against available input power at 5.5 GHz
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp

* 22 cycles of 5.5 GHz are exactly 4 ns
* the step is held to 1/64 of a cycle, because gear damps the tanks and 1/32 read 0.14 dB low
* halving it from there moves the gain by under 0.04 dB at -40 and at -6 dBm
.param ftone = 5.5e9
.param cycle_steps = 64
.param tsettle = 4n
.param twindow = 4n
.param pin_first = -40
.param pin_step = 1
.param level_count = 35
.csparam ftone = {ftone}
.csparam cycle_steps = {cycle_steps}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}
.csparam pin_first = {pin_first}
.csparam pin_step = {pin_step}
.csparam level_count = {level_count}

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

vsource source 0 dc 0 sin(0 1m {ftone})
rsource source rf_in 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
rload rf_out 0 50

.control
set num_threads=1
let tstep = 1 / (cycle_steps * ftone)
let tstop = tsettle + twindow
let pin_dbm = vector(level_count)
let gain_db = vector(level_count)
echo "pin_dbm gain_db" > compression.txt

* one transient a level, each from the operating point
* the tone starts one step late, because from t = 0 the -31 dBm level stopped on its first step
let index = 0
while index < level_count
  let pin = pin_first + index * pin_step
  let vtone = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vsource[sin] = [ 0 $&vtone $&ftone $&tstep ]
  save v(source) v(rf_out) v(vss) v(xdut.s1) v(xdut.d1) v(xdut.d2) v(xdut.xcore.gate1) v(xdut.xcore.gate2)
  tran $&tstep $&tstop 0 $&tstep

  * fundamental by a dft over the window
  * the source goes through the same dft, so the loss of linear interpolation cancels in the ratio
  linearize
  let first = floor(tsettle / tstep + 0.5)
  let last = length(time) - 2
  let phase = 2 * pi * ftone * time[first,last]
  let output = v(rf_out)[first,last]
  let output_i = mean(output * cos(phase))
  let output_q = mean(output * sin(phase))
  let tone = v(source)[first,last]
  let tone_i = mean(tone * cos(phase))
  let tone_q = mean(tone * sin(phase))
  let gain = 10 * log10(4 * (output_i^2 + output_q^2) / (tone_i^2 + tone_q^2))
  let pin_dbm[index] = pin
  let gain_db[index] = gain
  echo "$&pin $&gain" >> compression.txt

  * device swing over the window
  let vgs1 = v(xdut.xcore.gate1)[first,last] - v(xdut.s1)[first,last]
  let vds1 = v(xdut.d1)[first,last] - v(xdut.s1)[first,last]
  let vgs2 = v(xdut.xcore.gate2)[first,last] - v(vss)[first,last]
  let vds2 = v(xdut.d2)[first,last] - v(vss)[first,last]
  let vgs1_low = vecmin(vgs1)
  let vgs1_high = vecmax(vgs1)
  let vds1_low = vecmin(vds1)
  let vds1_high = vecmax(vds1)
  let vgs2_low = vecmin(vgs2)
  let vgs2_high = vecmax(vgs2)
  let vds2_low = vecmin(vds2)
  let vds2_high = vecmax(vds2)
  echo "level $&pin dBm gain $&gain dB vgs1 $&vgs1_low $&vgs1_high vds1 $&vds1_low $&vds1_high vgs2 $&vgs2_low $&vgs2_high vds2 $&vds2_low $&vds2_high"

  destroy all
  let index = index + 1
end

* 1 db compression against the lowest level, interpolated linearly in db
let gain_small_db = gain_db[0]
let knee = gain_small_db - 1
let found = 0
let index = 1
while index < level_count
  if found = 0
    if gain_db[index] < knee
      let below = index - 1
      let fraction = (gain_db[below] - knee) / (gain_db[below] - gain_db[index])
      let p1db_in_dbm = pin_dbm[below] + fraction * pin_step
      let p1db_out_dbm = p1db_in_dbm + knee
      let found = 1
    end
  end
  let index = index + 1
end

echo "gain_small_db = $&gain_small_db"
if found = 1
  echo "p1db_in_dbm = $&p1db_in_dbm"
  echo "p1db_out_dbm = $&p1db_out_dbm"
else
  echo "gain is still within 1 dB at the last level"
end
.endc
.end
