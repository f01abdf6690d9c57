Characterisation
================

These runs show what hulref does when its clock stops, when VREF is loaded, and when the
supply dips and comes back. They feed the datasheet's clock, load and start-up sections and
are too long for CI, so they run with ``make characterise``, which is
``signoff run sweeps/characterise.toml -j 3``. The corners are the sign-off's three (tt at
3.3 V and 27 C, slow_cold at ss, 3.0 V and -40 C with high passives, fast_hot at ff, 3.6 V and
85 C with low passives). The rows in that file are the project's own and say what a working
part does. No limit of the specification applies to these figures.

Every figure below comes from one ``make characterise`` on the committed circuit, with the
extracted hulref_core (capacitance only) and every other leaf as schematic, which is the view
that signoff/hulref.toml simulates. The trim code is 16 (untrimmed) and VREF carries 100 pF.
The run ended SIGNOFF PASS with all ten rows met. It made 46 ngspice runs, used 46 CPU-minutes
and took 16 minutes of wall time on 3 cores. A single case reruns with ``signoff sim``, as
given under each table.

Clock stop
----------
The whole circuit chops at 200 kHz for 250 us from its operating point, and then the clock is
held high or low. The hold starts in the middle of a half period at the held level (251.25 us
or 253.75 us), so the last edge is an ordinary one. The run goes on for 300 us after the stop,
which is about eight time constants of the core loop. The figures are the chopped average over
the ten periods before the stop, the held VREF at the end of the run, the step between them,
and the time from the stop until VREF stays within 0.1 % of its held value.

With the clock held, both choppers stay in one position and the amplifier's offset reaches
VREF again, multiplied by the core's resistor ratio. The part keeps regulating. It simply
becomes an unchopped bandgap reference. Without mismatch the two static phases give the same
VREF, only 0.07 to 0.17 mV above the chopped average, so the corners show almost no step and
the settling time is zero (the step is smaller than the 0.1 % band). Four mismatch samples at
tt show the real size of the step.

.. list-table:: Corners, no mismatch
   :header-rows: 1
   :widths: 14 10 18 18 20 20

   * - corner
     - range
     - chopped VREF (V)
     - held VREF (V)
     - step, held high / low (mV)
     - settling, high / low (us)
   * - tt
     - 1.2 V
     - 1.2004
     - 1.2005
     - 0.066 / 0.066
     - 0 / 0
   * - tt
     - 2.4 V
     - 2.4007
     - 2.4009
     - 0.133 / 0.133
     - 0 / 0
   * - slow_cold
     - 1.2 V
     - 1.1978
     - 1.1979
     - 0.085 / 0.084
     - 0 / 0
   * - slow_cold
     - 2.4 V
     - 2.3956
     - 2.3958
     - 0.162 / 0.171
     - 0 / 0
   * - fast_hot
     - 1.2 V
     - 1.2030
     - 1.2031
     - 0.075 / 0.080
     - 0 / 0
   * - fast_hot
     - 2.4 V
     - 2.4059
     - 2.4060
     - 0.153 / 0.149
     - 0 / 0

.. list-table:: tt, mismatch samples 1 to 4
   :header-rows: 1
   :widths: 10 10 18 22 20 20

   * - sample
     - range
     - chopped VREF (V)
     - held VREF, high / low (V)
     - step, high / low (mV)
     - settling, high / low (us)
   * - 1
     - 1.2 V
     - 1.2001
     - 1.1991 / 1.2012
     - -1.06 / 1.11
     - 0 / 0
   * - 2
     - 1.2 V
     - 1.1985
     - 1.1901 / 1.2068
     - -8.40 / 8.21
     - 45.3 / 43.6
   * - 3
     - 1.2 V
     - 1.2009
     - 1.1833 / 1.2188
     - -17.60 / 17.89
     - 51.4 / 49.8
   * - 4
     - 1.2 V
     - 1.1955
     - 1.2018 / 1.1893
     - 6.27 / -6.16
     - 38.4 / 38.5
   * - 1
     - 2.4 V
     - 2.4000
     - 2.3979 / 2.4023
     - -2.12 / 2.22
     - 0 / 0
   * - 2
     - 2.4 V
     - 2.3964
     - 2.3796 / 2.4128
     - -16.79 / 16.43
     - 45.3 / 43.7
   * - 3
     - 2.4 V
     - 2.4013
     - 2.3661 / 2.4371
     - -35.18 / 35.79
     - 51.5 / 49.8
   * - 4
     - 2.4 V
     - 2.3912
     - 2.4037 / 2.3789
     - 12.54 / -12.33
     - 38.4 / 38.5

The largest step, 17.9 mV in the 1.2 V range (sample 3), is 1.7 times the sigma of the
unchopped offset that the sign-off's mismatch run gives (31.8 mV at 3 sigma). The step settles
within 52 us, and VREF then holds to within 0.04 ppm over the last 50 us of the run. The held
level stays within 1.6 % of nominal in every run (row clock_stop_level, at most 5 %), so a
stopped clock costs accuracy but leaves no stuck state.

One case reruns with ``signoff sim sweeps/characterise.toml clockstop --corner tt --at
range_sel=0 --at clk_hold=0,1``, and with ``--samples 4`` for the mismatch samples.

DC load
-------
In each static clock phase the bench finds the operating point, and then sweeps a current
source at VREF, first coarsely and then finely around the limit. The limit is the load at which
VREF leaves 0.1 % of its unloaded value. The table gives the smaller of the two phases, which
agree to within 0.01 uA here without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 20 16 32 32

   * - corner
     - range
     - largest source current (uA)
     - largest sink current (uA)
   * - tt
     - 1.2 V
     - 39.9
     - 387
   * - tt
     - 2.4 V
     - 35.2
     - 377
   * - slow_cold
     - 1.2 V
     - 27.0
     - 632
   * - slow_cold
     - 2.4 V
     - 22.0
     - 612
   * - fast_hot
     - 1.2 V
     - 54.4
     - 260
   * - fast_hot
     - 2.4 V
     - 49.4
     - 252

Sourcing is a hard limit. The output stage's PMOS bias (40 uA at tt) feeds the load and the
range divider, and once the load takes it all, the NMOS side cuts off and VREF falls away
within a fraction of a microampere. The bias follows the process and temperature, so the limit
runs from 22 uA at slow_cold to 54 uA at fast_hot. The 2.4 V range loses a further 4.6 to
5.0 uA, of which the divider's larger current accounts for about 2.5 uA. Sinking is a soft
limit. VREF moves gradually with the sunk current, by 0.1 % at 250 to 630 uA (an average output
resistance of 2 to 10 ohm), and keeps moving beyond it. The smallest source limit is 22 uA, at
slow_cold in the 2.4 V range.

One case reruns with ``signoff sim sweeps/characterise.toml loaddc --corner slow_cold --at
range_sel=1``.

Load step
---------
The circuit chops as in normal use, and a 10 uA load (10 ns edges) is switched onto VREF at
151.25 us and off at 201.25 us. Both steps fall in the middle of a clock half period. The
chopper ripple would hide the response, so the post-processing subtracts the last unloaded
chopper period, repeated, from the waveform. What is left is the response to the load alone.
The peak is the largest excursion of that difference, and the settling time runs from the step
until it stays within 0.1 % of VREF. The shift is the mean of the difference over the last
period before the load goes off.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 16 16 12

   * - corner
     - range
     - peak, on (mV)
     - settling, on (us)
     - peak, off (mV)
     - settling, off (us)
     - shift (uV)
   * - tt
     - 1.2 V
     - -13.1
     - 1.34
     - 13.3
     - 1.36
     - -84
   * - tt
     - 2.4 V
     - -17.1
     - 1.22
     - 17.5
     - 1.14
     - -177
   * - slow_cold
     - 1.2 V
     - -14.7
     - 1.72
     - 15.1
     - 1.82
     - -59
   * - slow_cold
     - 2.4 V
     - -20.5
     - 2.71
     - 21.5
     - 1.45
     - -216
   * - fast_hot
     - 1.2 V
     - -11.8
     - 1.06
     - 11.9
     - 1.05
     - -88
   * - fast_hot
     - 2.4 V
     - -15.1
     - 0.98
     - 15.2
     - 0.93
     - -208

The shift of 84 uV for 10 uA at tt in the 1.2 V range is an output resistance of 8.4 ohm on
the sourcing side. The 2.4 V range dips further and shifts more, because its feedback factor is
half.

One case reruns with ``signoff sim sweeps/characterise.toml loadstep --corner tt --at
range_sel=0``.

Start-up and restart
--------------------
The normal start-up, from a supply ramp of 10 us or 1 ms, is the sign-off's row startup, which
every CI run (``signoff run signoff/hulref.toml``) checks at the three corners in both ranges.
In the CI run that the README reports, its worst figure is 0.237 ms at slow_cold with the 10 us
ramp in the 2.4 V range (limit 1 ms). At the four crossings of the ranges (see Crossings,
Results) the 10 us ramp takes 0.16 to 0.27 ms.

The restart bench takes the chopping circuit at its corner supply, drops the supply to 1.5 V
with 2 us edges, holds it there for 10 us, and brings it back. The clock and the high pins come
from the same supply, as in the start-up bench. The reference is the chopped average over the
ten periods before the dip, and the recovery time runs from the supply crossing 3.0 V on its way
back (the end of the edge at slow_cold, where the supply is 3.0 V) until the one-period average
of VREF stays within 0.1 % of that reference. This is how the start-up row times a start-up.
The run continues for 600 us after the dip, and the final shift compares the last ten periods
with the reference.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 22 18 18

   * - corner
     - range
     - VREF before (V)
     - lowest VREF in the dip (V)
     - recovery (us)
     - final shift (ppm)
   * - tt
     - 1.2 V
     - 1.2004
     - 1.099
     - 112
     - 0.3
   * - tt
     - 2.4 V
     - 2.4007
     - 1.488
     - 112
     - -1.3
   * - slow_cold
     - 1.2 V
     - 1.1978
     - 1.139
     - 128
     - 0.0
   * - slow_cold
     - 2.4 V
     - 2.3956
     - 1.488
     - 128
     - -7.4
   * - fast_hot
     - 1.2 V
     - 1.2030
     - 1.040
     - 101
     - -1.5
   * - fast_hot
     - 2.4 V
     - 2.4059
     - 1.488
     - 101
     - -0.6

Every run came back (row restart_stuck), within 101 to 128 us, which is shorter than the
start-ups above. The recovery does not depend on the range, since the core sets it.

One case reruns with ``signoff sim sweeps/characterise.toml restart --corner slow_cold --at
range_sel=1``.

Not run
-------
These runs have no mismatch apart from the clock-stop samples. They cover neither the crossings
of the ranges nor other trim codes. Only one dip was tried (1.5 V for 10 us), so shallower or
longer dips, which may leave the core partly biased, are not covered. The load is a current
source, DC or stepped, and VREF carries no capacitance other than 100 pF.
