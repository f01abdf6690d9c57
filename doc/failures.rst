Design failures
===============

Each entry is a failure met while bringing up the first circuit, with its cause and the fix.
All were found in ngspice at tt unless a corner is named.

Input chopper wired with gate and drain swapped
-----------------------------------------------
The four NMOS switches of the core's input chopper were written with the phase on the source
pin and the amplifier input on the gate pin. The input pair's gates sat near 2.9 V, the
operating point found a core carrying 23 nA, and VTRIM was 0.70 V. The switches now follow the
kit's drain, gate, source, body order.

Folding sinks carrying half their current
-----------------------------------------
The folding sinks were W=2 L=4 on the bias of a W=2 L=2 diode, so each carried 1 uA, no more
than the pair put into its node. The folded legs starved, the amplifier output stuck high and
the core settled 30 mV short of its dVBE. The sinks are now W=4 L=4, the diode's W/L.

Core loop crossing at 1.3 kHz
-----------------------------
With 39 pF at the amplifier output and 20 pF behind the 0.5 Mohm filter the loop crossed at
1.3 kHz, because the filter capacitor adds to the compensation capacitor below the filter pole.
A start-up would have needed about 1 ms to settle to 0.1 %. The compensation is now 5 pF and the
filter 1 Mohm with 10 pF (pole near 16 kHz), and the loop crosses at 5.1 kHz with 83 degrees.

Gain margin read from the probe's feedthrough
---------------------------------------------
The first buffer loop bench took the largest gain above the crossing wherever the phase was past
-180 degrees, and reported 1.7 dB. Above about 100 MHz the series probe no longer sees a load
much larger than its source (the input gate capacitance against the divider), and the measured
gain climbs back towards 0 dB. The benches now read the gain at the first -180 degree crossing,
or where the phase comes closest to it when it never gets there.

Noise analysis failing its operating point
------------------------------------------
The .noise analysis repeats the operating point without the gmin-stepping fallback that the
preceding op used, and gave up with too many iterations. The noise deck raises itl1.

Start-up stop time rounded
--------------------------
The start-up deck passed its stop time through a control-language variable, which keeps six
digits, so the transient ended short of the printed stop time and the post-processing rejected
the run. The stop time is now the ramp plus 1.3 ms, exact in six digits.
