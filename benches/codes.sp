hulref codes: trim tap over the 32 codes in both static phases
.include cells/hulref.spice
.options klu

* supply, static clock, pins
Vdd vdd 0 {vdd}
Rclk clksrc clk 1k
Cclk clk 0 2p
Vclk clksrc 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Ven en 0 {vdd}
Vclkdiv clkdiv 0 0
Vrs range_sel 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
Btk tk 0 V=temper+273.15
.csparam vdd_set = {vdd}

.control
set num_threads=1
let ptat = vector(32)
let out = vector(32)
let core_min = 1
let floor = 0
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = vdd_set*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  let sum_ptat = 0
  let sum_out = 0
  let phase = 0
  while phase < 2
    let clk_level = vdd_set*(1 - phase)
    alter vclk dc = $&clk_level
    op
    let sum_ptat = sum_ptat + v(xdut.vtrim) - v(xdut.xcore.a)
    let sum_out = sum_out + v(vref)
    let core = v(xdut.xcore.b) - v(xdut.xcore.e2)
    if core < core_min
      let core_min = core
    end
    let floor = 0.5*0.058*v(tk)/300.15
    destroy all
    let phase = phase + 1
  end
  let ptat[code] = sum_ptat/2
  let out[code] = sum_out/2
  let code = code + 1
end

* RPTAT is proportional to the tap-to-a voltage, since the tap carries no current
let centre = (ptat[15] + ptat[16])/2
let steps = ptat[1,31] - ptat[0,30]
let step_max_pct = 100*vecmax(abs(steps))/ptat[16]
let span_low_pct = 100*(centre - ptat[0])/centre
let span_high_pct = 100*(ptat[31] - centre)/centre
let vref_code0 = out[0]
let vref_code16 = out[16]
let vref_code31 = out[31]
print core_min
if core_min > floor
  print step_max_pct span_low_pct span_high_pct vref_code0 vref_code16 vref_code31

else
  echo "core current below half its nominal value, run void"
end
.endc
.end
