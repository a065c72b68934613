..
   ---------------------------------------------------------------------------
   design_notes.rst   design failures met, with cause and fix
   ---------------------------------------------------------------------------

=========================
lucid-burst design notes
=========================

Each note records a failure met while the first cut was designed, its cause
and the fix. Figures are from ngspice at the typical corner on the
schematic unless a note says otherwise.

1. Tank and VCO
===============

1.1 Code 63 barely oscillated
-----------------------------

With 12 um pair devices the tank at code 63 grew with a time constant of
6 ns at 2 mA. The series-R inductor gives only about 500 ohm of parallel
resistance at 3.25 GHz, so the pair's gm was barely above the loss. The pair
was widened to 40 um, which also brings fixed capacitance the tank needs.

1.2 Spurious crossing before the kick
-------------------------------------

At release the shunt gate's edge lifts both tank nodes by about 0.2 V in
common mode. The bank switches and the shunt had an even number of fingers,
so source and drain areas differ, and the common-mode step turned into an
8 mV differential step that counted as a crossing. Every device across the
tank now has an odd finger count. The idle kick device had its gate tied to
vss while the driven one sat on an inverter output, which did the same; it is
now held off by an equal driver.

1.3 Weak and late kick
----------------------

A one-shot built from a five-inverter chain started 180 ps after the shunt
gate and reached only 0.7 V, so the first lobe was 30 mV at code 63. The
one-shot is now a NAND of the shunt gate and three delayed inverters, driving
the 30 um kick device through its own inverter. The first lobe is about
0.5 V.

2. Tank buffer
==============

2.1 Sense stage too slow at 5 GHz
---------------------------------

Four structures failed before the present one. A mirror-loaded pair at
300 uA swung 0.3 V at 5 GHz because its tail sat in triode. A resistor-loaded
NMOS stage could not pull its output below about 0.42 V, where the following
inverter still conducts, because the pair's source sits near 0.35 V. A
cross-coupled PMOS converter latched. A self-biased complementary pair was
starved at 1.2 V with two threshold drops in the stack. The stage now is a
mirror-loaded pair at 1.5 mA with a 16 um mirror. At 1 mA it swung 0.14 to
1.09 V at 5 GHz with a 0.5 V differential tank, and the larger tail was
added to shorten the stop path.

2.2 Rest state lost during the bias phase
-----------------------------------------

With 20 kohm input bias resistors the coupling capacitors settled with a
2.3 ns time constant. Three ns after bias_en the inputs were 0.1 V away from
their bias, the built-in offset was lost and the clocks rested high, which
also overrode the prescaler's preset. The bias resistors are now 5 kohm.

2.3 Offset larger than planned
------------------------------

A 30 mV offset did not hold the rest state against the stage's gain spread,
so the offset divider now gives about 60 mV at the gates, about 75 mV at the
tank. Every tank cycle after the kick is several times larger than this.

3. Stop
=======

3.1 Shunt gate pulled down on every counted edge
------------------------------------------------

The planned TSPC stop flip-flop drove the shunt-gate stack from its
precharged stage 2 and a clock two inverters late. Stage 2 carried the 24 um
stack gate and discharged too slowly, so the stack opened briefly on every
edge, the shunt gate fell to 0.7 V and the tank died after two cycles. The
flip-flop was replaced by a clocked latch that samples ``last & ck2_b``
while the counted clock is low. The stacks see a settled level at the edge.

3.2 Partial stop on a late arming level
---------------------------------------

When the arming level reached the sampling latch at the same moment as the
counted edge, the stop stack opened for only part of the clock pulse. With a
weak keeper the shunt gate then sat near 0.6 V, half on, for several clocks,
and the tank restarted. The keeper is now a quarter of the stop stack, so a
partial pull regenerates to one rail within the clock pulse and the stop is
either taken or cleanly missed.

3.3 A late clock copy on the latch output
-----------------------------------------

A third series PMOS, gated by a delayed clock, was tried on the latch output
so that the arming level could not overlap the end of a clock pulse. The
three-device stack was too slow to raise the stack gate within half a period
at 3 GHz, and no burst stopped. It was removed.

3.4 The stop misses edge N at cap 0 (open)
------------------------------------------

At 4.96 GHz the arming level rises about 15 ps after the counted edge
reaches the latch, so the stop is missed and the tank runs until run falls.
The arming level waits for ``ck2_b``, which follows the tank crossing by
about 205 ps (75 ps in the sense stage and 130 ps in the prescaler), and the
latch adds about 80 ps, against one period of 202 ps. Bursts at 3 GHz and at
the mid-band codes stop on edge N. The fix is the fallback of the plan, a
trim bit that moves the stop to the preceding falling crossing at the
highest codes, or a faster divider path for ``ck2_b``. It stands in the
pending list.

4. Counter
==========

4.1 Six-NAND first stage too slow
---------------------------------

The six-NAND flip-flop took 170 to 230 ps from ck2 to Q at tt, and ``last``
rose 324 ps after the ck2 edge, beyond the two-period budget at 5 GHz. The
first stage is now a TSPC toggle whose load is forced on its dynamic nodes
while ck2 rests high. ``last`` now follows the edge by about 140 ps. The
upper stages stay six-NAND flip-flops because they toggle at most every
second ck2 period.

4.2 last too late at 5 GHz
--------------------------

With ``last`` decoded from a count of zero, the path from carrier edge N-2
through the sense stage, the prescaler, the first stage and the decode took
about 440 ps at tt, more than the two periods it has at 5 GHz. The counter
now decodes a count of one, a whole ck2 period earlier, and registers it on
the next ck2 edge in a TSPC stage, so ``last`` follows ck2 by about 90 ps.
The reload flip-flop runs from a buffered copy of ck2 to keep the prescaler's
load small.

4.3 Prescaler at 5 GHz
----------------------

With 14 um of clocked gates the prescaler collapsed the buffer's clock at
5.2 GHz, and its state node rose too late to survive the next precharge. The
clocked gates were cut to 6.8 um and the state node drives only two small
inverters. It now divides up to 5.5 GHz at tt and fast_cold, but only up to
about 4.0 to 4.3 GHz at slow_cold and slow_hot, where a minimum inverter
alone takes 42 ps. This is the DR-9 case, and it stands in the pending list.

4.4 Free-run division by 18 at fast_cold
----------------------------------------

In free-run at fast_cold the counter divided the 3.5 GHz carrier by 18
instead of 16, so ``div_out`` read 3.30 GHz while the tank ran at 3.71 GHz,
and the production trim, which reads ``div_out``, settled 6.1% away from its
target. This is the case of DR-6. The range and trim benches take the
carrier from the tank, so the error shows in ``trim_accuracy``. The cause in
the reload path is not found yet.

4.5 No division at the slow corners
-----------------------------------

At slow_cold and slow_hot ``div_out`` stays flat at every code, the counter
never raises ``last`` and no burst stops. At code 0 the prescaler cannot
follow 4.87 GHz, and at code 63 the tank swings only 0.2 V differential
with the VCO tail 31% low from the resistor-into-diode bias, which is close
to the tank buffer's offset. A bias that holds the tail current over the
corners is the first fix to try.

5. Driver and bias
==================

5.1 Pre-driver at 1 mA
----------------------

A 1 mA pre-driver gave about 114 mV of swing, because charging the output
pair's gates at 4 to 5 GHz needs roughly I_tail f / fT. It now carries
3.5 mA at tt.

5.2 Output tail on nbias
------------------------

Mirroring the output tail straight off nbias put more than 2 pF on the line
and kicked the VCO current when the tail switched. The tail now takes its
gate from a 1/44 replica of pair, switch and tail, fed from nbias through a
PMOS mirror. With a plain local diode the tail ran 45% low because its drain
sat at 0.27 V against 0.63 V on the diode, which the replica removes.

5.3 Tail switch on the source side
----------------------------------

At turn-on the switch pulled the tail gate down 0.33 V and the current took
2 ns to recover. The switch moved to the drain side.

5.4 Output gates slow to bias
-----------------------------

A 4 kohm gate-bias resistor with the 1.35 pF coupling capacitor left the
output gates 0.25 V low at release. The resistor is now 1.6 kohm.

5.5 nbias settling
------------------

With a 100 uA reference and the 40-unit pre-driver mirror, nbias was 5% short
at 4 ns. The reference now runs at 245 uA.

5.6 Swing at the corners
------------------------

The resistor-into-diode reference gives 0.69 times the typical current at the
slow corners and 1.38 times at fast_cold, so the driver misses 250 mV at the
slow corners and the fast corner's output pair enters triode. A reference
whose current does not follow the supply and process is needed; biasing the
output gates 8% under vdda helped fast_cold and hurt slow_hot, and was not
kept.

6. Sequencer
============

6.1 Request during free-run ended its own pulse
-----------------------------------------------

``done``, still high from free-running, reached the synchroniser output at
the accepting edge and was read as the terminal count. The synchronised
``done`` is now ignored at the first clock after ``run`` rises, which a real
``done`` cannot reach.

6.2 Kit cells as black boxes
----------------------------

Yosys saw the kit cells without pin directions and reported every output
undriven. The Liberty file is now read with ``read_liberty -lib`` before
synthesis.

7. Simulation and measurement
=============================

7.1 Repeated time points
------------------------

ngspice writes several rows at a breakpoint. With 7 digits their times print
equal and the vector reader refused them as time not increasing. The decks
now write 12 digits, and a row repeated whole is read once.

7.2 Carrier shifted by the integration method
---------------------------------------------

Gear integration with a 10 ps step limit put the carrier 3% low against a
1 ps run. The trapezoidal method with reltol 1e-4 and a 10 to 20 ps step
limit stays within 0.3% and runs eight times faster than the 1 ps run.

7.3 Cost of the whole circuit
-----------------------------

The sequencer alone is 940 transistors. With the macro each Newton iteration
costs about 10 ms, almost all of it in device evaluation, and a 4 ps step
limit forced 40,000 steps for every 160 ns. The whole-circuit decks use a
50 ps step limit and reltol 1e-3, which halved the iterations.

7.4 Power window of three periods
---------------------------------

The power script averaged from the second to the fifth release, three
periods, and printed the pulse period as a quarter of that window. Its own
test with a known 100 ns period caught it. The bench now sends six pulses
and averages over the four periods from the second to the sixth release.

7.5 t80 interpolation
---------------------

Straight lines between half-cycle peaks put t80 1.4% late for a 0.3 ns
envelope. A parabola through the next peak removed most of it.
