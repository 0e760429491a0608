3 dB T attenuator between 50 ohm ports, F = 10^(3/10) at 290 K
* network at 290 K, load noiseless, so inoise^2 / (4 k 290 50) is F
* ngspice 45 takes a resistor's temp as an offset from 300.15 K in .noise: temp=-10.15 is 290 K
.temp 16.85
.param k = {10**(3/20)}
.param rseries = {50*(k-1)/(k+1)}
.param rshunt = {2*k*50/(k*k-1)}
vsrc src 0 dc 0 ac 1
rsource src in 50 temp=-10.15
r1 in m {rseries}
r2 m 0 {rshunt}
r3 m out {rseries}
rload out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vsrc lin 71 5.15e9 5.85e9
setplot noise1
wrdata case.txt inoise_spectrum
.endc
.end
