Crossings
=========

The three corners of the sign-off put slow transistors with cold and low supply, and fast
transistors with hot and high supply. The specification's ranges also allow the other
crossings, so each block's shortest bench is run once at four of them, outside CI, with
``make crossings``. Their corners and rows are in sweeps/crossings.toml, which is kept out of
signoff/ so that CI's ``signoff run`` does not pick it up. The limits are the specification's,
as in signoff/hulref.limits.toml, and the phase rows are the project's own, as in
signoff/hulref.toml.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 14 34

   * - crossing
     - process
     - temp
     - vdd
     - res and cap
     - why
   * - ss_cold_low
     - ss
     - -40 C
     - 3.0 V
     - low
     - slow and cold with the passives against the transistors
   * - ff_hot_low
     - ff
     - 85 C
     - 3.0 V
     - low
     - fast and hot at low supply, where the amplifier's headroom is smallest
   * - ff_hot_high
     - ff
     - 85 C
     - 3.0 V
     - high
     - the same with the passives against the transistors
   * - ff_cold_high
     - ff
     - -40 C
     - 3.6 V
     - high
     - where the start-up's release is weakest (low sense current, strong pull-up)

Results
-------

Every figure below comes from one ``make crossings`` (``signoff run sweeps/crossings.toml``)
on the committed circuit, with the extracted hulref_core (capacitance only) and every other leaf as schematic,
without mismatch. It ended SIGNOFF PASS, with all eight rows met at all four crossings. The
start-up row uses the 10 us ramp only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - ss_cold_low
     - ff_hot_low
     - ff_hot_high
     - ff_cold_high
   * - func error, 1.2 V range (%)
     - 0.028
     - 0.066
     - -0.511
     - -0.309
   * - func error, 2.4 V range (%)
     - 0.023
     - 0.061
     - -0.512
     - -0.312
   * - core loop phase margin (deg)
     - 82.1
     - 85.8
     - 81.2
     - 80.3
   * - core loop gain margin (dB)
     - 38.8
     - 21.5
     - 31.9
     - 41.0
   * - core loop crossing (kHz)
     - 7.9
     - 7.6
     - 5.3
     - 5.5
   * - buffer phase margin, 1.2 V / 2.4 V (deg)
     - 77.9 / 59.5
     - 76.0 / 58.4
     - 85.2 / 65.0
     - 86.9 / 66.3
   * - buffer gain margin, 1.2 V / 2.4 V (dB)
     - 33.4 / 19.7
     - 32.7 / 19.2
     - 32.5 / 20.9
     - 34.6 / 21.2
   * - start-up, 10 us ramp, 1.2 V / 2.4 V (ms)
     - 0.157 / 0.157
     - 0.192 / 0.192
     - 0.273 / 0.272
     - 0.193 / 0.193
   * - input chopper gap, rising / falling clock (ns)
     - 31.2 / 32.1
     - 39.9 / 39.4
     - 39.9 / 39.9
     - 19.8 / 19.8
   * - sw and swb overlap (ns)
     - 0.034
     - 0.106
     - 0.107
     - 0.026
   * - output crossing to either end of the gap (ns)
     - 14.5
     - 17.9
     - 18.4
     - 9.6

No block stopped working or missed a row at a crossing, so nothing was mended. The smallest
margins are the buffer's phase margin in the 2.4 V range at ff_hot_low (58.4 degrees against
45) and the output crossing's distance from the gap's end at ff_cold_high (9.6 ns against 5 ns),
where the gap itself shrinks to 19.8 ns. The core loop's gain margin is smallest at ff_hot_low
(21.5 dB against 10).

Not run at the crossings: the mismatch samples, the 1 ms start-up ramp, and the benches of the
rows that do not judge a block's working (trim, chop, psrr, iq, noise, codes).
