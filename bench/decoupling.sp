lna supply impedance at the chip with the supply feed
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

vsupply supply 0 {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k

rsource rf_in 0 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out supply 0 mixer_input
rload rf_out 0 50

iprobe 0 vdd dc 0 ac 1

.control
set num_threads=1
save vdd
ac dec 400 0.1e9 10e9
let impedance = mag(v(vdd))

* the feed resonance lies near 1 GHz, and above 5 GHz the decoupling's own resistance
* rises past its peak, so the peak is sought below 3 GHz
meas ac supply_peak_ohm max impedance from=0.1e9 to=3e9
meas ac band_ohm find impedance at=5.5e9
let half_power = supply_peak_ohm / sqrt(2)
meas ac lower when impedance=$&half_power rise=1
meas ac upper when impedance=$&half_power fall=1
* meas keeps about seven digits, so the peak is matched to a part in 1e6
let peak = (impedance ge supply_peak_ohm * (1 - 1e-6)) * (frequency le 3e9)
let centre = mean(real(frequency) * peak) / mean(peak)
let q = centre / (upper - lower)
let ghz = centre / 1e9
echo "supply_peak_ghz = $&ghz"
echo "supply_q = $&q"
.endc
.end
