lna s-parameters from 0.1 to 20 GHz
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

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
* high gain: low_gain low
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out supply 0 mixer_input
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna.s2p

* two-port noise in band
* ngspice refers NF and NFmin to the circuit temperature, so F - 1 is scaled by T / 290 K
sp lin 71 5.15e9 5.85e9 1
let kelvin = @rpd[temp] + 273.15
let nf_db = 10 * log10(1 + (10^(real(NF) / 10) - 1) * kelvin / 290)
let nfmin_db = 10 * log10(1 + (10^(real(NFmin) / 10) - 1) * kelvin / 290)
set wr_singlescale
set wr_vecnames
wrdata noise_sp.txt nf_db nfmin_db
let nf_mid = nf_db[35]
let nfmin_mid = nfmin_db[35]
echo "nf_sp_db = $&nf_mid"
echo "nfmin_db = $&nfmin_mid"
.endc
.end
