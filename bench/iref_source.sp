.subckt iref_source out vsup vss
* instance lines between the fingers markers are typed out by ip/fingers.py
* 160 um at 2 um stays in saturation down to 0.3 V and within 3.5% of 100 uA from 0 to vsup - 0.3 V
ibias gate vss dc 100u

* fingers diode d=gate g=gate s=vsup b=vsup w=10u l=2u count=16 rfmode=0 model=sg13_lv_pmos
xdiode_1 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_2 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_3 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_4 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_5 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_6 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_7 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_8 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_9 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_10 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_11 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_12 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_13 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_14 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_15 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xdiode_16 gate gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
* end fingers

* fingers output d=out g=gate s=vsup b=vsup w=10u l=2u count=16 rfmode=0 model=sg13_lv_pmos
xoutput_1 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_2 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_3 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_4 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_5 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_6 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_7 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_8 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_9 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_10 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_11 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_12 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_13 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_14 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_15 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
xoutput_16 out gate vsup vsup sg13_lv_pmos w=10u l=2u ng=1 rfmode=0
* end fingers
.ends iref_source
