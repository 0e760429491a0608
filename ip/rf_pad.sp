.subckt rf_pad pad vdd vss
* 70 um TopMetal2 pad over substrate, plate and fringe estimate
xmetal pad vss cparasitic c=40f
xup vdd pad vss diodevdd_2kv
xdown vdd pad vss diodevss_2kv
.ends rf_pad
