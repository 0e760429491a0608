.subckt supply_feed source chip
* regulator and grid of the microcontroller
rfeed source grid 1
lfeed grid chip 0.5n
.ends supply_feed

.subckt ground_feed pin bench inductance=0.1n
* downbonds to the exposed pad
rfeed pin bond 0.05
lfeed bond bench {inductance}
.ends ground_feed

.subckt bond_wire pin pad inductance=1n
* series loss for a q of 30 at 5.5 GHz
rloss pin wire {inductance * 1.1519e9}
lwire wire pad {inductance}
.ends bond_wire

.subckt bonded_supply source chip inductance=1n
* bench supply feed to the package pin, held there by 100 pF, and a bond wire to the die
xfeed source pin supply_feed
cpin pin 0 100p
xbond pin chip bond_wire inductance={inductance}
.ends bonded_supply
