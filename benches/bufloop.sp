hulref bufloop: buffer loop gain with 100 pF, broken between the range output and the buffer input
* The top level is repeated here with a probe in the feedback net; the probe exists in this deck alone

.param clk_high = 1
Vdd vdd 0 {vdd}
Eclk clksrc 0 vdd 0 {clk_high}
Rclk clksrc clk 1k
Cclk clk 0 2p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Et4 trim4 0 vdd 0 1
Een en 0 vdd 0 1
Vclkdiv clkdiv 0 0
Ers range_sel 0 vdd 0 {range_sel}

xphase vdd 0 clk en clkdiv ph1 ph2 sw swb hulref_phase
xcore 0 top trim_hi trim_lo tail d1 d2 ph1 ph2 hulref_core
xtrim vdd 0 trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 vtrim hulref_trim
xota vdd 0 tail d1 d2 sw swb gate vbp vbpc vbn vbnc hulref_ota
xbias vdd 0 en gate top vbp vbpc vbn vbnc sense hulref_bias
xstart vdd 0 en sense gate vbn hulref_startup
xbuf vdd 0 en vtrim inn vref vbp range_sel hulref_buffer
xrange vdd 0 vref fb range_sel hulref_range
Cload vref 0 100p
Btk tk 0 V=temper+273.15

* loop probe: the buffer input is a MOS gate, so a series voltage gives the loop gain directly
Vprobe inn fb dc 0 ac 1

.control
set num_threads=1
set void = 0
let phase = 0
while phase < 2
  if phase > 0
    alterparam clk_high = 0
    reset
  end
  op
  let core = v(xcore.b) - v(xcore.e2)
  let floor = 0.5*0.058*v(tk)/300.15
  if core < floor
    echo "core current below half its nominal value, run void"
    set void = 1
  end
  ac dec 20 10 1g
  let loop = -v(fb)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fu_hz when loop_db=0 fall=1
  meas ac phase_u find loop_deg at=fu_hz
  let pm = 180 + phase_u

  * gain margin at the first -180 degree crossing, or where the phase comes closest to it
  let above = real(frequency) gt fu_hz
  let phase_min = vecmin(loop_deg*above + 1000*(1 - above))
  if phase_min < -180
    meas ac f180_hz when loop_deg=-180 fall=1
    meas ac gain_180 find loop_db at=f180_hz
    let gm = -gain_180
  else
    let chosen = above*(loop_deg le phase_min + 1e-6)
    let gm = -vecmax(loop_db*chosen - 1000*(1 - chosen))
  end
  let fu_khz = fu_hz/1000
  if phase = 0
    set plot_high = "$curplot"
    let fu_high_khz = fu_khz
    print fu_high_khz
  else
    let pm_high = {$plot_high}.pm
    let gm_high = {$plot_high}.gm
    let pm_deg = pm_high
    let gm_db = gm_high
    if pm < pm_deg
      let pm_deg = pm
    end
    if gm < gm_db
      let gm_db = gm
    end
    if $void = 0
      let fu_low_khz = fu_khz
      let pm_low = pm
      let gm_low = gm
      print fu_low_khz pm_deg gm_db pm_high gm_high pm_low gm_low
    end
  end
  let phase = phase + 1
end
.endc
.end
