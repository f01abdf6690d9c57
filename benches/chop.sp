hulref chop: residual offset and ripple with the choppers running, 100 pF
.include cells/hulref.spice
* Tight tolerances here alone, since the figure is tens of microvolts on 1.2 V
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 klu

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
.csparam vdd_set = {vdd}

* start state of the loop filter, set below to the mean of the static phases
.param ic_gate=0 ic_out=0 ic_rf1=0 ic_rf2=0 ic_rf3=0 ic_rf4=0 ic_rf5=0 ic_rf6=0 ic_rf7=0 ic_rf8=0 ic_rf9=0
.ic v(xdut.gate)={ic_gate} v(xdut.xota.out)={ic_out}
.ic v(xdut.xota.rf1)={ic_rf1} v(xdut.xota.rf2)={ic_rf2} v(xdut.xota.rf3)={ic_rf3}
.ic v(xdut.xota.rf4)={ic_rf4} v(xdut.xota.rf5)={ic_rf5} v(xdut.xota.rf6)={ic_rf6}
.ic v(xdut.xota.rf7)={ic_rf7} v(xdut.xota.rf8)={ic_rf8} v(xdut.xota.rf9)={ic_rf9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filter = ( gate xota.out xota.rf1 xota.rf2 xota.rf3 xota.rf4 xota.rf5 xota.rf6 xota.rf7 xota.rf8 xota.rf9 )
set names = ( gate out rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rf9 )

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
set highs = ( )
foreach node $filter
  let level = v(xdut.$node)
  set highs = ( $highs $&level )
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

* Start the transient from the mean of the two phases, so that the loop
* only has to settle the residual and not the unchopped offset.
let index = 1
foreach node $filter
  let level = (v(xdut.$node) + $highs[$&index])/2
  alterparam ic_$names[$&index] = $&level
  let index = index + 1
end
reset

* chopping
* reltol 1e-4 halves the transient's time and moved no figure by more than 1 uV,
* while 3e-4 and looser, or a looser vntol and abstol, moved the offset by up to 9 uV.
* At 150 us the last two windows were at most 0.9 ppm apart, and the offset within 0.26 uV of a
* 175 us stop, over 33 runs at tt and fast at 3.0 V and 85 C, 32 with mismatch.
option reltol=1e-4
save vref
tran 5n 150u 0 20n
wrdata chop.txt v(vref)
let chop_period = 5u
let chop_periods = 5
let chop_stop = 150u
print chop_period chop_periods chop_stop
.endc
.end
