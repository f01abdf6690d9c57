* tt range_sel=0 sample 1
.option seed=1
.temp 27
.param vdd=3.3
.param range_sel=0
