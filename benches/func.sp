hulref func: chopped VREF at code 16, 100 pF
.include cells/hulref.spice
.options klu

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
Btk tk 0 V=temper+273.15
.csparam nominal = {1.2*(1+range_sel)}

.control
set num_threads=1
save vref tk xdut.xcore.b xdut.xcore.e2
tran 10n 300u 0 50n
let core = v(xdut.xcore.b)-v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
meas tran core_op find core at=0
meas tran core_avg avg core from=200u to=300u
meas tran floor_max max floor
meas tran vref_avg avg v(vref) from=200u to=300u
if core_op > floor_max & core_avg > floor_max
  let error_pct = 100*(vref_avg/nominal - 1)
  print error_pct
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
