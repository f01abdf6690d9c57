hulref startup: supply ramp from 0 V to VREF within 0.1 % of its final average
.include cells/hulref.spice
.options klu
* The clock comes from the same supply as the part, so its swing follows the ramp
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vunit unit 0 PULSE(0 1 0 10n 10n {2.5u-10n} 5u)
Bclk clksrc 0 V=v(unit)*v(vdd)
Rclk clksrc clk 1k
Cclk clk 0 2p
Bt4 trim4 0 V=v(vdd)
Ben en 0 V=v(vdd)
Vclkdiv clkdiv 0 0
Brs range_sel 0 V=v(vdd)*range_sel
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam vdd_set = {vdd}
.csparam ramp_cross = {ramp*3.0/vdd}
* The post-processing fails the run unless VREF is settled 0.1 ms before the end
.csparam sim_stop = {ramp + 0.5m}
.csparam vref_nominal = {1.2*(1+range_sel)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd
tran 10n $&sim_stop 0 50n uic
wrdata startup.txt v(vref) v(vdd)
let chop_period = 5u
print ramp_cross
print vdd_set
print vref_nominal
print chop_period
print sim_stop
.endc
.end
