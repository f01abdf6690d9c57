hulref phase: input chopper gaps and the output chopper's crossing inside them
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
Vrs range_sel 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam half = {vdd/2}

.control
set num_threads=1
save xdut.ph1 xdut.ph2 xdut.sw xdut.swb
tran 50p 7.7u 0 1n

* rising clock edge at 5 us: ph2 falls, sw rises, ph1 rises
meas tran rise_start when v(xdut.ph2)=half fall=1 td=4.9u
meas tran rise_end when v(xdut.ph1)=half rise=1 td=4.9u
meas tran rise_sw when v(xdut.sw)=half rise=1 td=4.9u
meas tran rise_swb when v(xdut.swb)=half fall=1 td=4.9u
meas tran rise_cross when v(xdut.sw)=v(xdut.swb) td=4.9u

* falling clock edge at 7.5 us: ph1 falls, sw falls, ph2 rises
meas tran fall_start when v(xdut.ph1)=half fall=1 td=7.4u
meas tran fall_end when v(xdut.ph2)=half rise=1 td=7.4u
meas tran fall_sw when v(xdut.sw)=half fall=1 td=7.4u
meas tran fall_swb when v(xdut.swb)=half rise=1 td=7.4u
meas tran fall_cross when v(xdut.sw)=v(xdut.swb) td=7.4u

let gap_rise_ns = 1e9*(rise_end - rise_start)
let gap_fall_ns = 1e9*(fall_end - fall_start)

* One switch type has both sets on for as long as sw and swb are apart at half supply.
let overlaps = vector(2)
let overlaps[0] = abs(rise_sw - rise_swb)
let overlaps[1] = abs(fall_sw - fall_swb)
let overlap_ns = 1e9*vecmax(overlaps)

let margins = vector(4)
let margins[0] = rise_cross - rise_start
let margins[1] = rise_end - rise_cross
let margins[2] = fall_cross - fall_start
let margins[3] = fall_end - fall_cross
let margin_ns = 1e9*vecmin(margins)

print gap_rise_ns gap_fall_ns overlap_ns margin_ns
.endc
.end
