.include lna_stage1.sp
.include lna_stage2.sp
.include lna_bias.sp
.include lna_step.sp

.subckt lna_core lg1 s1 d1 lg2a lg2b d2 out vdd vdd1 vss_in vss vss_supply iref pd low_gain
xstage1 lg1 s1 d1 gate1 vb1 pd vss_in lna_stage1
xstage2 d1 lg2a lg2b d2 out gate2 vb2 pd vss_in vss lna_stage2
xbias iref pd low_gain step vb1 vb2 vdd vss_supply vss_in lna_bias

* gain step, one shunt at each drain to that stage's own ground, so no shunt current flows in vss_ls1
* d1 and d2 each give about 9 dB. a 78 um switch is 7.9 ohm on at typical (6.4 to 10.9 ohm over the
* corners), about 21 ohm with its resistor, and its off capacitance
* sits across the node's tank in high gain, which ld1 and ld2 are shortened to absorb
xstep1 d1 step vss_in vss_in switch1 lna_step cstep_w=39u rstep_w=20u rstep_l=0.75u switch_ng=12 switch_finger=6.5u
xstep2 d2 step vss vss_in switch2 lna_step cstep_w=39u rstep_w=20u rstep_l=0.75u switch_ng=12 switch_finger=6.5u

* damped supply decoupling, returned on vss_supply
* on vss it shared the output stage's ground feed with stage 2, and k fell to 0.9
* 40 pF in series with about 1.2 ohm of rsil holds the 0.5 nH and 1 ohm feed to a q below 2
xdecouple_1 vdd decouple_1 cap_cmim w=58u l=58u
xdecouple_2 vdd decouple_1 cap_cmim w=58u l=58u
xdecouple_3 vdd decouple_1 cap_cmim w=58u l=58u
xdecouple_4 vdd decouple_1 cap_cmim w=58u l=58u
xdecouple_5 vdd decouple_2 cap_cmim w=58u l=58u
xdecouple_6 vdd decouple_2 cap_cmim w=58u l=58u
xdecouple_7 vdd decouple_2 cap_cmim w=58u l=58u
xdecouple_8 vdd decouple_2 cap_cmim w=58u l=58u
xdamp_1 decouple_1 vss_supply vss_in rsil w=10u l=2u
xdamp_2 decouple_2 vss_supply vss_in rsil w=10u l=2u

* stage-1 supply filter
* ld1 returns to vdd1, whose filter lowers the ripple that stage 2's rf current leaves on vdd before it reaches d1
* 12 ohm drops about 80 mV at the stage-1 current
xfilter vdd vdd1 vss_in rppd w=40u l=1.575u
xfilter_cap_1 vdd1 vss_in cap_cmim w=57.75u l=57.75u
xfilter_cap_2 vdd1 vss_in cap_cmim w=57.75u l=57.75u
.ends lna_core
