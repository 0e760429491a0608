.subckt lna_step node gate ground sub switch cstep_w=40u rstep_w=10u rstep_l=1.0u switch_ng=20 switch_finger=5u
* one shunt of the gain step, from a stage's drain to that stage's own ground

* dc block, two cap_cmim in parallel
* 2 x 39 um squares give about 4.6 pF, -j6.8 ohm at 5.15 GHz, under a third of the shunt, so the
* block does not set the step
xcstep_1 node block cap_cmim w={cstep_w} l={cstep_w}
xcstep_2 node block cap_cmim w={cstep_w} l={cstep_w}

* step resistor
* rppd for its low temperature coefficient. 20 um by 0.75 um is about 13 ohm, so the switch's on
* resistance, which moves most with the corners, is the smaller part of the shunt
xrstep block switch sub rppd w={rstep_w} l={rstep_l}

* switch, on with its gate at vdd
xswitch switch gate ground sub sg13_lv_nmos w={switch_ng * switch_finger} l=0.13u ng={switch_ng}

* bleed, about 20 kohm, holds the switch node at its ground in both modes, so no shunt carries dc
* current and no charge moves through the block at a mode change
xbleed switch ground sub rppd w=0.5u l=38u
.ends lna_step
