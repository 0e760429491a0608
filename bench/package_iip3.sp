lna two-tone intermodulation at 5.50 and 5.52 GHz in the QFN package
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

* 50 ns is 275 cycles of f1, 276 of f2 and one of f2 - f1
* a step of 2.5 ps, 1/73 of a cycle, puts a whole number of points in each window, and is finer
* than the 1/64 of a cycle that the linearity bench needed
.param f1 = 5.50e9
.param f2 = 5.52e9
.param tstep = 2.5p
.param tsettle = 10n
.param twindow = 50n
.param windows = 2
.param pin_first = -35
.param pin_step = 5
.param level_count = 2
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam tstep = {tstep}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}
.csparam windows = {windows}
.csparam pin_first = {pin_first}
.csparam pin_step = {pin_step}
.csparam level_count = {level_count}

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed

* downbonds to the exposed pad
xground_ls1 vss_ls1 0 ground_feed inductance=0.25n
xground_in vss_in 0 ground_feed inductance=0.25n
xground vss 0 ground_feed inductance=0.25n
xground_supply vss_supply 0 ground_feed inductance=0.25n
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

* two tones in series behind one 50 ohm source resistor
vtone1 source tone2 dc 0 sin(0 1m {f1})
vtone2 tone2 0 dc 0 sin(0 1m {f2})

* the bond wire is part of Lg1, and lg1_bond draws the coil shorter by as much
rsource source pin 50
xbond pin rf_in bond_wire inductance=1n
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna lg1_bond=1n
xmixer rf_out supply 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = tsettle + windows * twindow
echo "level pin_dbm f1_hz f2_hz settle_s window_s windows" > two_tone_levels.txt

* one transient a level, each from the operating point
let index = 0
while index < level_count
  let pin = pin_first + index * pin_step
  let vtone = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vtone1[sin] = [ 0 $&vtone $&f1 ]
  alter @vtone2[sin] = [ 0 $&vtone $&f2 ]
  save v(source) v(rf_out)
  tran $&tstep $&tstop 0 $&tstep
  linearize v(source) v(rf_out)
  wrdata two_tone_{$&index}.txt v(source) v(rf_out)
  echo "$&index $&pin $&f1 $&f2 $&tsettle $&twindow $&windows" >> two_tone_levels.txt
  echo "level $&pin dBm done"
  destroy all
  let index = index + 1
end
.endc
.end
