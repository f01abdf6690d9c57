hulref chopduty: residual offset with the clock duty at an end of its stated range
.include cells/hulref.spice
* Tight tolerances here alone, since the figure is tens of microvolts on 1.2 V
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* supply, clock, static pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 dc 0 PULSE(0 {vdd} 0 10n 10n {duty*5u-10n} 5u)
Rclk clksrc clk 1k
Cclk clk 0 2p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Vrs range_sel 0 {vdd*range_sel}

xdut vdd 0 clk trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
Btk tk 0 V=temper+273.15
.csparam vdd_set = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static phases
alter vclk dc = $&vdd_set
op
let static_high = v(vref)
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
if core > floor
  print static_high
else
  echo "core current below half its nominal value, run void"
end
alter vclk dc = 0
op
let static_low = v(vref)
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
if core > floor
  print static_low
else
  echo "core current below half its nominal value, run void"
end

* chopping, from the phase-2 operating point
save vref
tran 5n 300u 0 20n
wrdata chop.txt v(vref)
let chop_period = 5u
let chop_start = 200u
print chop_period chop_start
.endc
.end
