hulref core: VTRIM at code 16 in both static chopper phases
.include cells/hulref.spice

* supply, static clock, pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 {vdd}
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
Btk tk 0 V=temper+273.15
.csparam vdd_set = {vdd}

.control
set num_threads=1

* clk high
alter vclk dc = $&vdd_set
op
let floor = 0.5*0.058*v(tk)/300.15
let core_ok = v(xdut.xcore.b) - v(xdut.xcore.e2) > floor
set vtrim_high = $&v(xdut.vtrim)
set core_ok_high = $&core_ok

* clk low, vectors of the first operating point are out of scope from here
alter vclk dc = 0
op
let floor = 0.5*0.058*v(tk)/300.15
let core_ok = v(xdut.xcore.b) - v(xdut.xcore.e2) > floor
let vtrim_high = $vtrim_high
let vtrim_low = v(xdut.vtrim)

if core_ok & $core_ok_high
  let vtrim_error_pct = 100*((vtrim_high + vtrim_low)/2/1.2 - 1)
  print vtrim_high vtrim_low vtrim_error_pct
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
