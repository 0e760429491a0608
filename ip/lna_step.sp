.subckt lna_step node gate ground sub cstep_w=40u rstep_w=10u rstep_l=1u switch_ng=20 switch_finger=5u
* one shunt of the gain step: a dc block, a resistor and a switch from a stage's node to that stage's ground
* first cut from the ideal shunts in the package (20 ohm at d1 and at d2 step about 21 dB);
* the sizes are set from the driving-point impedance at each node

* dc block, two cap_cmim in parallel
* its reactance at 5.15 GHz stays under a third of the shunt so that the block does not set the step
xcstep_1 node block cap_cmim w={cstep_w} l={cstep_w}
xcstep_2 node block cap_cmim w={cstep_w} l={cstep_w}

* shunt resistor, rppd for its low temperature coefficient
xrstep block switch sub rppd w={rstep_w} l={rstep_l}

* switch, on with its gate at vdd
* about 100 um keeps its on resistance near a third of the shunt at slow_cold
xswitch switch gate ground sub sg13_lv_nmos w={switch_ng * switch_finger} l=0.13u ng={switch_ng}

* bleed, about 20 kohm, holds the switch node at its ground in both modes, so no shunt carries dc
* current and no charge moves through the block at a mode change
xbleed switch ground sub rppd w=0.5u l=38u
.ends lna_step
