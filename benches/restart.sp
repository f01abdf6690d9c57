hulref restart: supply dip to 1.5 V for 10 us, then VREF back within 0.1 % of its value before
.include cells/hulref.spice

* supply dip with edges of 2 us
.param dip_start = 150u
.param dip_edge = 2u
.param dip_hold = 10u
.param dip_level = 1.5
.param rise_start = {dip_start + dip_edge + dip_hold}
Vdd vdd 0 PWL(0 {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level} {rise_start} {dip_level} {rise_start + dip_edge} {vdd})

* The clock and the high pins come from the same supply, so their swing follows the dip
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
.csparam dip_start = {dip_start}
.csparam dip_edge = {dip_edge}
.csparam dip_level = {dip_level}
.csparam rise_start = {rise_start}
.csparam sim_stop = {rise_start + dip_edge + 600u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd
tran 10n $&sim_stop 0 50n
wrdata restart.txt v(vref) v(vdd)
let chop_period = 5u
print chop_period
print vdd_set
print dip_start
print dip_edge
print dip_level
print rise_start
print sim_stop
.endc
.end
