* Tuning case
.temp 105
.param vdd=1.08
.end
