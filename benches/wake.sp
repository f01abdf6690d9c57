hulref wake: en rises with the supply steady, then VREF within 0.1 % of its final average
.include cells/hulref.spice
.options klu

* With restart = 1, en falls again in the middle of the start-up and rises once more
.param en_rise = 5u
.param drop_start = {en_rise + 50u}
.param drop_end = {drop_start + 10u}
.param drop_level = {restart == 1 ? 0 : vdd}
.param last_rise = {restart == 1 ? drop_end : en_rise}
.param span = 450u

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
* The transient starts from the operating point with en low, as after a long power-down
Ven en 0 PWL(0 0 {en_rise} 0 {en_rise + 10n} {vdd} {drop_start} {vdd} {drop_start + 10n} {drop_level} {drop_end} {drop_level} {drop_end + 10n} {vdd})
Vclkdiv clkdiv 0 0
Vrs range_sel 0 {vdd*range_sel}

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam vdd_set = {vdd}
.csparam vref_nominal = {1.2*(1+range_sel)}
.csparam sim_stop = {last_rise + span}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref en
tran 10n $&sim_stop 0 50n
wrdata wake.txt v(vref) v(en)
let chop_period = 5u
print vdd_set
print vref_nominal
print chop_period
print sim_stop
.endc
.end
