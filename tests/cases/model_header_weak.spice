* tt, core current a third of its design value
.temp 27
.param vdd=3.3
.param core_scale=0.3
