* slow_cold range_sel=0 sample 3
.option seed=3
.temp -40
.param vdd=3.0
.param range_sel=0
.param core_dv=0.058 core_ptat=1
.param ptat16=0.403
