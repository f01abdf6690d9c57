# hulref

hulref is a chopper-stabilised CMOS bandgap reference for a 3.3 V microcontroller on SKY130. A
Kuijk core on pnp_05v5 substrate diodes (1:8) and res_high_po resistors is regulated by a
folded-cascode amplifier whose input pair, folding sinks and mirror sit between an input and an
output chopper. A 5-bit tap on RPTAT trims the PTAT share of the output, and a two-stage Miller
buffer delivers VREF = 1.2 V or 2.4 V into 100 pF for the ADC and comparators. Its main figure
is the output error after one trim at 27 C, over 3.0 to 3.6 V and -40 to 85 C. With en low it
draws a few nanoamperes and holds VREF at 0 V, and with clkdiv high it takes a 400 kHz clock of
any duty from 25 to 75 % in place of a 200 kHz clock of 50 +/- 0.5 %.

Every block is SPICE on g5v0d10v5 MOS, pnp_05v5_W0p68L0p68, res_high_po and cap_mim_m3_1, one
leaf a file in cells/. cells/hulref_trim.spice is typed out by hulref/gen_trim.py. The unit
resistor strings of cells/hulref_core.spice were first typed out by a short script that is not
kept, and the file has been edited by hand since. The other leaves are hand-written. Every
leaf is drawn by its own Magic script in layout/, and layout/hulref.tcl assembles them into the
macro with its LEF. Every row of the sign-off simulates the leaves' extractions (capacitance
only), and the macro's own row simulates the whole macro extracted flat with its wiring.
model/hulref.sv is a real-number SystemVerilog model of VREF for the chip's mixed-signal
simulations, fitted to the transistors at each corner, and doc/datasheet.rst is the datasheet.

## Block diagram

```
         vdd
          |
   +------+-------+  gate   +-----------------+
   | hulref_bias  |<--------| hulref_ota      |<-- sw swb ------------- hulref_phase <-- clk clkdiv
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

en reaches hulref_bias, hulref_startup, hulref_buffer and hulref_phase, and is left out of the
diagram.

## Signals

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | supply |
| vss | supply | 0 V | ground and substrate |
| clk | input | vdd, 200 or 400 kHz | chopper clock: 200 kHz at 50 +/- 0.5 % duty with clkdiv low, 400 kHz at 25 to 75 % with clkdiv high |
| en | input | vdd, static | high is on; low powers hulref down and pulls vref to vss |
| clkdiv | input | vdd, static | high divides clk by two ahead of the phase generator |
| trim0 to trim4 | input | vdd, static | trim code, trim0 is the LSB, code 16 is the centre |
| range_sel | input | vdd, static | low selects 1.2 V, high selects 2.4 V |
| vref | output | 1.2 or 2.4 V | buffered reference, up to 100 pF, no DC load |

hulref has no synthesised logic. The non-overlap generator hulref_phase is transistors like
every other leaf, so the project has no OpenROAD flow, no logic bench and no logic fault.

hulref_phase makes the input chopper's phases ph1 and ph2 (with a gap of 41 to 43 ns between
them over the corners, from the phase bench in CI on the drawn phase generator) and the
output chopper's drive sw and swb, which cross in the middle of each gap. With clkdiv low the
phases follow the level of clk, so a clk duty D moves the chopped VREF by about (2D - 1) times
the unchopped offset at VREF, which at the ends of the stated duty is 1 % of it. With clkdiv
high a toggle flip-flop on clk's rising edge takes the place of the clock right after the
Schmitt trigger, so each chopper phase lasts exactly one clk period whatever its duty. The
flip-flop is cleared while en or clkdiv is low, and an AOI22 that replaces the former input
inverter selects the clock, so the normal path is as long as before. `make chopduty` runs both
modes over four mismatch samples (figures under Results).

With en low every block stops: the pass device's gate and the PMOS biases go to vdd, the NMOS
biases to vss, the start-up's kick net is held low, clk is gated inside the Schmitt trigger and
ph1 and ph2 are held low, and an NMOS switch pulls vref to vss. When en rises the start-up runs
as at power-on. Each of hulref_bias, hulref_startup and hulref_buffer makes its own enb, and
hulref_phase takes en directly.

## Trim

Measure VREF at 27 C and 3.3 V with code 16 in the 1.2 V range, then run

    python3 -m hulref.trim 1.2034

which prints the code for the part (here `code = 12`) and whether it was clamped at an end of
the range. The same code serves both ranges, since the buffer doubles the same VTRIM in the
2.4 V range. One code moves VREF by about 0.85 mV at 1.2 V.

## Layout

Each leaf is one Magic script, layout/hulref_LEAF.tcl, that places the kit's device generators
(`magic::gencell sky130::...`) and draws the wiring with boxes, paint and vias. layout/draw.tcl
holds the few helpers they share (rectangles, vias, placing a generated device or a transistor
by its diffusion centre, pin labels). The core's track assignment is the only automatic wiring.
Every port is labelled on metal in the leaf's top cell, and so is every inner net that a bench
sets or probes (xota.out and xota.rf1 to rf9 for the chop bench's .ic, xstart.kick for the trim
bench's start-up check).

| leaf | what is matched and how | size (um) | area (um2) |
|---|---|---|---|
| hulref_core | 5 x 5 PNP array (Q1 in the centre, eight Q2 around it, sixteen dummies); R1, R2 and R3 in one row of 67 res_high_po units, R1 and R2 interdigitated unit by unit, R3 in the centre, a dummy at each end; input pair as a common-centroid quad of W=8 halves in one n-well on tail; the four input switches beside it | 160.21 x 70.56 | 11,304 |
| hulref_ota | sink and mirror degeneration strings (334 and 445 kohm, L=240 units) in two rows, each pair laid ABBA with a dummy at each end; sinks, mirror and NMOS cascodes in ABBA halves, PMOS cascodes side by side; output chopper mirror-symmetric with equal, shielded sw and swb buses; Cc and Cf as MIM arrays beside the amplifier | 196.92 x 249.68 | 49,167 |
| hulref_buffer | input pair as an ABBA quad of its W=10 halves in one n-well on tail; mirror pair side by side; Cc1 and Cc2 as MIM arrays | 120.28 x 103.30 | 12,425 |
| hulref_range | the two 41-unit halves of the divider interdigitated unit by unit, a dummy at each end, feedback select beside mid | 215.43 x 33.56 | 7,230 |
| hulref_trim | the 31 segments in one row in code order with a dummy at each end, taps taken at the contact heads, the switch tree below | 223.34 x 46.31 | 10,343 |
| hulref_bias | the pass device and its three copies side by side, each in its own well tied to its source, with their 22 degeneration units (0.35 x 40) in one row with a dummy at each end; the 1.41 x 240 strings of the vbn, vbnc and vbpc diodes in one row with end dummies; diodes, bias mirrors and power-down switches in two rows | 128.26 x 249.78 | 32,037 |
| hulref_startup | an NMOS row (sense mirror, kick clamp, inverters, kick device) under a PMOS row with the four series pull-ups as one four-finger device | 129.31 x 16.30 | 2,108 |
| hulref_phase | four tiers of guarded MOS rows on met2 channels; the Schmitt trigger with the divider beside it; the two NAND, split and driver paths, the two delay chains and the output chopper's delays drawn as mirror images about one axis, with sw and swb drivers mirrored and f1, f2 and q, qb swapping tracks so that their wires match | 105.30 x 68.60 | 7,224 |

The areas are the layouts' bounding boxes as signoff measures them. The bias is as tall as its
240 um strings, which leaves about 78 x 138 um of it empty above its transistors, so folding
those strings is where the macro would shrink first.

Each leaf has its own analog configuration, signoff/hulref_LEAF.toml, which brings the other
seven leaves in as schematics and holds the leaf to zero DRC errors (KLayout's deck and Magic's
full rules), an LVS match and one row of its own at the three corners: core_vtrim_code16,
ota_core_loop_pm, buffer_drawn_loop_pm (both ranges), range_function_2v4, trim_drawn_step,
bias_psrr_1khz (both ranges), startup_drawn and phase_drawn_margin. The planted layout fault
(one Q2 emitter tied to the dummies) must be caught by the core's LVS.

The macro, layout/hulref.tcl, reads the eight leaves' GDS, places them by their bounding boxes
and draws every net between them on met2 and met3, with vdd and vss straps across the whole
width and up its height. It is 396.40 x 476.71 um (188,968 um2, 0.189 mm2). The start-up
stands on its side beside the bias, so that sense and the amplifier's gate line stay short, and
the phase generator is turned half round under the strap band, its clock inputs facing the
right edge and away from the core's input pair. signoff/hulref_top.toml lists the macro alone,
so that its extraction is the whole circuit flat with the wiring between the leaves, and holds
it to zero DRC errors, an LVS match against the top level and its leaves, its LEF and the row
macro_function in both ranges at the three corners. The pins are on the macro's edge:

| pin | edge | metal |
|---|---|---|
| vdd, vss | left | met2 |
| trim0 to trim4, vref | bottom | met3 |
| en, range_sel, clk, clkdiv | right | met2 |

`make layout` writes every leaf's GDS, then the macro's GDS and its LEF (Magic's `lef write`),
to build/layout, and `make layout-plot` draws the core, the amplifier and the macro below.

![hulref macro layout](doc/hulref_layout.png)

![hulref_core layout](doc/hulref_core_layout.png)

![hulref_ota layout](doc/hulref_ota_layout.png)

## Results

Every figure below comes from the `signoff run` of each configuration in signoff/ that .ci/run
made on a clean clone, with the circuit as committed here: every leaf extracted from its layout
(capacitance only) in signoff/hulref.toml, each leaf's own configuration with the other leaves
as schematics, and the whole macro extracted flat in signoff/hulref_top.toml. Worst is the
figure furthest towards its limit over the corners, ranges and mismatch samples that the row
asks for, and the margin is its distance from the nearer limit. model_k_range_2v4 and the rows
from phase_overlap to offset_chopped_3sigma_low_supply_hot are the project's own, the eight
rows after them are the leaves' own rows in signoff/hulref_LEAF.toml, and the last is the
macro's.

| row | worst | limit | margin | unit | where | status |
|---|---|---|---|---|---|---|
| vref_error_trimmed | 0.5285 | at most 1 | 0.472 | % | fast_hot range_sel=1 sample 18 | met |
| tc_box | 15.14 | at most 40 | 24.9 | ppm/C | tt range_sel=0 | met |
| tc_box_mismatch (stretch) | 36.54 | at most 60 | 23.5 | ppm/C | tt range_sel=0 sample 20 | met |
| offset_chopped_3sigma | -0.5785 | -1 to 1 | 0.421 | mV | tt range_sel=0, 3sigma of 16 samples, leaves extracted apart | met |
| offset_chopped_samples | -0.3345 | -1 to 1 | 0.665 | mV | tt range_sel=0 sample 8, leaves extracted apart | met |
| offset_chopped_corners | -0.07363 | -1 to 1 | 0.926 | mV | fast_hot range_sel=0, leaves extracted apart | met |
| offset_unchopped_3sigma (stretch) | -26.84 | -1 to 1 | -25.8 | mV | tt range_sel=0, 3sigma of 16 samples | missed, printed |
| ripple | 0.02816 | at most 0.15 | 0.122 | % of VREF p-p | tt range_sel=1 sample 15, leaves extracted apart | met |
| ripple_corners | 0.004321 | at most 0.15 | 0.146 | % of VREF p-p | fast_hot range_sel=0, leaves extracted apart | met |
| psrr_1khz | 52.1 | at least 45 | 7.1 | dB | slow_cold range_sel=1 | met |
| startup | 0.1981 | at most 1 | 0.802 | ms | slow_cold ramp=1e-05 range_sel=1 | met |
| supply_current | 70.09 | at most 120 | 49.9 | uA | tt range_sel=0 | met |
| noise (stretch) | 103.8 | at most 50 | -53.8 | uVrms | fast_hot range_sel=0 | missed, printed |
| trim_step | 0.1979 | at most 0.2 | 0.0021 | % of RPTAT | slow_cold | met |
| trim_span_low | 3.026 | at least 3 | 0.026 | % of RPTAT | fast_hot | met |
| trim_span_high | 3.026 | at least 3 | 0.0259 | % of RPTAT | fast_hot | met |
| model_vref_1v2 | 0.1659 | at most 2 | 1.83 | mV | slow_cold | met |
| model_vref_2v4 | 0.3173 | at most 4 | 3.68 | mV | slow_cold | met |
| function_typical | 0.03062 | -1 to 1 | 0.969 | % | tt range_sel=1 | met |
| function | 0.2541 | -2 to 2 | 1.75 | % | fast_hot range_sel=0 | met |
| core_loop_pm | 78.24 | at least 45 | 33.2 | deg | tt | met |
| core_loop_gm | 35.69 | at least 10 | 25.7 | dB | fast_hot | met |
| buffer_loop_pm | 59.35 | at least 45 | 14.4 | deg | fast_hot range_sel=1 | met |
| buffer_loop_gm | 18.86 | at least 10 | 8.86 | dB | fast_hot range_sel=1 | met |
| model_k_range_2v4 | 2 | 1.99 to 2.01 | 0.00988 | V/V | fast_hot | met |
| phase_overlap | 0.135 | at most 3 | 2.87 | ns | slow_cold | met |
| phase_margin | 18.14 | at least 5 | 13.1 | ns | slow_cold | met |
| sink_drain_slow_cold | 0.652 | 0.61 to 0.99 | 0.042 | V | slow_cold range_sel=0 | met |
| sink_drain_fast_hot | 1.104 | 0.93 to 1.33 | 0.174 | V | fast_hot range_sel=0 | met |
| startup_release | 0.01539 | at most 0.3 | 0.285 | V | tt range_sel=0 sample 19 | met |
| pd_current | 0.007595 | at most 0.1 | 0.0924 | uA | fast_hot clock=2 range_sel=0 | met |
| pd_vref | 0.01154 | at most 10 | 9.99 | mV | fast_hot clock=0 range_sel=0 | met |
| pd_switch_leakage | 15.13 | at most 1000 | 985 | pA | fast_hot clock=0 range_sel=1 | met |
| wake | 0.221 | at most 1 | 0.779 | ms | slow_cold range_sel=1 restart=0 | met |
| wake_restart | 0.2053 | at most 1 | 0.795 | ms | slow_cold range_sel=0 restart=1 | met |
| clkdiv_phase_asymmetry | 0.04778 | at most 0.05 | 0.00222 | % | slow_cold | met |
| clkdiv_phase_overlap | 0.134 | at most 3 | 2.87 | ns | slow_cold | met |
| clkdiv_phase_margin | 18.12 | at least 5 | 13.1 | ns | slow_cold | met |
| psrr_1khz_low_supply_hot | 52.34 | at least 45 | 7.34 | dB | slow_cold range_sel=1 temp=85 vdd=3.0 | met |
| offset_chopped_3sigma_low_supply_hot | -0.5892 | -1 to 1 | 0.411 | mV | fast_hot range_sel=0 temp=85 vdd=3.0, 3sigma of 16 samples, leaves extracted apart | met |
| core_vtrim_code16 | 0.256 | -1 to 1 | 0.744 | % | fast_hot range_sel=0 | met |
| ota_core_loop_pm | 78.18 | at least 45 | 33.2 | deg | tt | met |
| buffer_drawn_loop_pm | 60.25 | at least 45 | 15.2 | deg | fast_hot range_sel=1 | met |
| range_function_2v4 | 0.2499 | -2 to 2 | 1.75 | % | fast_hot range_sel=1 | met |
| trim_drawn_step | 0.1979 | at most 0.2 | 0.0021 | % of RPTAT | slow_cold | met |
| bias_psrr_1khz | 53.31 | at least 45 | 8.31 | dB | slow_cold range_sel=1 | met |
| startup_drawn | 0.1879 | at most 1 | 0.812 | ms | slow_cold ramp=1e-05 range_sel=0 | met |
| phase_drawn_margin | 18.23 | at least 5 | 13.2 | ns | slow_cold | met |
| macro_function | 0.2491 | -2 to 2 | 1.75 | % | fast_hot range_sel=0 | met |


At tt with no mismatch, code 16 gives 1.2005 V at 27 C and the trim routine picks code 15. The
core loop crosses at 6.6 to 9.4 kHz over the corners, and the buffer loop at 271 to 462 kHz.
The residual offset at VREF is 0.58 mV at 3 sigma over 16 samples (mean -0.07 mV, sigma
0.17 mV), beside an unchopped offset of 26.8 mV at 3 sigma, and -0.049 mV at tt without
mismatch. At 3.0 V and 85 C together the supply rejection is 52.3 to 59.0 dB over the three
processes and both ranges, and the residual with fast transistors 0.59 mV at 3 sigma (rows
psrr_1khz_low_supply_hot and offset_chopped_3sigma_low_supply_hot; doc/failures.rst, "Amplifier
output cascode out of saturation at 3.0 V and 85 C"). The model's largest difference from the
transistors is 0.17 mV in the 1.2 V range and 0.32 mV in the 2.4 V range, both at slow_cold.

In clkdiv mode the two chopper phases differ by at most 0.0478 % of the chopper period, at
slow_cold, against 0.05 %. That is 2.4 ns of the 5 us period, and it comes from the drawn phase
generator's wiring (0.0077 % with it as schematic; doc/failures.rst, "Divider phase asymmetry
in the drawn phase generator"), so this row has little margin left. The macro's extraction
carries 5.6 pF of wiring in all, 545 fF of it on the pass gate, and its output error at code 16
is within 0.009 % (0.1 mV at 1.2 V) of the same figure with the leaves extracted apart.

With en low the supply current is at most 7.6 nA (fast_hot, every clock case), VREF is at most 12 uV
50 us after en falls, and each power-down switch leaks at most 15 pA at 85 C while en is high.
From en rising, VREF is within 0.1 % of its final average after 0.166 to 0.221 ms, and after
0.146 to 0.205 ms from the last rise when en drops for 10 us during a start-up.

Four planted circuit faults, each a patch in tests/faults that signoff applies to a copy, must
make their row fail, and in the CI run above each did:

| fault | row | with the fault | without |
|---|---|---|---|
| trim bits reversed | trim_step | 5.91 % of RPTAT | 0.198 |
| 2.4 V range feedback one unit up the divider, in the schematic and the drawn divider | function_typical | -2.35 % (2.4 V range) | +0.031 |
| the same patch | model_k_range_2v4 | 1.9522 at every corner | 1.9999 |
| start-up kick left enabled with en low, in the schematic and the drawn start-up | pd_current | 14.1 to 18.9 uA | 0.0076 |

The layout fault (one Q2 emitter on the dummies) must make LVS fail in signoff/hulref_core.toml,
and it did.

Outside CI, `make crossings` runs each block's shortest bench at four crossings of the
specification's ranges (doc/crossings.rst, all rows met before the modes were added), and `make
chopduty` runs the residual offset at both ends of the stated duty with clkdiv low and at 30
and 70 % of a 400 kHz clock with clkdiv high, over four mismatch samples (SIGNOFF PASS with
only the core drawn, worst -0.232 mV at 49.5 % and -0.189 mV in clkdiv mode, sample 4;
doc/datasheet.rst, Clock). `make characterise` runs the clock stop, the DC load, a 10 uA load
step and a restart after a supply dip at the three corners (doc/characterisation.rst, SIGNOFF
PASS on its own rows before the modes were added), `make model-sweep` runs the fitted model over
every code, temperature and supply (doc/model_sweep.rst), and `make plots` makes the datasheet's
curves. The sweeps now simulate every leaf extracted, as CI does, except `make plots`, whose
noise split groups the amplifier's sources by their schematic names and which keeps only the
core drawn. None of these targets was rerun after the last seven leaves were drawn or after the pass
device's degeneration units were shortened to 0.35 x 40, so their figures are those of the
earlier circuit.

## CPU time

The .ci/run pass on commit fcd635c, whose circuit, benches and layout are those of b033b98, ran
on a clean clone with nothing else running on the machine. It took 56 minutes of wall time on 8
cores and 373.5 CPU-minutes of simulation by its run folders' file times; DRC, LVS, extraction
and LEF are left out, and the model's three runs are not measured since their folders hold no
deck. Every row of the Results table reads the same in this pass and in the pass on b033b98.
That is over the 200 CPU-minutes that this revision allows (signoff/pending, ci_cpu), and about
187 minutes of simulation on a 2-core machine, over CI's 120.

The machine runs slower than in the last revision's pass: on the day of the pass on b033b98 one
trim run of the circuit before this revision took 0.9 minutes alone, against 0.56 minutes in
the last revision's pass. Scaled to the last revision's speed from calibration runs made then
(eight trim and eight chop runs at tt, alone), this revision's simulation comes to about 252
CPU-minutes, or about 126 minutes on 2 cores.

The chop transient now stops at 150 us instead of 175 us (doc/failures.rst, "Chop tolerances
that move the residual"), which saves about 14 % of each chop run and pays for part of the 16
chop runs of offset_chopped_3sigma_low_supply_hot. Cuts measured in the last revision and not
taken: a largest chop step of 100 ns instead of 20 ns (about 15 % of chop, figures within
0.9 uV on the earlier circuit), and a longer largest step in the start-up and wake-up benches,
which moved VREF's final average by up to 0.16 mV. The trim bench's operating points still end
in dynamic gmin stepping from zero, since Newton does not converge on the whole circuit.

| bench | runs | CPU minutes in the pass on fcd635c |
|---|---|---|
| trim | 145 | 110.9 |
| chop | 54 | 126.1 |
| startup | 12 | 55.4 |
| wake | 9 | 18.5 |
| func | 6 | 9.7 |
| pd | 15 | 3.9 |
| phase | 3 | 3.2 |
| codes | 3 | 2.1 |
| iq, opbias | 4 | 2.1 |
| model | 3 | not measured (its folders hold no deck) |
| psrr, noise, coreloop, bufloop | 24 | 2.8 |
| planted faults (codes, func, pd; the model fault not measured) | 17 | 11.7 |
| leaves' own configurations | 30 | 15.7 |
| hulref_top: func on the macro | 6 | 11.2 |
| total | 328 without the model's | 373.5 |

## Build and check

The project needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog 13 (iverilog and vvp),
Python 3.11 with NumPy and pytest (and matplotlib for `make plots` only), the SKY130 PDK under
$PDK_ROOT, and `signoff`, the sign-off tool installed on the design machines. Install the
Python packages before the first `make test`:

    python3 -m pip install -r requirements.txt

`signoff run` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is
signed off. While any row stands in signoff/pending the verdict is SIGNOFF OPEN.

    make demo           # whole circuit at tt: VREF at code 16, then the trim code and VREF after trim in both ranges
    make test           # pytest, the layouts, then signoff run on each configuration in signoff/
    make layout         # every drawn leaf's GDS in build/layout
    make crossings      # each block's shortest bench at four crossings of the ranges
    make characterise   # clock stop, DC load, load step and restart at the three corners
    make model-sweep    # the fitted model over every code, -40 to 85 C, 3.0 to 3.6 V, both ranges
    make plots          # the datasheet's curves in doc/
    make chopduty       # the residual offset at both ends of the clock duty, and in clkdiv mode

`make trim-cell` regenerates cells/hulref_trim.spice with hulref/gen_trim.py, which typed out
that netlist. .ci/run installs the Python packages from requirements.txt, checks the tools,
runs `make test` and prints signoff/pending.

## Status

| item | status |
|---|---|
| all eight leaves and the top level as transistors | work at every corner in CI, and at four crossings before the modes were added and the leaves drawn |
| every leaf drawn | DRC and LVS clean, each with its own row met at the three corners, extracted into every row of signoff/hulref.toml |
| the macro with its LEF | DRC, LVS, LEF and macro_function pass in signoff/hulref_top.toml, 396.40 x 476.71 um |
| every binding row | met in CI, figures above |
| power-down (en) and clock divider (clkdiv) | rows pd_current, pd_vref, pd_switch_leakage, wake, wake_restart and clkdiv_phase rows met at every corner in CI; clkdiv_phase_asymmetry with 0.0022 % of margin at slow_cold |
| real-number model and its bench | model_vref rows met at the three corners in CI |
| planted faults: trim bits reversed (trim_step), range tap one off in the schematic and the drawn divider (function_typical and model_k_range_2v4), start-up kick in power-down in the schematic and the drawn start-up (pd_current), Q2 emitter on the dummies (LVS) | caught in CI |
| sign-off CPU time | 373.5 CPU-minutes and 56 minutes of wall time in the pass on fcd635c (see CPU time); the 200-minute limit and the 150-minute aim are missed, and a 2-core machine would need about 187 minutes against CI's 120, listed in signoff/pending |
| datasheet | doc/datasheet.rst, with its curves |
| stretch rows noise and offset_unchopped_3sigma | missed, printed, listed in signoff/pending |
