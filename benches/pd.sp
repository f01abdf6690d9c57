hulref pd: supply current and VREF with en low, switch leakage with en high
.include cells/hulref.spice
.options klu

* clock cases: 0 is 200 kHz, 1 is 400 kHz with clkdiv high, 2 holds clk high, 3 holds it low
.param clk_period = {clock == 1 ? 2.5u : 5u}
.param clk_low = {clock == 2 ? vdd : 0}
.param clk_high = {clock == 3 ? 0 : vdd}
.param en_fall = 20u
.param vref_at = {en_fall + 50u}
.param stop = 100u
.param window = 20u

* supply, clock, static pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 dc {clk_low} PULSE({clk_low} {clk_high} 0 10n 10n {clk_period/2-10n} {clk_period})
Rclk clksrc clk 1k
Cclk clk 0 2p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Ven en 0 PWL(0 {vdd} {en_fall} {vdd} {en_fall + 10n} 0)
Vclkdiv clkdiv 0 {clock == 1 ? vdd : 0}
Vrs range_sel 0 {vdd*range_sel}

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.csparam nominal = {1.2*(1+range_sel)}
.csparam en_fall = {en_fall}
.csparam vref_at = {vref_at}
.csparam stop = {stop}
.csparam window = {window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref i(vdd) xdut.gate xdut.vbn xdut.vbp
* The power-down switches are looked up by their terminals, since an extracted cell numbers its devices anew.
* ngspice lowers the case of a control line, so the project's path comes in through setcs.
setcs project = '$ROOT'
set gate_switch_id = `python3 $project/hulref/probe.py cells.spice hulref_bias xdut.xbias --drain gate --gate en --source vdd --quantity id`
set gate_switch_ibd = `python3 $project/hulref/probe.py cells.spice hulref_bias xdut.xbias --drain gate --gate en --source vdd --quantity ibd`
set vbn_switch_id = `python3 $project/hulref/probe.py cells.spice hulref_bias xdut.xbias --drain vbn --gate enb --source vss --quantity id`
set vbn_switch_ibd = `python3 $project/hulref/probe.py cells.spice hulref_bias xdut.xbias --drain vbn --gate enb --source vss --quantity ibd`
set vref_switch_id = `python3 $project/hulref/probe.py cells.spice hulref_buffer xdut.xbuf --drain out --gate enb --source vss --quantity id`
set vref_switch_ibd = `python3 $project/hulref/probe.py cells.spice hulref_buffer xdut.xbuf --drain out --gate enb --source vss --quantity ibd`
save $gate_switch_id $gate_switch_ibd $vbn_switch_id $vbn_switch_ibd $vref_switch_id $vref_switch_ibd
tran 10n $&stop 0 50n
wrdata pd.txt v(vref) i(vdd) v(xdut.gate) v(xdut.vbn) v(xdut.vbp)

* off-state leakage of the switches into the pass gate, vbn and vref while en is high
let leak_gate = abs({$gate_switch_id} - {$gate_switch_ibd})
let leak_vbn = abs({$vbn_switch_id} - {$vbn_switch_ibd})
let leak_vref = abs({$vref_switch_id} - {$vref_switch_ibd})
meas tran leak_gate_max max leak_gate from=0 to=$&en_fall
meas tran leak_vbn_max max leak_vbn from=0 to=$&en_fall
meas tran leak_vref_max max leak_vref from=0 to=$&en_fall

let supply = -i(vdd)
let window_start = stop - window
meas tran vref_on avg v(vref) from=5u to=$&en_fall
meas tran vref_off find v(vref) at=$&vref_at
meas tran idd_off avg supply from=$&window_start to=$&stop

* The figures mean nothing unless the part was on before en fell
if abs(vref_on/nominal - 1) < 0.02
  let switch_leak = leak_gate_max
  if leak_vbn_max > switch_leak
    let switch_leak = leak_vbn_max
  end
  if leak_vref_max > switch_leak
    let switch_leak = leak_vref_max
  end
  let switch_leak_pa = 1e12*switch_leak
  let leak_gate_pa = 1e12*leak_gate_max
  let leak_vbn_pa = 1e12*leak_vbn_max
  let leak_vref_pa = 1e12*leak_vref_max
  let vref_off_mv = 1e3*abs(vref_off)
  let idd_off_ua = 1e6*idd_off
  print leak_gate_pa leak_vbn_pa leak_vref_pa switch_leak_pa
  print vref_off_mv idd_off_ua
else
  echo "VREF was not within 2 % of nominal before en fell, run void"
end
.endc
.end
