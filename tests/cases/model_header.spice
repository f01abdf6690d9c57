* tt
.temp 27
.param vdd=3.3
.param core_scale=1
