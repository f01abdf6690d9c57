hulref datasheet
================

hulref is a chopper-stabilised CMOS bandgap reference for a 3.3 V microcontroller on SKY130. It
delivers a buffered 1.2 V or 2.4 V reference (VREF) into up to 100 pF for the chip's ADC and
comparators, from a supply of 3.0 to 3.6 V over -40 to 85 C. A Kuijk core on pnp_05v5 substrate
diodes (1:8) is regulated by a folded-cascode amplifier whose input pair, folding sinks and
mirror sit between an input and an output chopper, so their offset reaches VREF only as a small
residual and a ripple. A 5-bit tap on the PTAT resistor is set once per part from one
measurement at 27 C, and a two-stage buffer copies the tap (1.2 V range) or doubles it (2.4 V
range).

Every figure below comes from ngspice on the kit's transistor models. All eight leaves are
drawn, and CI simulates them as extracted from their layouts (capacitance only), and the row
macro_function the whole macro extracted flat with the wiring between the leaves. Some runs
were made before the last leaves were drawn, and each run in the table of runs below names the
view it used. The model rows compare the real-number model with the same circuit.

Pins
----

The pins sit on the macro's edge as its LEF gives them (build/layout/hulref.lef, written by
``make layout``), with the origin at the macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 34 16 10

   * - pin
     - direction
     - domain
     - description
     - edge and place (um)
     - metal
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - supply
     - left, y 211.63 to 214.63
     - met2
   * - vss
     - supply
     - 0 V
     - ground and substrate
     - left, y 207.13 to 210.13
     - met2
   * - clk
     - input
     - vdd, 200 or 400 kHz
     - chopper clock: 200 kHz at a duty of 50 +/- 0.5 % with clkdiv low, or 400 kHz at a duty
       of 25 to 75 % with clkdiv high
     - right, y 142.53 to 142.93
     - met2
   * - en
     - input
     - vdd, static
     - high is on, low powers hulref down and pulls vref to vss
     - right, y 82.50 to 82.90
     - met2
   * - clkdiv
     - input
     - vdd, static
     - high divides clk by two ahead of the phase generator
     - right, y 143.13 to 143.53
     - met2
   * - trim0 to trim4
     - input
     - vdd, static
     - trim code, trim0 is the LSB, code 16 is the centre
     - bottom, 0.4 wide from x 161.495, 164.495, 167.495, 170.495 and 173.495
     - met3
   * - range_sel
     - input
     - vdd, static
     - low selects 1.2 V, high selects 2.4 V
     - right, y 81.70 to 82.10
     - met2
   * - vref
     - output
     - 1.2 or 2.4 V
     - buffered reference, up to 100 pF, no DC load
     - bottom, x 249.84 to 251.84
     - met3

The trim, range, en and clkdiv pins are static CMOS levels at vdd or vss. The trim and range
pins were simulated only as static levels, never while changing. en was simulated while
changing (Power-down), and clkdiv only as a static level.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 9 24

   * - condition
     - min
     - typ
     - max
     - unit
     - note
   * - supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - temperature
     - -40
     - 27
     - 85
     - C
     -
   * - clk frequency, clkdiv low
     -
     - 200
     -
     - kHz
     - the only frequency simulated in this mode
   * - clk duty, clkdiv low
     - 49.5
     - 50
     - 50.5
     - %
     - see Clock
   * - clk frequency, clkdiv high
     -
     - 400
     -
     - kHz
     - the only frequency simulated in this mode
   * - clk duty, clkdiv high
     - 25
     - 50
     - 75
     - %
     - simulated at 30 and 70 %, see Clock
   * - clk source
     -
     -
     -
     -
     - full vdd swing, 10 ns edges, through 1 kohm into 2 pF in every testbench
   * - load capacitance on vref
     -
     - 100
     - 100
     - pF
     - every row was simulated with 100 pF. The ripple figures need 100 pF; with 1 pF the
       ripple exceeds 0.15 % p-p in the 2.4 V range.
   * - DC load on vref
     -
     - 0
     -
     - uA
     - see Load regulation

The corners of the sign-off are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors and
capacitors high) and fast_hot (ff, 3.6 V, 85 C, resistors and capacitors low). The trim bench
sweeps 3.0, 3.3 and 3.6 V and -40 to 85 C at each of them. Supply rejection is also judged at
3.0 V and 85 C together with each corner's process, and the chopped residual there with fast
transistors over 16 mismatch samples, since that is where the amplifier's output has least room
below the pass gate.

Characteristics
---------------

Min and max are taken over the three corners, both ranges and the mismatch samples that each
row asks for. Where only one side is limited and no run covered the other, only the worst side
is given. Typical is tt without mismatch. The margin is the distance from the worst figure to the
specification's limit, and a negative margin is a miss. The last column names the run in the
table of runs below.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 9 8 8 10 8 6

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - margin
     - run
   * - output error after one trim at 27 C
     - both ranges, 3.0 to 3.6 V, -40 to 85 C, 24 mismatch samples
     -
     - 0.216 / 0.218
     - 0.528
     - %
     - at most 1
     - 0.472
     - CI, T
   * - box-method coefficient after trim
     - tt, 1.2 V range, -40 to 85 C
     -
     - 15.1
     -
     - ppm/C
     - at most 40
     - 24.9
     - CI
   * - box-method coefficient, mismatch (stretch)
     - tt, 1.2 V range, 24 samples
     -
     -
     - 36.5
     - ppm/C
     - at most 60
     - 23.5
     - CI
   * - VREF error at code 16, chopped, untrimmed
     - both ranges, every corner
     - -0.185
     - 0.024 / 0.031
     - 0.254
     - %
     - -2 to 2 (tt -1 to 1)
     - 1.75
     - CI
   * - residual offset at VREF, chopped, 3 sigma
     - tt, 1.2 V range, 16 samples, leaves extracted apart
     - -0.579
     -
     -
     - mV
     - -1 to 1
     - 0.421
     - CI
   * - residual offset at VREF, chopped, worst sample
     - tt, 1.2 V range, 16 samples, leaves extracted apart
     - -0.335
     -
     -
     - mV
     - -1 to 1
     - 0.665
     - CI
   * - residual offset at VREF, chopped, corners
     - 1.2 V range, no mismatch, leaves extracted apart
     - -0.074
     - -0.049
     -
     - mV
     - -1 to 1
     - 0.926
     - CI
   * - unchopped offset at VREF, 3 sigma (stretch)
     - tt, 1.2 V range, 16 samples
     -
     -
     - 26.8
     - mV
     - -1 to 1
     - -25.8
     - CI
   * - residual offset at clk duty 49.5 and 50.5 %
     - tt, 1.2 V range, 4 samples
     - -0.232
     -
     - 0.209
     - mV
     - -1 to 1
     - 0.768
     - D
   * - residual offset, clkdiv high, clk duty 30 and 70 % at 400 kHz
     - tt, 1.2 V range, 4 samples
     - -0.189
     -
     - 0.122
     - mV
     - -1 to 1
     - 0.811
     - D
   * - chopper phase asymmetry, clkdiv high, clk duty 30 and 70 % at 400 kHz
     - every corner
     -
     - 0.0372
     - 0.0478
     - % of period
     - at most 0.05
     - 0.0022
     - CI
   * - ripple at VREF, peak to peak
     - both ranges, 100 pF, 16 samples, leaves extracted apart
     -
     - 0.0035 / 0.0022
     - 0.0282
     - % of VREF
     - at most 0.15
     - 0.122
     - CI
   * - supply rejection at 1 kHz
     - both ranges
     - 52.1
     - 59.7 / 53.8
     - 61.2
     - dB
     - at least 45
     - 7.10
     - CI
   * - supply rejection at 1 kHz, 3.0 V and 85 C
     - both ranges, each corner's process
     - 52.3
     - 59.0 / 53.0
     - 59.0
     - dB
     - at least 45
     - 7.34
     - CI
   * - residual offset at VREF, chopped, 3 sigma, 3.0 V and 85 C
     - fast transistors, 1.2 V range, 16 samples, leaves extracted apart
     - -0.589
     -
     -
     - mV
     - -1 to 1
     - 0.411
     - CI
   * - start-up to 0.1 % of final average
     - ramps of 10 us and 1 ms, both ranges
     -
     - 0.167 / 0.015
     - 0.198
     - ms
     - at most 1
     - 0.802
     - CI
   * - supply current
     - tt, 3.3 V, no DC load
     -
     - 70.1 / 68.0
     -
     - uA
     - at most 120
     - 49.9
     - CI
   * - supply current, en low
     - every clock case, 1.2 V range
     - 0.0008
     - 0.0011
     - 0.0076
     - uA
     - at most 0.1
     - 0.0924
     - CI
   * - VREF 50 us after en falls
     - both ranges
     - 0.004
     - 0.009 / 0.005
     - 0.012
     - mV
     - at most 10
     - 9.99
     - CI
   * - leakage of a power-down switch, en high
     - fast_hot, pass gate, vbn and VREF
     -
     -
     - 15.1
     - pA
     - at most 1000
     - 985
     - CI
   * - wake-up from en rising to 0.1 % of final average
     - both ranges
     - 0.166
     - 0.185 / 0.186
     - 0.221
     - ms
     - at most 1
     - 0.779
     - CI
   * - wake-up after en drops for 10 us during a start-up
     - 1.2 V range, from the last rise
     - 0.146
     - 0.171
     - 0.205
     - ms
     - at most 1
     - 0.795
     - CI
   * - output noise 10 Hz to 100 kHz, estimate (stretch)
     - 1.2 V range, static phases
     - 76.7
     - 90.6
     - 103.8
     - uVrms
     - at most 50
     - -53.8
     - CI
   * - trim step
     - every corner
     - 0.195
     - 0.196
     - 0.198
     - % of RPTAT
     - at most 0.2
     - 0.0021
     - CI
   * - trim span below and above code 16
     - every corner
     - 3.026
     - 3.046
     - 3.070
     - % of RPTAT
     - at least 3
     - 0.026
     - CI
   * - core loop phase margin
     - both static phases
     - 78.2
     - 78.2
     - 78.6
     - deg
     - at least 45
     - 33.2
     - CI
   * - core loop gain margin
     - both static phases
     - 35.7
     - 35.9
     - 36.4
     - dB
     - at least 10
     - 25.7
     - CI
   * - buffer phase margin, 100 pF
     - both ranges
     - 59.4
     - 82.7 / 63.2
     - 87.5
     - deg
     - at least 45
     - 14.4
     - CI
   * - buffer gain margin, 100 pF
     - both ranges
     - 18.9
     - 32.9 / 19.9
     - 33.0
     - dB
     - at least 10
     - 8.9
     - CI
   * - model against transistors on VREF, largest difference
     - -40, 27 and 85 C, 3.0 and 3.6 V, codes 0, 16 and 31
     -
     - 0.15 / 0.30
     - 0.17 / 0.32
     - mV
     - at most 2 / 4
     - 1.83 / 3.68
     - CI

Where a cell holds two figures, the first is the 1.2 V range and the second the 2.4 V range,
except for start-up, where they are the 10 us and the 1 ms ramp in the 1.2 V range. The typical
output error is the trim bench's own figure at tt (trimmed to code 15, over supply and
temperature). The worst ripple, 0.0282 %, is 0.68 mV in the 2.4 V range, against 3.6 mV
allowed. On the drawn macro the wiring between the leaves couples ph1 and ph2 into the core,
which raises the ripple well above these figures. The worst start-up is at slow_cold with the
10 us ramp in the 2.4 V range. The two stretch rows that miss, noise and the unchopped offset,
gate nothing and are explained under Noise and Clock.

The core loop crosses at 6.6 to 9.4 kHz over the corners and the buffer loop at 271 to
462 kHz (CI).

.. list-table:: Runs
   :header-rows: 1
   :widths: 6 64 30

   * - run
     - command
     - view
   * - CI
     - ``signoff run`` of each configuration in signoff/, as .ci/run makes it on a clean clone
       (the README's Results table, which gives each worst figure with its place)
     - every leaf extracted, each leaf's own configuration with the other leaves schematic,
       and signoff/hulref_top.toml on the whole macro extracted flat
   * - K
     - ``signoff sim signoff/hulref.toml func psrr iq noise codes coreloop bufloop --samples 0 -j 2``
     - extracted core, other leaves schematic
   * - H
     - ``signoff sim signoff/hulref.toml chop --samples 0 -j 2``
     - extracted core, other leaves schematic
   * - T
     - ``signoff sim signoff/hulref.toml trim --corner tt --samples 0 --at range_sel=0,1 -j 2``
     - every leaf extracted
   * - P
     - ``make plots``, that is ``signoff run -j 2 sweeps/plots.toml`` (ended SIGNOFF PASS)
       and ``python3 -m hulref.plots``
     - extracted core, other leaves schematic
   * - M
     - ``signoff sim signoff/hulref.toml model --corner CORNER --samples 0`` at tt, slow_cold and
       fast_hot
     - model against extracted core, other leaves schematic
   * - C
     - ``make characterise``, that is ``signoff run sweeps/characterise.toml -j 3`` (ended
       SIGNOFF PASS); its tables are in doc/characterisation.rst
     - extracted core, other leaves schematic
   * - D
     - ``make chopduty`` (``signoff run sweeps/chopduty.toml -j 8``) on the circuit as
       committed with this datasheet
     - extracted core, other leaves schematic
   * - X
     - ``signoff sim signoff/hulref.toml chop --corner tt --samples 32 --at range_sel=0 -j 8``
     - extracted core, other leaves schematic

Runs K, H, P, M and C were made before the power-down and clock-divider modes were added, and
they, D and X with only the core drawn and with the pass device's earlier degeneration units
(0.35 x 54 instead of 0.35 x 40), so their figures are those of that circuit. Run T was made
again on the circuit as committed with this datasheet, with every leaf extracted. Every figure
that CI gives now comes from CI, which simulates every leaf drawn. The typical output error
(T) is the trim bench's own figure at tt, and the coefficient comes from CI: 15.14 ppm/C.
Figures under mismatch come from this revision's CI alone, since the extracted leaves changed
the mismatch draws.

Trim procedure
--------------

Every part is trimmed once, at 27 C and 3.3 V, in the 1.2 V range:

1. Set range_sel low and the trim code to 16 (trim4 high, trim0 to trim3 low), run clk, and
   measure VREF averaged over whole clock periods.
2. Pass the reading in volts to the trim routine, ``python3 -m hulref.trim VREF16``. It prints
   the code and whether it was clamped.
3. Write the code to trim0 to trim4. The same code serves both ranges, because the buffer only
   doubles the same tap voltage in the 2.4 V range.

A worked example at tt from run T: code 16 reads 1.20050 V (static phases averaged),
``python3 -m hulref.trim 1.20050`` prints ``code = 15`` and ``clamped = 0``, and with code 15
VREF at 27 C and 3.3 V is 1.19966 V in the 1.2 V range and 2.39923 V in the 2.4 V range. Over
3.0 to 3.6 V and -40 to 85 C the trimmed part then stays within 0.216 % (1.2 V) and 0.218 %
(2.4 V) of nominal.

A reading from 1.18725 to 1.21446 V gives a code inside the range. Beyond that the routine
returns the end code (0 for a high reading, 31 for a low one) and prints ``clamped = 1``, and
the part keeps whatever error lies beyond the trim's reach. A reading outside 0.9 to 1.5 V, or
one that is not a number, is refused with an error and exit status 2 and no code, because such
a part is not working.

One code moves VREF by 0.848 mV in the 1.2 V range and by 1.696 mV, twice that, in the 2.4 V
range (run P, tt, 27 C, 3.3 V, static phases averaged). The 31 steps of each range agree
within 0.3 uV. At tt, code 0 gives 1.1869 V and code 31 gives 1.2132 V, so the reach is
-13.6 mV and +12.7 mV about code 16.

Clock
-----

hulref takes its chopper clock in one of two modes, chosen by the static pin clkdiv.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 50

   * - clkdiv
     - clk
     - chopper
     - duty term at VREF
   * - low
     - 200 kHz, duty 50 +/- 0.5 %
     - 200 kHz
     - about (2D - 1) times the unchopped offset at VREF, 1 % of it at either end
   * - high
     - 400 kHz, duty 25 to 75 %
     - 200 kHz
     - none beyond the phase asymmetry of the divider and drivers, at most 0.0478 % of the
       period with the phase generator drawn (CI, row clkdiv_phase_asymmetry, at 30 and 70 %
       duty, slow_cold)

With clkdiv low the phases follow the level of clk, so a duty D moves the chopped VREF by about
(2D - 1) times the unchopped offset at VREF. At the 3-sigma unchopped offset of 27.4 mV that
is about 0.27 mV at 49.5 or 50.5 %. With clkdiv high a toggle flip-flop on clk's rising edge
takes the place of the clock right after the input Schmitt trigger, so each chopper phase lasts
one clk period whatever the duty, and the non-overlap gap and the output chopper's crossing
inside it are those of the normal mode (CI: clkdiv_phase_overlap at most 0.134 ns,
clkdiv_phase_margin at least 18.1 ns, against 3 and 5 ns). The flip-flop is cleared while en
or clkdiv is low, so the first chopper phase after clkdiv rises is the clk-low one. clkdiv
should be changed only while en is low or clk is low, since a change while clk is high can
shorten one chopper phase. That case was not simulated.

``make chopduty`` runs both modes over the first four mismatch samples of the chop bench at tt
in the 1.2 V range (run D, SIGNOFF PASS on both of its rows). The table gives the chopped
offset in mV against the limit of +/-1 mV, beside each sample's unchopped offset.

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 14 21 21

   * - sample
     - unchopped
     - 49.5 %
     - 50.5 %
     - clkdiv, 30 % of 400 kHz
     - clkdiv, 70 % of 400 kHz
   * - 1
     - -1.62
     - +0.006
     - -0.027
     - -0.010
     - -0.010
   * - 2
     - -8.34
     - +0.209
     - +0.035
     - +0.122
     - +0.122
   * - 3
     - +14.02
     - -0.231
     - +0.063
     - -0.083
     - -0.083
   * - 4
     - +4.04
     - -0.232
     - -0.147
     - -0.189
     - -0.189

In clkdiv mode the two duties agree within 0.1 uV, and each equals the chop bench's figure for
the same sample at 50 % within 0.6 uV (CI), so the duty term is gone. With clkdiv low the
step from 49.5 to 50.5 % is 0.01 times the unchopped offset, as expected.

Clock stopped
-------------

If clk stops, high or low, both choppers stay in one position and hulref becomes an unchopped
bandgap reference. It keeps regulating, and the amplifier's offset reaches VREF again, scaled
by the core's resistor ratio. Without mismatch the held VREF sits only 0.07 to 0.17 mV from the
chopped average at the three corners. Over four mismatch samples at tt it steps by up to
17.9 mV in the 1.2 V range and 35.8 mV in the 2.4 V range, of either sign depending on the
phase it stops in, and settles within 52 us to a level that then holds within 0.04 ppm. The
held level stayed within 1.6 % of nominal in every run, so no run was left in a stuck state
(run C, bench clockstop, both ranges, held high and held low).

Load regulation
---------------

VREF is meant for high-impedance inputs and the specification allows no DC load, but it
tolerates some. The table gives the largest DC current that VREF sources or sinks while it
stays within 0.1 % of its unloaded value, in the worse of the two static clock phases (run C,
bench loaddc, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 20 16 32 32

   * - corner
     - range
     - source (uA)
     - sink (uA)
   * - tt
     - 1.2 V / 2.4 V
     - 39.9 / 35.2
     - 387 / 377
   * - slow_cold
     - 1.2 V / 2.4 V
     - 27.0 / 22.0
     - 632 / 612
   * - fast_hot
     - 1.2 V / 2.4 V
     - 54.4 / 49.4
     - 260 / 252

Sourcing is a hard limit, because the output stage sources from a fixed PMOS bias (40 uA at
tt) that also feeds the range divider. Once the load takes it all, VREF falls away within a
fraction of a microampere. Plan for 20 uA at most. Sinking is soft, at 2 to 10 ohm of output
resistance.

A 10 uA load step into 100 pF, on and off, while chopping, moves VREF by 11.8 to 21.5 mV at
its peak and brings it back within 0.1 % in 0.93 to 2.71 us. The loaded level is 59 to 216 uV
below the unloaded one (run C, bench loadstep, both ranges at the three corners).

Start-up and restart
--------------------

From a supply ramp of 10 us or 1 ms, VREF is within 0.1 % of its final chopped average at
most 0.198 ms after the supply passes 3.0 V, at every corner in both ranges (CI, row startup,
worst at slow_cold with the 10 us ramp in the 2.4 V range). hulref_startup pulls the pass gate
down until the core's sense current flows, and then lets go (its kick net reaches at most
15 mV over the whole trim sweep, CI row startup_release).

A dip of the supply to 1.5 V for 10 us (2 us edges) from the corner's own supply does not leave
hulref stuck. VREF is back within 0.1 % of its value before the dip 101 to 128 us after the
supply passes 3.0 V again, in both ranges at the three corners, and ends within 7.4 ppm of
it (run C, bench restart). Only this one dip was run.

Power-down and wake-up
----------------------

With en low every block of hulref stops. The pass device's gate and the PMOS biases are pulled
to vdd and the NMOS biases to vss, so the core, the amplifier and the buffer carry no current.
The start-up's kick net is held low, clk is gated inside the input Schmitt trigger, ph1 and ph2
are held low, and an NMOS switch pulls vref to vss, so the ADC never sees a floating reference.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - quantity
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - supply current with en low, worst clock case (uA)
     - 0.0011
     - 0.0008
     - 0.0076
     - 0.1
   * - VREF 50 us after en falls, 1.2 V / 2.4 V range (mV)
     - 0.009 / 0.005
     - 0.006 / 0.004
     - 0.011 / 0.006
     - 10
   * - from en rising to VREF within 0.1 % of its final average (ms)
     - 0.186
     - 0.221
     - 0.166
     - 1
   * - the same after en drops for 10 us during a start-up (ms)
     - 0.171
     - 0.205
     - 0.146
     - 1

All figures are from CI (rows pd_current, pd_vref, wake and wake_restart). The current is the
mean over the last 20 us of a 120 us transient with en low, with clk at 200 kHz, at 400 kHz
with clkdiv high, and held high and held low. The four cases differ by less than 0.3 nA.
Waking up is the power-on sequence: the start-up is re-armed when en rises and pulls the pass
gate down until the core conducts. The wake-up bench starts from the state with en low and
fails its run unless VREF has settled within its 450 us span. With en high every power-down
switch is off, and its leakage into the pass gate, vbn or VREF is at most 15.1 pA at fast_hot
(CI, row pd_switch_leakage, against 1 nA).

Noise
-----

The noise figures are estimates from ngspice's .noise in each static phase, since ngspice has
no periodic noise analysis. They cannot show the chopper, which moves the flicker noise of the
devices between the choppers up to 200 kHz, where the ripple filter and the loop attenuate it.
Over the corners the estimate is 76.7 to 103.8 uVrms from 10 Hz to 100 kHz in the 1.2 V range
(CI), against the stretch limit of 50 uVrms.

To see how much of it the chopper takes away, benches/plot_noise.sp prints every device's
contribution in both static phases at tt (run P, bench plot_noise), and hulref/plot_noise.py
adds them up by block, in power, averaged over the phases. The total is 83.3 uVrms, with only
the core drawn, against 90.6 uVrms in CI with every leaf drawn.

.. list-table::
   :header-rows: 1
   :widths: 46 14 18 22

   * - group
     - chopped
     - flicker (uVrms)
     - thermal and shot (uVrms)
   * - input pair
     - yes
     - 22.5
     - 49.4
   * - folding sinks
     - yes
     - 13.1
     - 12.6
   * - mirror
     - yes
     - 3.1
     - 9.8
   * - sink degeneration resistors
     - yes
     - 0
     - 32.8
   * - mirror degeneration resistors
     - yes
     - 0
     - 27.9
   * - buffer
     - no
     - 20.3
     - 15.6
   * - core resistors
     - no
     - 0
     - 23.0
   * - core PNPs
     - no
     - 7.6
     - 13.2
   * - bias and pass device
     - no
     - 6.5
     - 11.4
   * - amplifier cascodes, tail, output chopper and filter
     - no
     - 2.3
     - 8.0
   * - trim string and selector
     - no
     - 0
     - 5.0
   * - input chopper switches
     - no
     - 0
     - 4.7
   * - range divider
     - no
     - 0
     - 1.3

The flicker noise that chopping removes, that of the input pair, sinks and mirror, is
26.2 uVrms. The flicker outside the choppers (buffer, PNPs, pass device and bias) is 22.7 uVrms,
and the white noise is 67.5 uVrms between the choppers and 34.4 uVrms outside them. Taking the
chopped flicker out leaves an estimate of 79.1 uVrms at tt, so the chopper alone will not bring
the figure to 50 uVrms. Most of the noise is the white noise of the amplifier, with its input
pair at 1 uA and its 334 and 445 kohm degeneration resistors, followed by the core resistors and
the buffer's flicker noise.

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice prints as nan.
In this run 31 such sources (the phase generator's switched-on devices and two of the trim
selector's) are left out of the groups, and together they change the total by less than
0.001 uVrms.

Area
----

hulref is one macro of 396.40 x 476.71 um (188,968 um2, 0.189 mm2), which holds the eight drawn
leaves, the wiring between them and the vdd and vss straps. Every area below is the bounding
box of a layout as signoff measures it (area_um2 in the LVS check of each leaf's configuration
and of signoff/hulref_top.toml). The device area, from ``python3 -m hulref.area``, is W x L of
every MOS, the body W x L of every res_high_po and W x L of every MIM capacitor.

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18

   * - block
     - size (um)
     - area (um2)
     - device area (um2)
   * - hulref_core
     - 160.21 x 70.56
     - 11,304
     - 3,131
   * - hulref_ota
     - 196.92 x 249.68
     - 49,167
     - 19,559
   * - hulref_buffer
     - 120.28 x 103.30
     - 12,425
     - 7,088
   * - hulref_range
     - 215.43 x 33.56
     - 7,230
     - 2,787
   * - hulref_trim
     - 223.34 x 46.31
     - 10,343
     - 905
   * - hulref_bias
     - 128.26 x 249.78
     - 32,037
     - 6,736
   * - hulref_startup
     - 129.31 x 16.30
     - 2,108
     - 64
   * - hulref_phase
     - 105.30 x 68.60
     - 7,224
     - 197
   * - eight leaves
     -
     - 131,837
     - 40,468
   * - macro (hulref)
     - 396.40 x 476.71
     - 188,968
     -

The leaves fill 70 % of the macro. The amplifier's two rows of 245 um degeneration resistors
set its height, and its MIM capacitors (Cc and Cf, 7,386 um2) take a third of its area. The
bias is as tall as its own 240 um strings, with about 78 x 138 um of it empty above its
transistors, and the trim string is the loosest leaf, at 11 times its device area, because its
33 segments sit at a 6.5 um pitch above a selector tree spread to the same width.

Model
-----

model/hulref.sv is a real-number SystemVerilog model of VREF for the chip's mixed-signal
simulations. It computes VREF = k_range (VTRIM + Vos_buffer) with VTRIM = VBE1(T) +
(RPTAT(code) / R3) dVBE(T) + k_vdd (vdd - 3.3 V), and adds the chopped residual and a triangle
ripple at the clock frequency. VBE1 and dVBE both follow V(T) = c0 + c1 x + c2 x ln x with
x = T / 300.15 K, through their values at -40, 27 and 85 C, because dVBE is not PTAT in this
kit. Its inputs are vdd and temperature as reals, the trim code, range_sel, clk, en and
clkdiv, and its outputs are vref and vref_static, the mean of the two static phases with en
high, without residual and ripple. With en low vref is 0 V, and after en rises it returns to
its value once the wake-up time has passed (0.212 ms, the wake bench at tt). With clkdiv high
the ripple follows a toggle of clk's rising edges, cleared while en is low. The defaults are
the tt fit. The residual (-0.15 mV at VREF) is the mean of 16 mismatch samples at tt in the CI
run with only the core drawn, and the ripple (0.0046 % peak to peak) is the worst corner without
mismatch in the same run. This revision's CI, with every leaf drawn, gives -0.07 mV and
0.0043 %, and the defaults were not refitted. The
model's testbench checks the divided clock at 30 % duty, the
power-down, the cleared divider and the wake-up delay after the comparison points, and stops
the model bench with an error if any of them is wrong.

The model bench fits the parameters at each corner from static-phase operating points of the
whole circuit and of the buffer with its range divider, runs the model in Icarus at -40, 27 and
85 C, 3.0 and 3.6 V, codes 0, 16 and 31 in both ranges, and compares vref_static with the
transistors' static phases averaged. The largest difference is 0.17 mV in the 1.2 V range and
0.32 mV in the 2.4 V range, both at slow_cold, the latter at 85 C, 3.0 V and code 0 (CI).
``make model-sweep`` runs the fitted model over every code, -40 to 85 C in 5 C steps, three
supplies and both ranges at each corner, and writes doc/model_sweep.rst.

Curves
------

.. figure:: hulref_vref_temperature.png

   Trimmed VREF against temperature at tt, slow_cold and fast_hot, at 3.0, 3.3 and 3.6 V, in
   the 1.2 V range. Each corner is trimmed as a part would be (code 16 read at 27 C and 3.3 V,
   then the trim routine) and the static phases are averaged. Made by ``make plots`` (bench
   plot_temp), extracted core with the other leaves as schematics.

.. figure:: hulref_vref_codes.png

   VREF against trim code in both ranges at tt, 27 C and 3.3 V, static phases averaged. Made
   by ``make plots`` (bench plot_codes), extracted core with the other leaves as schematics.

.. figure:: hulref_startup.png

   Start-up at tt in the 1.2 V range with 100 pF, for supply ramps of 10 us and 1 ms. The dotted
   line marks the supply crossing 3.0 V and the dashed line the time at which VREF stays within
   0.1 % of its final average. Made by ``make plots`` (bench plot_startup), extracted core with
   the other leaves as schematics.

.. figure:: hulref_ripple.png

   The last four clock periods of VREF at tt in the 2.4 V range with 100 pF, from a transient
   that starts at the mean of the static phases and runs 200 us. Made by ``make plots`` (bench
   plot_ripple), extracted core with the other leaves as schematics.

.. figure:: hulref_core_layout.png

   hulref_core as drawn, 160.21 x 70.56 um. Made by ``make layout-plot`` from the layout
   written by ``make layout``.

.. figure:: hulref_ota_layout.png

   hulref_ota as drawn, 196.92 x 249.68 um: the mirror and sink degeneration strings in two
   rows on the left, Cf and Cc as MIM arrays, the filter string on the right and the transistor
   rows below. Made by ``make layout-plot`` from the layout written by ``make layout``.
