* supply current stand-in
Vdd vdd 0 {vdd}
Vin in 0 0
Xdut vdd in vref rc_top
.control
tran 100n 50u
set wr_singlescale
set wr_vecnames
wrdata iq.txt i(vdd)
let chop_period = 10u
let iq_start = 5u
print chop_period iq_start
.endc
.end
