* corner header for model runs alone
.temp 27
.param vdd=1.2
