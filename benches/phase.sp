hulref phase: input chopper gaps and the output chopper's crossing inside them, normal and clkdiv mode
.include cells/hulref.spice
* The default truncation error let the edges move by up to 0.9 ns from one netlist to the next
* at slow_cold, so it is tightened here at about a tenth more CPU time.
.options trtol=1 klu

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
Vclkdiv clkdiv 0 dc 0 PULSE(0 0 2n 1n 1n 1 2)
Vrs range_sel 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam half = {vdd/2}
.csparam vdd_set = {vdd}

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

* clkdiv mode at 400 kHz
* clkdiv rises at 2 ns, so the divider leaves its clear before the first clock edge at 20 ns. The
* divided clock rises at 20 ns, 5.02 us and 10.02 us and falls at 2.52 and 7.52 us, and the first
* chopper period is left out. A largest step of 10 ns gave the figures of 0.2 ns steps to within
* 0.1 ns at tt. Each figure carries its duty in its name, so that a failed measure cannot take
* its value from the other transient.
set overlap_list = ( )
set margin_list = ( )
set asymmetry_list = ( )
foreach duty 30 70
  let width = $duty/100*2.5u - 10n
  alter @vclk[pulse] = [ 0 $&vdd_set 20n 10n 10n $&width 2.5u ]
  alter @vclkdiv[pulse] = [ 0 $&vdd_set 2n 1n 1n 1 2 ]
  tran 50p 10.1u 0 10n

  meas tran rise_start$duty when v(xdut.ph2)=half fall=1 td=4.9u
  meas tran rise_end$duty when v(xdut.ph1)=half rise=1 td=4.9u
  meas tran rise_sw$duty when v(xdut.sw)=half rise=1 td=4.9u
  meas tran rise_swb$duty when v(xdut.swb)=half fall=1 td=4.9u
  meas tran rise_cross$duty when v(xdut.sw)=v(xdut.swb) td=4.9u
  meas tran fall_start$duty when v(xdut.ph1)=half fall=1 td=7.4u
  meas tran fall_end$duty when v(xdut.ph2)=half rise=1 td=7.4u
  meas tran fall_sw$duty when v(xdut.sw)=half fall=1 td=7.4u
  meas tran fall_swb$duty when v(xdut.swb)=half rise=1 td=7.4u
  meas tran fall_cross$duty when v(xdut.sw)=v(xdut.swb) td=7.4u
  meas tran next_start$duty when v(xdut.ph2)=half fall=1 td=9.9u
  meas tran next_cross$duty when v(xdut.sw)=v(xdut.swb) td=9.9u

  let overlaps = vector(2)
  let overlaps[0] = abs(rise_sw$duty - rise_swb$duty)
  let overlaps[1] = abs(fall_sw$duty - fall_swb$duty)
  let overlap$duty = 1e9*vecmax(overlaps)

  let margins = vector(4)
  let margins[0] = rise_cross$duty - rise_start$duty
  let margins[1] = rise_end$duty - rise_cross$duty
  let margins[2] = fall_cross$duty - fall_start$duty
  let margins[3] = fall_end$duty - fall_cross$duty
  let margin$duty = 1e9*vecmin(margins)

* input chopper: ph1 and ph2 high; output chopper: sw above and below swb
  let differences = vector(2)
  let differences[0] = abs((fall_start$duty - rise_end$duty) - (next_start$duty - fall_end$duty))
  let differences[1] = abs((fall_cross$duty - rise_cross$duty) - (next_cross$duty - fall_cross$duty))
  let asymmetry$duty = 100*vecmax(differences)/(next_cross$duty - rise_cross$duty)

  print overlap$duty margin$duty asymmetry$duty
  let value = overlap$duty
  set overlap_list = ( $overlap_list $&value )
  let value = margin$duty
  set margin_list = ( $margin_list $&value )
  let value = asymmetry$duty
  set asymmetry_list = ( $asymmetry_list $&value )
end

* worst of the two duties, printed only when every figure of both transients was measured
if $#overlap_list + $#margin_list + $#asymmetry_list = 6
  let overlaps = vector(2)
  let overlaps[0] = $overlap_list[1]
  let overlaps[1] = $overlap_list[2]
  let margins = vector(2)
  let margins[0] = $margin_list[1]
  let margins[1] = $margin_list[2]
  let asymmetries = vector(2)
  let asymmetries[0] = $asymmetry_list[1]
  let asymmetries[1] = $asymmetry_list[2]
  let clkdiv_overlap_ns = vecmax(overlaps)
  let clkdiv_margin_ns = vecmin(margins)
  let clkdiv_asymmetry_pct = vecmax(asymmetries)
  print clkdiv_overlap_ns clkdiv_margin_ns clkdiv_asymmetry_pct
else
  echo "a clkdiv measure failed"
end
.endc
.end
