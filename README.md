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
kept, and the file has been edited by hand since. The other leaves are hand-written. The core
(hulref_core) is drawn in layout/hulref_core.tcl, and every row of the sign-off simulates its
extraction (capacitance only) with the other seven leaves as schematics. model/hulref.sv is a
real-number SystemVerilog model of VREF for the chip's mixed-signal simulations, fitted to the
transistors at each corner, and doc/datasheet.rst is the datasheet.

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

hulref has no synthesised logic. The non-overlap generator hulref_phase is transistors like
every other leaf, so the project has no OpenROAD flow, no logic bench and no logic fault.

hulref_phase makes the input chopper's phases ph1 and ph2 (with a gap of 20 to 40 ns between
them over the corners and crossings, from the phase bench in CI and `make crossings`) and the output chopper's drive sw and swb, which cross in
the middle of each gap. The phases follow the level of clk, so a clk duty D moves the chopped
VREF by about (2D - 1) times the unchopped offset at VREF. At the ends of the stated range that
is 1 % of it. `make chopduty` runs both ends over four mismatch samples: the sample with
17.7 mV of unchopped offset moves by 0.19 mV, and the worst figure is -0.30 mV at a duty of
50.5 %. At the 3-sigma unchopped offset (31.8 mV) the duty term alone is about 0.32 mV.

## Trim

Measure VREF at 27 C and 3.3 V with code 16 in the 1.2 V range, then run

    python3 -m hulref.trim 1.2034

which prints the code for the part (here `code = 12`) and whether it was clamped at an end of
the range. The same code serves both ranges, since the buffer doubles the same VTRIM in the
2.4 V range. One code moves VREF by about 0.85 mV at 1.2 V.

## Layout

hulref_core is drawn by layout/hulref_core.tcl from the kit's Magic device generators, with
boxes, paint and vias for the wiring: the 5 x 5 PNP array (Q1 in the centre, the eight Q2 units
around it, sixteen dummies), the 67 res_high_po units of R1, R2 and R3 in one row (R1 and R2
interdigitated unit by unit, R3 in the centre, a dummy at each end), the input pair as a
common-centroid quad of W=8 halves in one n-well tied to tail, and the four input switches
beside it. The drawn area is 160.21 x 70.56 um (11,304 um2), as signoff measures it.
signoff/hulref_core.toml holds it to zero DRC errors (KLayout's deck and Magic's full rules), an
LVS match and the row core_vtrim_code16, and the planted layout fault (one Q2 emitter tied to
the dummies) must be caught by LVS. `make layout` writes build/layout/hulref_core.gds and
`make layout-plot` the picture below.

![hulref_core layout](doc/hulref_core_layout.png)

## Results

Every figure below comes from the `signoff run` of each configuration in signoff/ that .ci/run
made on a clean clone, with the circuit as committed here: the extracted core (capacitance
only) and the other leaves as schematics. Worst is the figure furthest towards its limit over
the corners, ranges and mismatch samples that the row asks for, and the margin is its distance
from the nearer limit. The rows from phase_overlap to startup_release are the project's own, and
core_vtrim_code16 is the drawn core's row in signoff/hulref_core.toml.

| row | worst | limit | margin | unit | where | status |
|---|---|---|---|---|---|---|
| vref_error_trimmed | 0.6093 | at most 1 | 0.391 | % | slow_cold range_sel=1 sample 8 | met |
| tc_box | 15.03 | at most 40 | 25 | ppm/C | tt range_sel=0 | met |
| tc_box_mismatch (stretch) | 30.24 | at most 60 | 29.8 | ppm/C | tt range_sel=0 sample 8 | met |
| offset_chopped_3sigma | -0.4565 | -1 to 1 | 0.543 | mV | tt range_sel=0, 3sigma of 16 samples | met |
| offset_chopped_samples | 0.4136 | -1 to 1 | 0.586 | mV | tt range_sel=0 sample 13 | met |
| offset_chopped_corners | -0.07378 | -1 to 1 | 0.926 | mV | fast_hot range_sel=0 | met |
| offset_unchopped_3sigma (stretch) | 31.84 | -1 to 1 | -30.8 | mV | tt range_sel=0, 3sigma of 16 samples | missed, printed |
| ripple | 0.03769 | at most 0.15 | 0.112 | % of VREF p-p | tt range_sel=1 sample 13 | met |
| ripple_corners | 0.004575 | at most 0.15 | 0.145 | % of VREF p-p | fast_hot range_sel=0 | met |
| psrr_1khz | 52.16 | at least 45 | 7.16 | dB | slow_cold range_sel=1 | met |
| startup | 0.2368 | at most 1 | 0.763 | ms | slow_cold ramp=1e-05 range_sel=1 | met |
| supply_current | 69.65 | at most 120 | 50.3 | uA | tt range_sel=0 | met |
| noise (stretch, estimate from .noise) | 95.35 | at most 50 | -45.3 | uVrms | fast_hot range_sel=0 | missed, printed |
| trim_step | 0.1979 | at most 0.2 | 0.0021 | % of RPTAT | slow_cold | met |
| trim_span_low | 3.026 | at least 3 | 0.026 | % of RPTAT | fast_hot | met |
| trim_span_high | 3.026 | at least 3 | 0.0259 | % of RPTAT | fast_hot | met |
| model_vref_1v2 | 1.531 | at most 2 | 0.469 | mV | fast_hot | met |
| model_vref_2v4 | 3.088 | at most 4 | 0.912 | mV | fast_hot | met |
| function_typical | 0.03325 | -1 to 1 | 0.967 | % | tt range_sel=0 | met |
| function | 0.2489 | -2 to 2 | 1.75 | % | fast_hot range_sel=0 | met |
| core_loop_pm | 80.85 | at least 45 | 35.9 | deg | tt | met |
| core_loop_gm | 39.96 | at least 10 | 30 | dB | fast_hot | met |
| buffer_loop_pm | 58.58 | at least 45 | 13.6 | deg | fast_hot range_sel=1 | met |
| buffer_loop_gm | 19.2 | at least 10 | 9.2 | dB | fast_hot range_sel=1 | met |
| phase_overlap | 0.038 | at most 3 | 2.96 | ns | tt | met |
| phase_margin | 14.83 | at least 5 | 9.83 | ns | fast_hot | met |
| sink_drain_slow_cold | 0.6517 | 0.61 to 0.99 | 0.0417 | V | slow_cold range_sel=0 | met |
| sink_drain_fast_hot | 1.103 | 0.93 to 1.33 | 0.173 | V | fast_hot range_sel=0 | met |
| startup_release | 0.01518 | at most 0.3 | 0.285 | V | tt range_sel=0 sample 20 | met |
| core_vtrim_code16 | 0.2515 | -1 to 1 | 0.748 | % | fast_hot range_sel=0 | met |

At tt with no mismatch, code 16 gives 1.2005 V at 27 C and the trim routine picks code 15. The
core loop crosses at 5.4 to 7.8 kHz over the corners, and the buffer loop at 283 to 482 kHz.
The residual offset at VREF is 0.46 mV at 3 sigma over 16 samples (mean -0.02 mV, sigma
0.145 mV), beside an unchopped offset of 31.8 mV at 3 sigma. The model's largest difference
from the transistors is at 85 C, 3.0 V and code 31 at every corner (doc/failures.rst, "Supply
sensitivity at 85 C and 3.0 V").

Two planted circuit faults, each a patch in tests/faults that signoff applies to a copy, must
make their row fail. With the trim bits reversed, trim_step fails. With the 2.4 V range's
feedback taken one unit up the divider, function_typical reads -2.35 % in the 2.4 V range
(+0.030 % without the fault) in the CI run above. The model bench, run outside CI on a patched
copy at tt (`signoff sim signoff/hulref.toml model --corner tt --samples 0`, extracted core,
other leaves schematic), fits k_range_2v4 at 1.9523 against 1.9999, while its comparison rows
stay met because the model follows the faulty circuit.

Outside CI, `make crossings` runs each block's shortest bench at four crossings of the
specification's ranges (doc/crossings.rst, all rows met), and `make chopduty` runs the clock
duty row at both ends of the stated duty over four mismatch samples (last run: met, worst
-0.305 mV at 50.5 %, sample 3, extracted core). `make characterise` runs the clock stop, the DC
load, a 10 uA load step and a restart after a supply dip at the three corners
(doc/characterisation.rst, SIGNOFF PASS on its own rows), `make model-sweep` runs the fitted
model over every code, temperature and supply (doc/model_sweep.rst), and `make plots` makes the
datasheet's curves.

## CPU time

The minutes below are the summed run times of each bench in the first of three .ci/run passes on
clean clones of the committed circuit, with one single-threaded ngspice run a core and eight at
a time. Three passes took 39.5, 35.8 and 36.7 minutes of wall time on 8 cores (292, 268 and
270 CPU-minutes) and gave the same figures. Before the model bench and the second fault were added,
two passes took 27 and 28 minutes and 201 CPU-minutes. The same benches now took 44 % more CPU
time (chop 87.6 to 123.5 minutes, trim 60.6 to 102.1), while the additions cost 2.8 minutes.
The trim bench's run at tt took 30 s alone on the idle machine against 40.5 s in CI, so eight
runs at a time slow each other down on this machine. The plan's 30-minute target is missed by
the wall time.

| bench | runs | CPU minutes |
|---|---|---|
| chop | 38 | 123.5 |
| trim | 145 | 102.1 |
| startup | 12 | 54.2 |
| func | 6 | 5.0 |
| model | 3 | 1.2 |
| codes | 3 | 0.9 |
| phase, iq, opbias | 7 | 1.8 |
| psrr, noise, coreloop, bufloop | 18 | 0.7 |
| planted fault trim bits reversed (codes at 3 corners) | 3 | 1.2 |
| planted fault range tap one off (func at tt, both ranges) | 2 | 1.6 |
| hulref_core: core bench, DRC, LVS, extraction, layout fault | 3 | 0.2 |
| total | 240 | 292 |

## Build and check

The project needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog 13 (iverilog and vvp),
Python 3.11 with NumPy and pytest (and matplotlib for `make plots` only), the SKY130 PDK under
$PDK_ROOT, and `signoff`, the sign-off tool installed on the design machines.
`signoff run` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is
signed off. While any row stands in signoff/pending the verdict is SIGNOFF OPEN.

    make demo           # whole circuit at tt: VREF at code 16, then the trim code and VREF after trim in both ranges
    make test           # pytest, the core layout, then signoff run on each configuration in signoff/
    make layout         # the core's GDS in build/layout
    make crossings      # each block's shortest bench at four crossings of the ranges
    make characterise   # clock stop, DC load, load step and restart at the three corners
    make model-sweep    # the fitted model over every code, -40 to 85 C, 3.0 to 3.6 V, both ranges
    make plots          # the datasheet's curves in doc/
    make chopduty       # the residual offset at both ends of the clock duty

`make trim-cell` regenerates cells/hulref_trim.spice with hulref/gen_trim.py, which typed out
that netlist. .ci/run installs the Python packages, checks the tools, runs `make test` and
prints signoff/pending.

## Status

| item | status |
|---|---|
| all eight leaves and the top level as transistors | work at every corner and at four crossings |
| hulref_core layout, extraction, its analog configuration | drawn, DRC and LVS clean, extracted into every row |
| every binding row | met in CI, figures above |
| real-number model and its bench | model_vref rows met at the three corners in CI |
| planted faults: trim bits reversed (trim_step), range tap one off (function_typical), Q2 emitter on the dummies (LVS) | caught in CI |
| datasheet | doc/datasheet.rst, with its curves |
| stretch rows noise and offset_unchopped_3sigma | missed, printed, listed in signoff/pending |
| other blocks drawn | not yet |
