lna noise figure from 5.15 to 5.85 GHz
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

* source at 290 K whatever the corner, load noiseless
* ngspice 45 takes a resistor's temp as an offset from 300.15 K in .noise: temp=-10.15 is 290 K
vsource source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out supply 0 mixer_input
rload rf_out 0 50 noisy=0

* rppd noise probe
* rppd is an osdi r3_cmc device, and its thermal noise must show in .noise
* compared at 1 MHz with a plain resistor of the same value, set once the operating point is known
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 rppd w=0.5u l=20u
ireference 0 reference dc 1u ac 1
rreference reference 0 1k

.control
set num_threads=1
noise v(rf_out) vsource lin 71 5.15e9 5.85e9
setplot noise1
wrdata noise.txt inoise_spectrum

op
let probe_ohm = v(probe) / 1u
alter rreference = $&probe_ohm
noise v(probe) iprobe lin 2 1e6 2e6
setplot noise3
let probe_noise = onoise_spectrum
noise v(reference) ireference lin 2 1e6 2e6
setplot noise5
let ratio = (noise3.probe_noise / onoise_spectrum)^2
wrdata rppd_noise.txt ratio
let first = ratio[0]
echo "rppd_noise_ratio = $&first"
echo "rppd_ohm = $&op2.probe_ohm"
.endc
.end
