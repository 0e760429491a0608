3 dB T attenuator between 50 ohm ports
* r series and r shunt of a 3 dB pad in 50 ohm: 50 (k-1)/(k+1) and 2 k 50 / (k^2 - 1), k = 10^(3/20)
.param k = {10**(3/20)}
.param rseries = {50*(k-1)/(k+1)}
.param rshunt = {2*k*50/(k*k-1)}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 m {rseries}
r2 m 0 {rshunt}
r3 m p2 {rseries}

.control
set num_threads=1
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p case.s2p
destroy all
.endc
.end
