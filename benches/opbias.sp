hulref opbias: folding-sink drain levels in the two static chopper phases
.include cells/hulref.spice

* supply, clock held static, static pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 0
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

* lower and upper of the two sink drains
Blow sink_low 0 V=min(v(xdut.d1), v(xdut.d2))
Bhigh sink_high 0 V=max(v(xdut.d1), v(xdut.d2))
.csparam vdd_set = {vdd}

.control
set num_threads=1

* clk high
alter vclk dc = $&vdd_set
op
let core_high = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor_high = 0.5*0.058*v(tk)/300.15
let margin_high = core_high - floor_high
let low = v(sink_low)
let high = v(sink_high)
set core_margin = "$&margin_high"
set low_high = "$&low"
set high_high = "$&high"

* clk low
alter vclk dc = 0
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
if core > floor & $core_margin > 0
  let sink_drain_v = v(sink_low)
  if $low_high < sink_drain_v
    let sink_drain_v = $low_high
  end
  print sink_drain_v
  let sink_drain_v = v(sink_high)
  if $high_high > sink_drain_v
    let sink_drain_v = $high_high
  end
  print sink_drain_v
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
