.subckt mixer_input in vsup vss
* transconductor gate of the mixer, ac-coupled and mirror-biased
xcouple in gate cap_cmim w=20u l=20u
xbias bias gate vss rppd w=0.5u l=20u
xfeed vsup bias vss rppd w=0.5u l=20u
xdiode bias bias vss vss sg13_lv_nmos w=1u l=0.13u
xgm vsup gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends mixer_input
