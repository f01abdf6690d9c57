hulref plot_noise: output noise contributions by device in both static phases, an estimate from .noise
* ngspice has no periodic noise analysis, so every contribution here is unchopped
.include cells/hulref.spice
* The noise analysis repeats the operating point without the gmin-stepping fallback, so it gets more iterations
.options itl1=1000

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

* clk high
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
let floor = 0.5*0.058*v(tk)/300.15
set core_high = "$&core"
set floor = "$&floor"
noise v(vref) vdd dec 10 10 100k 1
print all > noise_high.txt
set plot_high = "$curplot"

* clk low
alterparam clk_high = 0
reset
op
let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
set core_low = "$&core"
noise v(vref) vdd dec 10 10 100k 1
print all > noise_low.txt

let total_high = {$plot_high}.onoise_total
let vn_uvrms = 1e6*sqrt((total_high^2 + onoise_total^2)/2)
if $core_high > $floor & $core_low > $floor
  print vn_uvrms
else
  echo "core current below half its nominal value, run void"
end
.endc
.end
