hulref loadstep: 10 uA load on and off at VREF while chopping, 100 pF
.include cells/hulref.spice

* supply, clock, static pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 dc 0 PULSE(0 {vdd} 0 10n 10n {2.5u-10n} 5u)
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

* Both edges fall in the middle of a clock half period, away from the chopper's own steps.
.param step_on = 151.25u
.param step_off = 201.25u
Iload vref 0 PWL(0 0 {step_on} 0 {step_on + 10n} 10u {step_off} 10u {step_off + 10n} 0)
.csparam step_on = {step_on}
.csparam step_off = {step_off}
.csparam sim_stop = {step_off + 50u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref
tran 10n $&sim_stop 0 20n
wrdata loadstep.txt v(vref)
let chop_period = 5u
print chop_period
print step_on
print step_off
print sim_stop
.endc
.end
