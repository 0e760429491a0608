.subckt lna_core_wires lg1 s1 d1 gate1 lg2a lg2b d2 out gate2 vss_in
* routing estimate until the core is drawn and extracted
* s1 and d1 are the wide buses of m1, lg1 and out run to the core edge
xlg1 lg1 vss_in cparasitic c=20f
xs1 s1 vss_in cparasitic c=30f
xd1 d1 vss_in cparasitic c=30f
xlg2a lg2a vss_in cparasitic c=10f
xlg2b lg2b vss_in cparasitic c=15f
xd2 d2 vss_in cparasitic c=20f
xout out vss_in cparasitic c=15f

* gate to drain overlap of the finger wiring, 0.25 fF a finger on m1 and 0.12 fF on m2
xgd1 gate1 d1 cparasitic c=15f
xgd2 gate2 d2 cparasitic c=3.6f
.ends lna_core_wires
