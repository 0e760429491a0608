.subckt supply_feed source chip
* regulator and grid of the microcontroller
rfeed source grid 1
lfeed grid chip 0.5n
.ends supply_feed

.subckt ground_feed pin bench
* downbonds to the exposed pad
rfeed pin bond 0.05
lfeed bond bench 0.1n
.ends ground_feed
