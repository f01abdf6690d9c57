# hulref

hulref is a chopper-stabilised CMOS bandgap reference for a 3.3 V microcontroller on SKY130. A
Kuijk core on pnp_05v5 substrate diodes (1:8) and res_high_po resistors is regulated by a
folded-cascode amplifier whose input pair, folding sinks and mirror sit between an input and an
output chopper. A 5-bit tap on RPTAT trims the PTAT share of the output, and a two-stage Miller
buffer delivers VREF = 1.2 V or 2.4 V into 100 pF for the ADC and comparators. Its main figure
is the output error after one trim at 27 C, over 3.0 to 3.6 V and -40 to 85 C.

Every block is SPICE on g5v0d10v5 MOS, pnp_05v5_W0p68L0p68, res_high_po and cap_mim_m3_1, one
leaf a file in cells/. cells/hulref_trim.spice is typed out by hulref/gen_trim.py. The unit
resistor strings of cells/hulref_core.spice were first typed out by a short script that is not
kept, and the file has been edited by hand since. The other leaves are hand-written. No block is
drawn yet, so every figure below comes from the schematic.

## Block diagram

```
         vdd
          |
   +------+-------+  gate   +-----------------+
   | hulref_bias  |<--------| hulref_ota      |<-- sw swb ------------- hulref_phase <-- clk
   | pass device, |         | folded cascode, |
   | PTAT copies  |         | output chopper, |
   +--+-------+---+         | RC filter       |
  top |       | biases      +--^----^----^----+
      |       +----------------|----|----|---- hulref_startup (pulls gate down until sense flows)
      v                   tail |  d1|  d2|
   +-----------------------------+----+----+
   | hulref_core: Q1, 8 x Q2, 16 dummies, R1 R2 R3, input chopper, PMOS pair
   +---+---------------+-----+
trim_hi|               |trim_lo
   +---v---------------v-----+ vtrim  +---------------+ vref
   | hulref_trim: 31 taps,   |------->| hulref_buffer |---+---> 100 pF
   | 5-level selector        |        +-------^-------+   |
   +-------------------------+             fb |           |
                                          +---+-----------v--+
                                          | hulref_range     |
                                          +------------------+
```

## Signals

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | supply |
| vss | supply | 0 V | ground and substrate |
| clk | input | vdd, 200 kHz | chopper clock, duty 50 +/- 0.5 % |
| trim0 to trim4 | input | vdd, static | trim code, trim0 is the LSB, code 16 is the centre |
| range_sel | input | vdd, static | low selects 1.2 V, high selects 2.4 V |
| vref | output | 1.2 or 2.4 V | buffered reference, up to 100 pF, no DC load |

The phases follow the level of clk, so a clk duty D moves the chopped VREF by about (2D - 1)
times the unchopped offset at VREF. At the ends of the stated range that is 1 % of it: 0.1 mV
for a sample with 10.6 mV of unchopped offset (chopduty bench), and about 1.1 mV at the
3-sigma unchopped offset of 110 mV, which is more than the offset row allows.

## Trim

Measure VREF at 27 C and 3.3 V with code 16 in the 1.2 V range, then run

    python3 -m hulref.trim 1.2034

which prints the code for the part (here `code = 12`) and whether it was clamped at an end of
the range. The same code serves both ranges, since the buffer doubles the same VTRIM in the
2.4 V range. One code moves VREF by about 0.85 mV at 1.2 V.

## Results

Every figure below comes from the schematic (no block is drawn yet), in the `signoff run` that
.ci/run made on a clean clone, with the circuit as committed here. Worst is the figure furthest
towards its limit over the corners, ranges and mismatch samples that the row asks for. The last
row is the project's own, for the clock duty that the Signals table states.

| row | worst | limit | unit | where | status |
|---|---|---|---|---|---|
| vref_error_trimmed | 0.827 | at most 1 | % | slow_cold range_sel=0 sample 23 | met |
| tc_box | 16.1 | at most 40 | ppm/C | tt | met |
| tc_box_mismatch (stretch) | 42.5 | at most 60 | ppm/C | tt sample 7 | met |
| offset_chopped_3sigma | -1.71 | at most 1 | mV | tt, 16 samples (mean -0.49, sigma 0.41) | missed, pending |
| offset_chopped_samples | -1.12 | -1 to 1 | mV | tt sample 1 | missed, pending |
| offset_chopped_corners | -0.58 | -1 to 1 | mV | fast_hot | met |
| offset_unchopped_3sigma (stretch) | 110 | at most 1 | mV | tt, 16 samples | missed, printed |
| ripple | 0.119 | at most 0.15 | % of VREF p-p | tt range_sel=1 sample 13 | met |
| ripple_corners | 0.027 | at most 0.15 | % of VREF p-p | fast_hot | met |
| psrr_1khz | 52.3 | at least 45 | dB | slow_cold range_sel=1 | met |
| startup | 0.243 | at most 1 | ms | slow_cold, 10 us ramp, range_sel=1 | met |
| supply_current | 67.3 | at most 120 | uA | tt range_sel=0 | met |
| noise (stretch, estimate from .noise) | 237 | at most 50 | uVrms | fast_hot | missed, printed |
| trim_step | 0.198 | at most 0.2 | % of RPTAT | slow_cold | met |
| trim_span_low | 3.026 | at least 3 | % of RPTAT | fast_hot | met |
| trim_span_high | 3.026 | at least 3 | % of RPTAT | fast_hot | met |
| model_vref_1v2 | | at most 2 | mV | | model not built, pending |
| model_vref_2v4 | | at most 4 | mV | | model not built, pending |
| function_typical | -0.014 | -1 to 1 | % | tt range_sel=1 | met |
| function | -0.231 | -2 to 2 | % | slow_cold range_sel=1 | met |
| core_loop_pm | 84.3 | at least 45 | deg | tt | met |
| core_loop_gm | 28.8 | at least 10 | dB | fast_hot | met |
| buffer_loop_pm | 58.6 | at least 45 | deg | fast_hot range_sel=1 | met |
| buffer_loop_gm | 19.2 | at least 10 | dB | fast_hot range_sel=1 | met |
| offset_chopped_duty | -1.23 | -1 to 1 | mV | tt, duty 50.5 %, sample 1 | missed, pending |

The core loop crosses at 4.0 kHz (slow_cold) to 5.8 kHz (fast_hot), and the buffer loop at
280 to 480 kHz. At tt with no mismatch, code 16 gives 1.2003 V at 27 C, the codes run from
1.1867 V (code 0) to 1.2130 V (code 31), and the trim routine keeps code 16.

## CPU time

The minutes below are the summed run times of each bench in one of those CI runs, with eight
single-threaded ngspice runs at a time. Two runs of the whole of .ci/run on clean clones took 37
and 29 minutes of wall time on 8 cores, against a target of 30, and gave the same figures.

| bench | runs | CPU minutes |
|---|---|---|
| trim | 145 | 93 |
| chop | 38 | 115 |
| chopduty | 8 | 24 |
| startup | 12 | 41 |
| func | 6 | 4.0 |
| codes | 3 | 0.9 |
| iq | 2 | 0.5 |
| psrr, noise, coreloop, bufloop | 18 | 0.6 |
| planted fault (codes at 3 corners) | 3 | 0.3 |

## Build and check

The project needs ngspice 45, Python 3.11 with NumPy and pytest, the SKY130 PDK under
$PDK_ROOT, and `signoff`, the sign-off tool installed on the design machines. `signoff run` is
the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. While
any row stands in signoff/pending the verdict is SIGNOFF OPEN.

    make demo    # whole circuit at tt, both ranges: VREF at code 16, the trim code, VREF after trim
    make test    # pytest, then signoff run on each configuration in signoff/

`make trim-cell` regenerates cells/hulref_trim.spice with hulref/gen_trim.py, which typed out
that netlist. .ci/run installs the Python packages, runs `make test` and prints signoff/pending.

## Status

| item | status |
|---|---|
| all eight leaves and the top level as transistors | first cut, works at every corner |
| function_typical and every other transistor row | benched in CI, figures above |
| rows missed on the schematic | listed in signoff/pending with their figures |
| planted circuit fault (trim bits reversed, caught by trim_step) | in CI |
| second circuit fault, layout fault | not planted yet |
| hulref_core layout and extraction | not drawn yet, every row runs on the schematic |
| real-number model and its bench | not built yet, both model rows pending |
| datasheet | not written yet |
| block crossings outside CI (ss cold 3.0 V, ff hot 3.0 V, passives opposite) | not run yet |
