* chopped RC stand-in
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 1 0 1n 1n 4.999u 10u)
Xdut vdd in vref rc_top
.control
tran 10n 200u
set wr_singlescale
set wr_vecnames
wrdata chop.txt v(vref)
let chop_period = 10u
let chop_periods = 5
let chop_stop = 200u
let static_high = 1
let static_low = 0
print chop_period
print chop_periods
print chop_stop
echo "static_high = $&static_high"
echo "static_low = $&static_low"
.endc
.end
