* chopped RC stand-in that writes no data
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 1 0 1n 1n 4.999u 10u)
Xdut vdd in vref rc_top
.control
tran 10n 50u
let chop_period = 10u
let chop_periods = 2
let chop_stop = 50u
let static_high = 1
let static_low = 0
print chop_period chop_periods chop_stop static_high static_low
.endc
.end
