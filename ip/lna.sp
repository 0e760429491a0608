.include lna_core.sp
.include coil.sp
.include rf_pad.sp

* coil values, shared with the stage-1 bench
* ld1 and ld2 are shorter than before the gain step by the switches' off capacitance, and lg2 longer
* to win back the gain that the shorter tanks lose in the package
* the package inductance of vss_ls1 adds to ls1, which is kept short for the package gain when hot
.param lg1_inductance=2.55n
.param ls1_inductance=0.40n
.param ld1_inductance=1.00n
.param lg2_inductance=3.20n
.param ld2_inductance=1.50n

* lg1_bond is the bond wire that the package puts in series with rf_in, and lg1 is drawn shorter by as much
.subckt lna rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lg1_bond=0

* input loop, returned on vss_ls1 alone
* with the d1 tank's returns on the same pin, its package inductance fed d1 back into the input
xpad_in rf_in vdd vss_ls1 rf_pad
xlg1 rf_in lg1 vss_ls1 coil l={lg1_inductance - lg1_bond}
xls1 s1 vss_ls1 vss_ls1 coil l={ls1_inductance}

xld1 vdd1 d1 vss_in coil l={ld1_inductance}
xlg2 lg2a lg2b vss coil l={lg2_inductance}
xld2 vdd d2 vss coil l={ld2_inductance}
xcore lg1 s1 d1 lg2a lg2b d2 rf_out vdd vdd1 vss_in vss vss_supply iref pd low_gain lna_core
xpad_out rf_out vdd vss rf_pad
.ends lna
