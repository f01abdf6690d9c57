# hulref

hulref is a chopper-stabilised CMOS bandgap reference for a 3.3 V microcontroller on SKY130. A
Kuijk core on pnp_05v5 substrate diodes (1:8) and res_high_po resistors is regulated by a
folded-cascode amplifier whose input pair, folding sinks and mirror sit between an input and an
output chopper. A 5-bit tap on RPTAT trims the PTAT share of the output, and a two-stage Miller
buffer delivers VREF = 1.2 V or 2.4 V into 100 pF for the ADC and comparators. Its main figure
is the output error after one trim at 27 C, over 3.0 to 3.6 V and -40 to 85 C.

Every block is hand-written SPICE on g5v0d10v5 MOS, pnp_05v5_W0p68L0p68, res_high_po and
cap_mim_m3_1, one leaf a file in cells/. No block is drawn yet, so every figure below comes from
the schematic.

## Block diagram

```
         vdd
          |
   +------+-------+  gate   +-----------------+
   | hulref_bias  |<--------| hulref_ota      |<-- ph1 ph1b ph2 ph2b -- hulref_phase <-- clk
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

The phases follow the level of clk, so a clk duty error D - 0.5 moves the chopped VREF by about
(2D - 1) times the unchopped offset at VREF. The duty limit keeps that below the offset budget.

## Trim

Measure VREF at 27 C and 3.3 V with code 16 in the 1.2 V range, then run

    python3 -m hulref.trim 1.2034

which prints the code for the part (here `code = 12`) and whether it was clamped at an end of
the range. The same code serves both ranges, since the buffer doubles the same VTRIM in the
2.4 V range. One code moves VREF by about 0.85 mV at 1.2 V.

## Results

RESULTS_TABLE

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
