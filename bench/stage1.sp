lna stage-1 input resistance from 0.1 to 20 GHz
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

* the lna without its input pad and lg1, probed at the core's lg1 port
* cin alone, with 55 mohm of series resistance, stands between lg1 and the gate of m1
xls1 s1 vss_ls1 vss_ls1 coil l={ls1_inductance}
xld1 vdd1 d1 vss_in coil l={ld1_inductance}
xlg2 lg2a lg2b vss coil l={lg2_inductance}
xld2 vdd d2 vss coil l={ld2_inductance}
* high gain: low_gain low
vlow_gain low_gain 0 0
xcore lg1 s1 d1 lg2a lg2b d2 rf_out vdd vdd1 vss_in vss vss_supply iref pd low_gain lna_core
xpad_out rf_out vdd vss rf_pad
xmixer rf_out supply 0 mixer_input
rload rf_out 0 50

iprobe 0 lg1 dc 0 ac 1
rdc lg1 0 1g

.control
set num_threads=1
save lg1
ac dec 200 0.1e9 20e9
let resistance = real(v(lg1))
meas ac input_resistance_min_ohm min resistance
let lowest = resistance le input_resistance_min_ohm + abs(input_resistance_min_ohm) * 1e-6 + 1e-9
let ghz = mean(real(frequency) * lowest) / mean(lowest) / 1e9
echo "input_resistance_min_ghz = $&ghz"
.endc
.end
