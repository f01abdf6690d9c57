hulref clockstop: chopping at 200 kHz, then the clock held high or low
.include cells/hulref.spice

* supply, static pins
Vdd vdd 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Ven en 0 {vdd}
Vclkdiv clkdiv 0 0
Vrs range_sel 0 {vdd*range_sel}

* Clock source with its real impedance, held at clk_hold (0 or 1) from the stop on.
* The stop falls in the middle of a half period at the held level, so the
* hand-over makes no edge of its own.
.param stop_time = {250u + 1.25u + 2.5u*(1 - clk_hold)}
Vchop chop 0 PULSE(0 {vdd} 0 10n 10n {2.5u-10n} 5u)
Vrun run 0 PWL(0 1 {stop_time} 1 {stop_time + 10n} 0)
Bclk clksrc 0 V=v(chop)*v(run) + {vdd*clk_hold}*(1 - v(run))
Rclk clksrc clk 1k
Cclk clk 0 2p

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam clock_stop = {stop_time}
.csparam sim_stop = {stop_time + 300u}
.csparam vref_nominal = {1.2*(1+range_sel)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref
tran 10n $&sim_stop 0 50n
wrdata clockstop.txt v(vref)
let chop_period = 5u
print chop_period
print clock_stop
print sim_stop
print vref_nominal
.endc
.end
