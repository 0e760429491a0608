.subckt supply_feed source chip
* regulator and grid of the microcontroller
rfeed source grid 1
lfeed grid chip 0.5n
.ends supply_feed
