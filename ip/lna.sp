.include lna_core.sp
.include lna_core_wires.sp
.include coil.sp
.include rf_pad.sp

.subckt lna rf_in rf_out vdd vss iref pd
xpad_in rf_in vdd vss rf_pad
xlg1 rf_in lg1 vss coil l=1.70n
xls1 s1 vss vss coil l=0.53n
xld1 vdd1 d1 vss coil l=1.26n
xlg2 lg2a lg2b vss coil l=2.28n
xld2 vdd d2 vss coil l=1.37n
xcore lg1 s1 d1 lg2a lg2b d2 rf_out vdd vdd1 vss iref pd lna_core
xwires lg1 s1 d1 lg2a lg2b d2 rf_out vss lna_core_wires
xpad_out rf_out vdd vss rf_pad
.ends lna
