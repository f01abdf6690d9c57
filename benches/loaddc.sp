hulref loaddc: largest DC load within 0.1 % of the unloaded VREF, both static phases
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

* clock held at one level through its source impedance
Vclk clksrc 0 dc 0
Rclk clksrc clk 1k
Cclk clk 0 2p

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
* positive current is sourced by VREF
Iload vref 0 dc 0
Btk tk 0 V=temper+273.15
.csparam vdd_set = {vdd}

.control
set num_threads=1

* clock high
alter vclk dc = $&vdd_set
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
let band = 1e-3*v(vref)
set core_high = "$&core"
set floor = "$&floor"
set band = "$&band"
let unloaded = v(vref)
set unloaded = "$&unloaded"
* A coarse sweep brackets each limit and a fine one finds it. Sweeps are kept
* short because each point converges only through gmin stepping.
dc iload 0 100u 5u
let deviation = abs(v(vref) - $unloaded)
meas dc source_high_coarse when deviation=$band cross=1
let from = source_high_coarse - 5u
let to = source_high_coarse + 5u
set from = "$&from"
set to = "$&to"
dc iload $from $to 0.25u
let deviation = abs(v(vref) - $unloaded)
meas dc source_high when deviation=$band cross=1
set source_high = "$&source_high"
dc iload 0 -2m -100u
let deviation = abs(v(vref) - $unloaded)
meas dc sink_high_coarse when deviation=$band cross=1
let from = sink_high_coarse + 100u
let to = sink_high_coarse - 100u
set from = "$&from"
set to = "$&to"
dc iload $from $to -5u
let deviation = abs(v(vref) - $unloaded)
meas dc sink_high when deviation=$band cross=1
set sink_high = "$&sink_high"

* clock low
alter vclk dc = 0
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let band = 1e-3*v(vref)
set core_low = "$&core"
set band = "$&band"
let unloaded = v(vref)
set unloaded = "$&unloaded"
dc iload 0 100u 5u
let deviation = abs(v(vref) - $unloaded)
meas dc source_low_coarse when deviation=$band cross=1
let from = source_low_coarse - 5u
let to = source_low_coarse + 5u
set from = "$&from"
set to = "$&to"
dc iload $from $to 0.25u
let deviation = abs(v(vref) - $unloaded)
meas dc source_low when deviation=$band cross=1
set source_low = "$&source_low"
dc iload 0 -2m -100u
let deviation = abs(v(vref) - $unloaded)
meas dc sink_low_coarse when deviation=$band cross=1
let from = sink_low_coarse + 100u
let to = sink_low_coarse - 100u
set from = "$&from"
set to = "$&to"
dc iload $from $to -5u
let deviation = abs(v(vref) - $unloaded)
meas dc sink_low when deviation=$band cross=1
set sink_low = "$&sink_low"

* the smaller of the two phases
if $core_high > $floor & $core_low > $floor
  let source_high_ua = $source_high*1e6
  let source_low_ua = $source_low*1e6
  let sink_high_ua = -$sink_high*1e6
  let sink_low_ua = -$sink_low*1e6
  let source_ua = source_high_ua
  if source_low_ua < source_high_ua
    let source_ua = source_low_ua
  end
  let sink_ua = sink_high_ua
  if sink_low_ua < sink_high_ua
    let sink_ua = sink_low_ua
  end
  print source_ua
  print sink_ua
  print source_high_ua
  print source_low_ua
  print sink_high_ua
  print sink_low_ua
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
