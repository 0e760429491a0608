.subckt lna_core_wires lg1 s1 d1 lg2a lg2b d2 out vss
* estimated core routing to vss until the core is drawn and extracted
* s1 and d1 are the wide buses of m1, lg1 and out run to the core edge
xlg1 lg1 vss cparasitic c=20f
xs1 s1 vss cparasitic c=30f
xd1 d1 vss cparasitic c=30f
xlg2a lg2a vss cparasitic c=10f
xlg2b lg2b vss cparasitic c=15f
xd2 d2 vss cparasitic c=20f
xout out vss cparasitic c=15f
.ends lna_core_wires
