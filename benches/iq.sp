hulref iq: mean supply current over whole chopper periods, no DC load
.include cells/hulref.spice
.options klu
Vdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 10n 10n {2.5u-10n} 5u)
Rclk clksrc clk 1k
Cclk clk 0 2p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Ven en 0 {vdd}
Vclkdiv clkdiv 0 0
Vrs range_sel 0 {vdd*range_sel}

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 10n 100u 0 20n
wrdata iq.txt i(vdd)
let chop_period = 5u
let iq_start = 50u
print chop_period iq_start
.endc
.end
