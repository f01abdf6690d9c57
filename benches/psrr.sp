hulref psrr: supply rejection at 1 kHz at VREF, both static phases
.include cells/hulref.spice

* high pins follow the supply, as they would on the chip
.param clk_high = 1
Vdd vdd 0 dc {vdd} ac 1
Eclk clksrc 0 vdd 0 {clk_high}
Rclk clksrc clk 1k
Cclk clk 0 2p
Et4 trim4 0 vdd 0 1
Een en 0 vdd 0 1
Vclkdiv clkdiv 0 0
Ers range_sel 0 vdd 0 {range_sel}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
Btk tk 0 V=temper+273.15

.control
set num_threads=1
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
set core_high = "$&core"
set floor = "$&floor"
ac lin 1 1k 1k
let gain = mag(v(vref))
set plot_high = "$curplot"
alterparam clk_high = 0
reset
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
set core_low = "$&core"
ac lin 1 1k 1k
let gain = mag(v(vref))
let gain_high = {$plot_high}.gain
let psrr_db = -20*log10((gain_high + gain)/2)
let psrr_high_db = -20*log10(gain_high)
let psrr_low_db = -20*log10(gain)
if $core_high > $floor & $core_low > $floor
  print psrr_db psrr_high_db psrr_low_db
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
