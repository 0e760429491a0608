coil alone between two 50 ohm ports, at the highest dc resistance
.include ../../ip/coil.sp
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 0 portnum 2 z0 50
xcoil a b 0 coil l=1.5n rdc=1.5

.control
set num_threads=1
sp lin 3000 10e6 30e9
let Rbase = 50
wrs2p case.s2p
.endc
.end
