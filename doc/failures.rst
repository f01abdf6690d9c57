Design failures
===============

Each entry is a failure met while bringing up the circuit, with its cause and the fix. Every
figure here comes from ngspice at tt unless a corner is named, either from ``signoff sim`` of
the bench concerned or from a copy of that bench's run folder with the one change that the
entry names. The ideal switches, phases and bias capacitors below were such diagnostic copies
and are not part of any bench. Figures up to "Buffer offset beyond the trim's reach" come from
the schematic with estimated wire loads; the later ones say whether the core was extracted.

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

Spikes at VREF from the output chopper's gap
--------------------------------------------
With break-before-make switches at the cascode sources, the folding nodes floated through each
33 ns non-overlap gap while the sinks pulled 1 uA out of them, and the charge came back as
1 mV spikes at VREF on every clock edge (ripple 0.09 % at tt with no mismatch). The output
chopper now makes before it breaks: each half is driven by the other phase's complement, so
both conduct through the gap. The ripple fell to 0.014 %.

Chopped offset from unequal leg levels
--------------------------------------
Once the output chopper overlapped, the chopped VREF sat 0.9 mV below the mean of the static
phases at tt with no mismatch. The cause was the 0.7 V between the mirror's diode node x and
the output, which left the two cascode sources at different levels, so every swap moved
charge between the legs. Small switches or ideal phases did not remove it, and 1 pF on the
folding nodes made it worse. A weak mirror (W=2 L=16), a lower vbpc and L=4 cascodes bring x
within 0.3 V of the output, and the systematic figure fell to -0.37 mV.

Supply rejection at slow_cold
-----------------------------
At slow_cold the 2.4 V range rejected the supply by only 41 dB at 1 kHz. The pass device's
output conductance (W=10 L=2) let the core current follow the supply, and the loop has little
gain left at 1 kHz. The pass device and its copies are now L=6 (same W/L), which gives 52 dB in
the 2.4 V range at slow_cold and at least 53 dB elsewhere.

Chopped offset under mismatch
-----------------------------
Over 16 mismatch samples at tt the chopped offset first spread with a sigma of 0.86 mV, which
missed the 1 mV 3-sigma row. Doubling every matched device's area halved the unchopped offset
(sigma 76 to 39 mV at VREF) and brought the ripple row in, but left the chopped spread where it
was, and the spread did not follow the unchopped offset from sample to sample. For one sample
(seed 9, -1.84 mV) ideal input switches gave -1.54 mV, ideal output switches -2.11 mV, ideal
phases -3.64 mV and ideal bias lines -1.86 mV, while the figure scaled with the clock (-0.90 mV
at 100 kHz, -3.83 mV at 400 kHz). The static operating points showed 3.9 mV between the two
NMOS cascode sources of that sample. The output chopper shorts those nodes through each gap, so
the cascodes' VT mismatch unbalances the legs there. NMOS and PMOS cascodes of W=16 L=16 cut
the sample to -1.11 mV and the sigma to 0.41 mV. The mean (-0.49 mV) and the rest of the spread
still missed. The cause and its fix are in "Output chopper shorting the cascode sources" below.

Buffer offset beyond the trim's reach
-------------------------------------
One mismatch sample read 1.180 V at code 16, beyond the trim's reach, and missed the trimmed
error row at 1.13 %. Its buffer offset was -16 mV, set almost entirely by the W=3 L=1 NMOS
mirror (a larger input pair left it unchanged, a W=12 L=4 mirror gave -4 mV). The mirror and
the twelve output devices that copy it are now W=12 L=4, and the worst trimmed error over
144 runs is 0.83 %.

Output chopper shorting the cascode sources
-------------------------------------------
The output chopper made before it broke through the whole 32.7 ns gap of the input chopper,
twice a period, so each side's cascode sources were shorted and the cascodes' own VT and drain
levels set the leg currents. The error had the same sign in both phases and grew with the
clock. The output chopper now has its own complementary drive (sw and swb) from hulref_phase,
whose edges cross within 0.05 ns of each other and at least 14.4 ns from either end of the
input gap at every corner. On the schematic at tt with no mismatch the residual went from
-0.457 mV to -0.251 mV and the ripple from 0.025 % to 0.0022 %. Over 16 samples the 3-sigma
extreme went from -1.71 mV to -0.59 mV, and the sample that read -1.84 mV now reads -0.54 mV.

Input switch charge reaching a and b
------------------------------------
With the timing fixed, the input switches set almost all of the remaining residual (schematic,
tt, no mismatch; ideal input switches gave -0.019 mV against -0.251 mV, ideal output switches
left it at -0.255 mV). At each phase start the charge of the new channel and what the previous
turn-off left on the pair's gates is pushed into a and b. Node a sees Q1's emitter (about 10
kohm) and b sees R3 and the Q2 array (about 30 kohm), so the same charge gives a different
voltage on each, which the pair takes as a real input and chopping cannot remove. The residual
followed the switch size (W=2 L=0.5 -0.590 mV, W=1 L=1 -0.344 mV, W=0.5 L=0.5 -0.118 mV), so the
switches are now W=0.42 L=0.5, the narrowest drawable, and read -0.100 mV. Dummy or CMOS
switches would need the complementary phases as core ports and were not tried.

VREF falling at 3.0 V and 85 C after degenerating the sinks
-----------------------------------------------------------
With the folding sinks on 0.67 V of res_high_po and the mirror degenerated, the mean of the two
static phases fell by 30 mV between 3.6 V and 3.0 V at 85 C. The sink drains sat near 1.0 V,
while the pass gate (the amplifier output) was only 1.00 V and the degenerated mirror put x at
1.04 V, so both NMOS cascodes left saturation. The pass device and its copies now sit in wells
tied to their sources at twice the width, which raised the gate by 0.21 V. The mirror got its
own wells, vbnc comes from an undegenerated copy of the vbp diode into a W=2 L=4 diode, and the
NMOS cascodes are W=32 L=8. The shift from 3.6 V to 3.0 V at 85 C is now -0.25 to -0.43 mV
(operating points of three mismatch samples on the schematic).

Unchopped offset from the folding sinks
---------------------------------------
The unchopped offset was 110 mV at VREF at 3 sigma, 29 mV of its 39 mV sigma from the folding
sinks. Three attempts were made on the schematic at tt over 16 samples. Sinks W=8 L=8 and mirror
W=8 L=16 on six 56 kohm units each gave 45.1 mV but caused the fall above. Sinks W=16 L=16 and a
W=32 L=16 mirror in its own wells gave 42.5 to 43.8 mV with a -3 to -4 mV supply shift at 85 C.
The sizes then chosen (sinks W=32 L=16 on 334 kohm, mirror W=32 L=16 on 445 kohm) gave 43.1 mV,
and the input pair in hulref_core (10.4 mV sigma) became the largest share. The sinks were later
narrowed to W=8 ("Chopped residual growing with the sinks' width"), and the CI run with the
extracted core gives 31.8 mV.

Start-up partly on at 3.6 V and -40 C
-------------------------------------
One mismatch sample held the start-up's enable at 0.91 V in the clk-low static phase at 3.6 V
and -40 C, so the kick devices conducted and VREF rose 24 mV in that phase. The 1:1 sense mirror
could barely overcome the pull-up, whose current grows with the supply, while the sense current
falls at cold. Four sense mirror copies now hold en at 14 mV or less over the whole trim sweep
at the three corners and 24 samples on the schematic (15 mV in CI with the extracted core), and
the worst start-up time is 0.247 ms (0.243 ms before).

Core bench printing no figure
-----------------------------
The first core bench stored the clk-high VTRIM in a vector, which belongs to the first
operating point's plot and is out of scope after the second one, so every run failed. The bench
now keeps it in a control variable.

Port labels moved onto vias
---------------------------
Labels placed on a via position were moved by Magic from metal2 to via1. They now sit 0.6 um
along each metal2 track, away from the vias.

Wire-load estimates against the extraction
------------------------------------------
The schematic's estimates were high on a, b and top (20, 20 and 30 fF against 11.7, 10.8 and
2.1 fF extracted) and low on g1 and g2 (5 fF against 36 and 38 fF), and left out the input
well's 132 fF on tail. At tt with no mismatch the chopped residual was -0.386 mV with the
extracted core against -0.533 mV on the schematic without the estimates (input switches W=1).
The core's estimates are gone, and every row simulates the extracted core.

Chopped residual growing with the sinks' width
-----------------------------------------------
With the degenerated amplifier and the new output chopper drive together, the chopped
residual over 16 samples at tt spread to -0.41 to +1.14 mV (3-sigma extreme 1.11 mV) in the
whole-circuit run with the extracted core, against -0.39 to +0.05 mV with the first amplifier.
The schematic core gave a similar spread (-0.94 to +0.99 mV), so the extraction was not the
cause. With the clock at 100 kHz the residuals of the 8 samples that were run fell to about
half where they were larger than 0.02 mV (for example +0.219 to +0.118 mV and -0.229 to -0.118 mV), so the term is a charge moved at
each swap. Narrowing the folding sinks and their diode from W=32 to W=8 (L=16, same
degeneration) halved it at 200 kHz as well: the same 16 samples read -0.21 to +0.41 mV, and the
sample at +1.14 mV reads +0.41 mV. A smaller mirror (W=8 on half the degeneration) did not help
(-0.42 to +0.26 mV over the 12 samples that were run before it was stopped). The sink drains
stay inside their windows (0.652 V at slow_cold, 1.103 V at fast_hot), although at slow_cold a
sink has only 0.16 V from drain to source. Which capacitance carries the charge was not traced further.

Amplifier output cascode out of saturation at 3.0 V and 85 C
------------------------------------------------------------
No sign-off corner put 3.0 V together with 85 C. There the pass device's degeneration, two
0.35 x 54 units (0.66 V), held the pass gate, which is the amplifier's output, at 1.22 to
1.23 V, only 0.17 V above the source of the NMOS output cascode (n2, 1.04 to 1.07 V), so the
cascode left saturation. The core loop's gain at 10 Hz fell from 56 dB at tt, 3.3 V, 27 C to
28 to 34 dB over the three processes (schematic). With every leaf extracted the supply
rejection at 1 kHz was 27.3 to 38.3 dB over the processes and both ranges, and the chopped
residual with fast transistors -2.90 mV at 3 sigma over 16 samples (sample 4 at -3.11 mV).
The model, whose k_vdd is fitted at 27 C, was furthest from the transistors there. The rows
psrr_1khz_low_supply_hot and offset_chopped_3sigma_low_supply_hot now hold this case.

The units are now 0.35 x 40 in the same counts, so every copy keeps its ratio and the gate
rises by 0.17 V: at 3.0 V and 85 C it sits at 1.38 V or more, 0.34 V above n2, and at 3.6 V at
most 2.06 V, 0.54 V below the PMOS cascode's source (extracted operating points). The loop gain
at 10 Hz is 49.5 to 52 dB there (schematic), the supply rejection 52.3 to 59.0 dB and the
residual -0.59 mV at 3 sigma over 16 samples (every leaf extracted, signoff sim). In CI the
stretch row noise rose from 69.6 to 93.5 uVrms to 76.7 to 103.8 uVrms over the corners; the
cause was not traced.

Units of 0.35 x 27 came first. They raised the gate by 0.32 V and the loop gain to 58 dB, but
ngspice's dynamic gmin stepping then failed at about half of the whole circuit's operating
points and fell back to true gmin stepping. One trim sweep of 84 operating points took 78 s
against 36 s with 0.35 x 54 (schematic, same machine), the trim bench of a CI pass took 205
CPU-minutes, and 12 of its 144 runs were void: one operating point had failed outright and
the bench read a core at a fraction of its current. A transient from such a point recovered,
so it was no stuck state. The failures came only with both the vbn copy and the PMOS-bias copy
on the short units, and they begin between 0.35 x 40 (none in one trim sweep of 84 operating
points at tt, ss and ff and at three mismatch samples, schematic) and 0.35 x 36 (1 of 84).

DC load sweep short of the sourcing limit
-----------------------------------------
The first DC load bench swept the sourced current to 50 uA, but at fast_hot VREF holds 0.1 %
up to 54.4 uA, so the measure found no limit and 3 of 6 runs gave no value. The sweep now goes
to 100 uA. The same bench first took 3 to 4.5 minutes a run, because every sweep point out to
3 mA of sinking converged only through gmin stepping (806 steps at slow_cold and fast_hot). A
coarse sweep now brackets each limit and a fine one finds it, in 56 to 80 s a run, and the
slow_cold 2.4 V figure moved from 22.01 to 22.05 uA against the finest sweep.

Figures printed under plot names
--------------------------------
The clock-stop bench printed several vectors in one ``print``, which ngspice named
``tran1.chop_period`` and ``const.clock_stop``, so the post-processing found none of them and
failed the run. Each figure now has its own ``print``.

Clock stop without a step
-------------------------
Without mismatch the two static phases give the same VREF, 0.07 to 0.17 mV from the chopped
average, inside the 0.1 % band, so the clock-stop bench's settling time read zero at every
corner and showed nothing. Four mismatch samples at tt now give steps of up to 35.8 mV and
settling times of up to 51.5 us.

Model sweep without its trim point
----------------------------------
The first ``make model-sweep`` failed, because its 5 C grid has no 27 C point and the product's
trim reads VREF at 27 C. The sweep's grid now adds 27 C.

Power-down current with the clock running
-----------------------------------------
With the bias, start-up and buffer powered down but clk still reaching the phase generator, the
Schmitt trigger, the phase gates and both choppers kept switching and drew 0.60 uA at 200 kHz
and 1.20 uA at 400 kHz (tt, pd bench), against 0.1 uA. clk is now gated by en inside the
Schmitt trigger, and the supply current with en low is below 8 nA at every corner and clock.

Schmitt trigger nodes swinging in power-down
--------------------------------------------
Cutting only the Schmitt trigger's NMOS stack with en left its inner nodes following a running
clk, by up to 1.6 V at fast_hot with 400 kHz (0.15 nA on the phase generator alone). Three PMOS
devices on en now hold those nodes at vdd, and the largest swing left is 29 mV.

Divider output named like the chopper latch
-------------------------------------------
The divider's flip-flop output was first named q, which is also the output chopper latch's net
in hulref_phase. The two joined, the divider never toggled (q sat at 0.40 V) and the operating
point needed gmin stepping. Every net of the divider now starts with d (dq, dqb, dm1 and so on).

Phase bench step noise
----------------------
With ngspice's default truncation error, phase_margin at slow_cold moved by 0.88 ns for a
circuit change whose effect was 0.04 ns at a 0.1 ns step. The phase deck now sets trtol=1,
which gives the 0.1 ns-step figures within 0.05 ns for about 10 % more CPU time.

Microvolt figures refused by the sign-off
-----------------------------------------
signoff would not judge VREF in power-down, 0.009 mV against 10 mV, because a figure that small
looks like a missing unit prefix. The figure is right, so the pd bench lists it, and the
power-down current in uA, under ``as_printed``.

Switch leakage read from the device
-----------------------------------
The kit's BSIM4 drain current leaves out the drain junction, which is most of an off switch's
leakage at 85 C. The pd bench takes |id - ibd| for each power-down switch, which agreed with
the current of a voltage source in a one-device deck (13.0 pA both ways at fast_hot).

New devices moving the mismatch draws
-------------------------------------
hulref_phase is the first instance of the top level, so adding devices to it moved every later
block's mismatch draw under the same seed. Sample 1 at tt went from an unchopped offset of
-1.09 mV to +19.2 mV. Figures taken under mismatch before and after an edit of a leaf are
therefore different samples, and the CI figures of this revision are a new set of 16 and 24.

Trim operating points restarting from zero
------------------------------------------
Newton never converges on the whole circuit at static pins, not even from a converged solution
after a 1 uV step on a pin or a 0.0005 C step in temperature, so every operating point of the
trim bench ended in dynamic gmin stepping from zero. Looser reltol, vntol or abstol, KLU and
bypass did not change that. With every top-level net forced but one, the failure came back only
when d1, sw or swb was left free, and each leaf alone converged directly. Each point of a dc
temperature sweep therefore spent 50 predictor and 100 direct iterations before the same
stepping. The bench now skips the direct try (option noopiter), takes one op a temperature and
runs on KLU, which cut 25 to 35 % of each run with every figure within 2e-7 of its value before.
The cause of the failing Newton step is not found. option gshunt=1e-12 moves the static VREF by
33 uV and 1e-9 by 27 mV, so some node of the cells has almost no DC path.

Nodesets reaching a wrong operating point
-----------------------------------------
With .nodeset on every node from the 27 C, clk-high, code-16 solution, some operating points
finished in about 8 iterations, but the clk-high point at code 15 ended 1.1 mV from the
gmin-stepping solution with no warning. Fixed gmin stepping (gminsteps=3) reached VREF between
0.36 and 0.52 V. Both were dropped, and only dynamic gmin stepping from zero is used.

Chop tolerances that move the residual
--------------------------------------
Relaxing the chop transient's reltol to 3e-4 or more, or vntol and abstol, moved the chopped
offset by up to 9 uV, and not steadily with the tolerance, so none of those settings could be
trusted. The transient now runs at reltol 1e-4 on KLU after the static phases at 1e-5, which
moved no figure by more than 1.05 uV over five samples and halved its time. It stopped at
175 us, where the slowest of the 16 samples had its last two windows 2 ppm apart against 8 ppm
(5.8 ppm at 150 us). With the pass device's degeneration on shorter units (see "Amplifier
output cascode out of saturation at 3.0 V and 85 C") the loop settles sooner. Over 33 runs with
every leaf extracted, 16 mismatch samples at tt and 16 with fast transistors at 3.0 V and 85 C
and that corner without mismatch, the last two windows before 150 us were at most 0.9 ppm apart
and the offset within 0.26 uV of the 175 us figure, so the transient now stops at 150 us. At
125 us the windows were up to 4.3 ppm apart, too close to the check.

Start-up span
-------------
The start-up bench ran to 1.3 ms after its ramp, although every start settled within 0.24 ms of
the supply passing 3.0 V. It now stops 0.5 ms after the ramp, and a start that is not within
0.1 % of its final average before the last two windows of ten periods, or whose two windows
differ by more than 0.01 %, fails the run instead of printing the span.

Chopped offset from the output chopper's gate buses
---------------------------------------------------
The first drawing of hulref_ota ran the d1 and p1 buses beside swb and the d2 and p2 buses beside
sw, so each clock edge coupled 1.9 fF more into one side of d and 1.5 fF more into one side of p
than the other. The output chopper rectified the difference, and the chop bench at tt read a
chopped offset of -5.3 mV with the extracted amplifier. Grounded shields now run on both sides
of each gate bus and the spine order keeps sw and swb away from the d and p spines, which left
0.000 fF and 0.013 fF of imbalance and -0.08 mV (-0.05 mV with the amplifier as schematic). A
second coupling of 0.27 fF between the met3 spines of m2 and sw, 6 um apart, went to zero once
the vss spine was extended between them.

MIM capacitors larger than the generator draws
----------------------------------------------
The kit's MIM generator stops at 30 um a side, and netgen compares each parallel capacitor's W
and L, not the total, so the 50 um, 70 um and 54.6 um squares of the schematics could neither be
drawn nor matched. Each is now an array of equal units in both the schematic and the layout: Cc
four 25 um units and Cf nine 23.3 um units in hulref_ota, Cc1 and Cc2 four 27.3 um units each in
hulref_buffer. The generator joins the plates of an array along its columns only, so the buffer
draws its blocks with bconnect 0, joins the top plates with a met4 bar and the bottom plates with
one met3 sheet. A via3 landing for out, 0.4 um from Cc's bottom plate, broke capm.2b and capm.11,
and the bar was moved 1.6 um outside the array.

NMOS guard rings laid over each other
-------------------------------------
Two NMOS rings laid over each other, as the core does with its PMOS pair, leave their HV n-tip
implants 0.66 to 0.68 um apart, under the 0.7 um of hvntm.2. The buffer's mirror and output sink
now have rings 1.5 um apart, and the amplifier's NMOS pitches grew by 0.02 um. Where two rings of
different devices then overlapped 0.02 um off, their contacts merged into shapes that broke
licon.1 and licon.3, so the switch ring and the cascode ring of hulref_ota stand apart and are
joined by a met1 bridge.

Generated transistors off their placed centre
---------------------------------------------
With gate contacts on one side only, the MOS generator centres its cell half a contact row
away from the diffusion, 0.155 um for the NMOS and 0.18 um for the PMOS, so devices placed by
their bounding box missed their wiring. The helper fet in layout/draw.tcl places a transistor by
its diffusion centre. A 0.32 um met1 bar across the gate pads came within 0.115 um of the source
and drain strip ends, so gate bars are drawn at exactly the pad height.

Probes of renumbered devices
----------------------------
Magic's extraction numbers the devices of a drawn leaf anew, so the pd bench's probe of the
buffer's vref switch (@m.xdut.xbuf.xmoo) named no device once the buffer was drawn. The bench now
asks hulref/probe.py for the switch by its terminals (drain on out, gate on enb, source on vss)
in the run's own netlist, and a run whose probe finds no such device, or more than one, is void.
ngspice lowers the case of a control line, backquoted commands included, so the project's path
reaches the command through setcs. The pd figures did not move: 15.127 pA at fast_hot before
and after.

Wire loads and labels in the generated trim netlist
---------------------------------------------------
hulref/gen_trim.py still wrote estimated wire loads (1 fF on each tap and 5 fF on vtrim), which
LVS refuses as ideal capacitors once the string is drawn. The generator no longer writes them.
Magic moved port labels that sat on a via to the via layer (vtrim, trim_hi) and one placed past
the end of its track into empty space (trim3), so each label now sits on plain metal within its
track, and the Magic log of the build then held no "Moving label" line.

Wake-up span with the drawn amplifier
-------------------------------------
With the amplifier, buffer, range divider and trim string extracted, the first CI run voided
the wake bench at slow_cold in both ranges: 400 us after en rose, the last two windows of VREF
still differed by 113 and 118 ppm against 100. After its start-up overshoot VREF dips to about
0.88 V and recovers with the core loop's time constant, about 30 us at slow_cold, and the
extracted amplifier delays that recovery by about 20 us. Copies of the run with one leaf at a
time put back as schematic showed the amplifier alone to be the cause (52 ppm with its
schematic). The span is now 450 us, which leaves 15.6 and 17.5 ppm at slow_cold, where the wake
time reads 0.271 ms (0.252 ms with the amplifier as schematic) against the 1 ms row.

High-voltage n-wells between PMOS rings
---------------------------------------
The generated g5v0d10v5 PMOS carries its own high-voltage n-well, which reaches about 0.48 um
past its guard ring. In the start-up, PMOS rings placed 2.6 um apart broke Magic's nwell.8, so
the rings of hulref_startup and hulref_bias stand 3.0 um apart. In the phase generator the PMOS
first sat at the NMOS column pitch, which left gaps of 0.5 to 1.5 um between wells (nwell.8,
nwell.2a, hvi.5), and overlapping rings of different widths misaligned their contacts
(licon.2). Its PMOS rings now stand 0.5 um apart with the gaps filled with high-voltage n-tap
and n-well in the top cell. Magic then warns "parent and child disagree" on the HVI layer at
eight places of that fill while writing the GDS, and both DRC decks pass the written GDS.

Swapped drain and source in the extraction
------------------------------------------
Magic writes some extracted fingers with drain and source the other way round (the pass device
comes out both as "top gate sp" and "sp gate top"). The pd bench finds the bias's gate and vbn
power-down switches by their terminals through hulref/probe.py, as it does the buffer's vref
switch, and a run whose probe finds no such switch is void rather than reading zero.

Delay chains of the drawn phase generator
-----------------------------------------
In the first drawing of hulref_phase the input chopper's gap grew from 32.7 to 47.7 ns at tt,
because each L=10 stage's output faced away from the next stage and every long gate carries a
full-length contact pad. Each stage's output, and k1 and k2, now face the next stage, which
gives 42.6 ns. The rest is the gate pads' own capacitance.

Divider phase asymmetry in the drawn phase generator
----------------------------------------------------
With the phase generator drawn, the two chopper phases in clkdiv mode differ by 0.037 % of the
period at tt and 0.049 % at slow_cold in CI, against 0.003 % at tt with the schematic and a
limit of 0.05 %. Removing groups of the extracted capacitance at tt gave 0.015 % with none left, 0.023 %
without that of a, b and c, and 0.068 % without that of the latch nets, so the figure is a
balance of several loads rather than one long wire. q also carries about 6 fF more wiring than
qb. Moving the clock select next to the axis of symmetry shortened c without moving the figure.
The row is met, with 0.0006 % of margin at slow_cold. At 0.05 % of the period the duty term it
leaves at VREF is 0.0005 times the unchopped offset, about 0.013 mV at its 3-sigma value of
26.8 mV.

Grid of the merged leaves
-------------------------
The macro reads the leaves' GDS into one Magic session. The kit's PNP cell in the core is drawn
on a finer grid, and reading it rescales Magic's internal units, so the drawing helpers' fixed
200 units a micron no longer held. layout/hulref.tcl takes its unit from `cif scale out` after
every GDS is read.

Script procedures named like Magic commands
-------------------------------------------
The first macro script had its own procedures named port, route, size and edge. They replaced
Magic's commands of the same names, and `port make` then failed while the pins were labelled.
The procedures were renamed (pin_at, run, leaf_size, side_of).

Phase generator's ground through the substrate
----------------------------------------------
The macro first tapped the phase generator's vss at a fixed point read from the outline of its
merged met1, which missed the vss bar by 1.6 um. Netgen still matched the macro, because the
substrate joins every vss, and macro_function passed, but signoff's LVS found the Schmitt
trigger's feedback PMOS with its drain on a vss reached only through the well and the
substrate. Both supply bars of the phase generator are now tapped at their own port labels.

Supply drops on metal 3
-----------------------
The via2 cuts of the supply drops sat 0.9 um either side of the strap's middle, past the end of
a 1 um met3 run, which broke met3 spacing and minimum area in both decks. Each drop's met3 now
covers the strap's whole height.

Edge pins past the boundary
---------------------------
The right-edge wires and the trim pins ran 0.2 um past the macro's edge, so their LEF pins lay
outside the macro's SIZE. They now stop half a wire width inside the edge.
