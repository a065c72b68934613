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

1.4 Kick in the wrong direction
------------------------------

When the counted edge moved to the falling crossing, the one-shot still drove
the kick device on tank_p, so the first excursion of tank_p - tank_n was
negative. At the slow corners the first lobe of the burst bench was then
+8 mV before a -0.38 V swing, and the buffer's first clock fell on the kick
itself. The one-shot now drives the tank_n device, and the first lobe is
+0.32 V at slow_hot and +0.60 V at tt (burst bench, schematic).

1.5 Dip before the kick
-----------------------

With the kick on tank_n, the kick gate's rise coupled into tank_n through
the device's overlap capacitance and took the tank 7 mV negative about
20 ps before the kick. The 5 mV crossing detector then counted the kick as a
cycle, and every burst read N + 1 at tt and fast_cold. A MIM of about 10 fF
from the kick gate to tank_p now cancels the step (its twin on the idle gate
keeps the load equal), and the dip is under 2.5 mV at tt.

1.6 Code 0 pulled down by new loads
-----------------------------------

The falling-crossing buffer, the kick-balance MIMs and the bank's pull-ups
added about 10 fF of fixed tank capacitance, and the code-0 carrier fell from
4.94 to 4.86 GHz at tt (range bench). The tank pad MIM was trimmed from
111 fF to 101 fF.

1.7 Bank plates slow to rise after a change to code 0
-----------------------------------------------------

A burst one 5 ns clock after a change from code 63 to 0 ran 0.94% off its
settled carrier at tt (burst bench). The inverter that drives the plates' bias
resistors was a minimum device, and the two 5 kohm resistors held its output
at 0.34 V, so the MSB plates rose with a time constant of several ns and the
off switch's junctions pulled the carrier. The inverter is now scaled with the
bit, and a pull-up on each plate is pulsed for about 0.6 ns after the code
falls. The shift is now 0.02% at tt.

1.8 Kick cancelled by its own width at the slow corners
------------------------------------------------------

At slow_hot the kick one-shot was 403 ps wide against a 345 ps period at
code 63, so the kick device was still on when tank_n swung back and took
most of its own energy out again. The ring fell from 229 to 93 mV against a
316 mV settled amplitude, and t80 was 2.66 ns at slow_cold and 4.76 ns at
slow_hot. Wider delay inverters (2u/1u) and 4 um NAND pull-ups give a pulse
of 207 ps at slow_hot and 84 ps at fast_cold, and the kick reaches 0.72 to
1.24 of the settled amplitude at every corner and both end codes (startup
bench, extracted core). Feeding the NAND from the first delay stage gave a
0.43 V runt and no kick, and a doubled kick driver made the pulse too short
at fast_cold, so neither was kept.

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

2.4 Falling-crossing polarity and speed at the slow corners (open)
-----------------------------------------------------------------

The buffer now clocks on the falling crossing, with its mirror diode on the
tank_p side and the offset flipped, and its gates sit at 0.78 of vddd for
headroom at 1.08 V. At tt and fast_cold it clocks the prescaler to 5.5 GHz
from 0.6 V of tank swing. At the slow corners the sense node cannot fall below
about 0.3 V (tail node plus a drain drop), the clock inverters get at most
0.75 V of drive, and the clocks swing only 0.5 to 1.1 V at 5.35 GHz. In the
burst bench at slow_hot the buffer misses the second and third counted edges
at code 0 (4.86 GHz). A 400 uA mirror pair, a pseudo-differential pair,
resistor loads, a symmetric OTA, a two-stage AC-coupled stage and inverter
tapers of three and four stages were tried on the prescaler bench and
dropped. A self-biased inverter front end was not tried because its devices
are barely on at 1.08 V in the slow corner.

2.5 Third attempt at the slow corners (open)
--------------------------------------------

At slow_hot a fan-out-of-three inverter takes 77 ps (50 ps at tt) against a
93 ps half period at 5.35 GHz, and with a 1.0 V tank the sense node swings
0.18 to 0.92 V, so the weak NMOS of the 4:1 clock inverters cannot pull the
clocks below 0.57 V in the short high phase of sense. The table below lists
what was tried on the prescaler bench (schematic), with the missed or extra
edges of the 0.3 V case at 5.35 GHz unless stated.

=============================================================  ==========================================
Front end                                                      Result
=============================================================  ==========================================
self-biased inverter, replica bias                             96 at slow_hot, 89 at tt, no clocks
shared replica, resistor offset, four DC-coupled stages        stage 2 saturated, replica settled in 4 ns
AC-coupled chain, self-biased first stage                      gain 0.65 at slow_hot, no clocks
NMOS preamp and tail-less mirror comparator                    sense lagged about 140 deg, rest state lost
NMOS preamp and cross-coupled PMOS comparator                  latched, or held both outputs low
NMOS preamp and ratio threshold stage                          threshold node swung only 0.07 to 0.55 V
scaled preamp (300 uA a side), 25% offset comparator           3.2 to 4.4 mA, clocks stuck at slow_hot
mirror pair, offset resistor 2 um                              307 at slow_cold, counter lost its preset
mirror pair, offset resistor 2.5 um (kept)                     245 at slow_hot, 319 at slow_cold
mirror pair, clock-inverter NMOS 6 and 8 um                    errors halved at slow_hot, 33 back at tt
=============================================================  ==========================================

A self-biased 2/4 um inverter sits at 0.55 V with 14.5 uA at slow_hot, in weak
inversion, with a gain of 0.45 into its load, so a 0.25 V tank swing gives it
no more than 0.25 V of overdrive. Even with full clocks the TSPC's 2 um
precharge PMOS cannot finish in a 60 ps low phase at slow_hot. The buffer and
the TSPC must be resized together, with both layouts. With the 2.5 um offset
resistor the offset is about 65 mV at the tank, every 2.8 GHz case passes at
slow_hot, the prescaler bench passes at tt and fast_cold except the 0.3 V case
at 5.5 GHz, and the counter divides at tt (one run of 21 off) and fast_cold.
The prescaler takes 294 ps from its clock to ck2 at slow_hot, so last must
still come about 110 ps earlier at 3.5 GHz there. Buffer and prescaler draw
about 2.2 mA at 5 GHz at tt against the 1 mA planned for the whole counting
chain, and the buffer loads tank_n with 19.5 to 23.5 fF against 14.5 to
16.4 fF on tank_p at 2.8 GHz, which is not yet balanced.

2.6 Small tanks, and typical devices at 1.08 V and 85 C (open)
--------------------------------------------------------------

Bursts at bias code 0 and bursts with typical devices at 1.08 V and 85 C
ran long, and no bench had run either. On the burst bench with the extracted
core, bias code 0 gave 27, 16 and 6 cycles for N = 16, 8 and 4 at code 0 at
tt (54 cycle errors) and 109 errors at ff, 1.32 V, 85 C. Typical devices at
1.08 V and 85 C gave 34 errors at bias code 2 and 56 at code 3, all in the
bursts at cap 0, and 102 at code 0. At code 0 with bias code 0 the tank swings about
0.5 V. The 1.5 mA pair, whose sense node carries about 30 fF of drawn
wiring, then swung sense too little at 4.9 GHz for its 12/3 um inverter to
pull the prescaler's clock low, and the TSPC lost toggles.

The table lists what was tried. Attempt 1 is kept. Attempt 2 was run on the
extracted core's netlist with the named devices scaled, without redrawing,
and attempt 3 on a block bench of the buffer, prescaler, counter and stop
latch driven from a sine source, with estimated wiring.

==  ==========================================================  ===============================================
#   Change                                                      Result
==  ==========================================================  ===============================================
1   buffer tail 1.5 to 3 mA                                     bias 0 exact at code 0 at tt and fast_cold;
                                                                qualifier margin at tt 10 to 63 ps; 1.08 V,
                                                                85 C still 56 errors (28, 28, 8 at code 0)
2   1, with the clock inverter's NMOS 3 to 6 um, the TSPC's     1.08 V, 85 C unchanged (53 errors); qualifier
    stage-1 PMOS 2.4 to 3.2 um, stage-2 NMOS 5 to 3 um, and a   margin at tt down to 2 ps
    twice wider ck2 buffer
3   1 and the clock and TSPC sizes of 2, with state preset      the first rise of state takes 128 ps, the TSPC
    low, ck2 through three inverters so that the counter takes  toggles once too often and the stop comes four
    the one-stage edge, and the latch's phase taken from state  counted edges late
==  ==========================================================  ===============================================

The tail alone shortened the margin of last at tt: its 100-sample mismatch
record (make record-mismatch, extracted core) found 13 samples with wrong
bursts at code 0, against 3 before, with last reaching the stop latch up to
370 ps late, two of them among the ten samples of the sign-off run. The
kept design
therefore also widens the clock inverter's NMOS from 3 to 4.5 um, which ends
each clock pulse sooner, and the NMOS of the first ck2 buffer stage from 0.6
to 1.2 um, so that ck2 follows the rise of state sooner. At tt, code 0, last
then reaches the stop latch 16 to 27 ps ahead of its edge at bias code 2 and
3 to 11 ps ahead at bias code 0 (burst bench, extracted core, 22 December).
The mismatch record then finds two samples with a code-0 burst one cycle
long and the stop inside its window in all 100 (notes 3.12).

With attempt 1 the stop delay at fast_cold fell from about 150 to 119 ps, so
the early margin of the window there is 16.7 ps (burst bench, extracted
core). The same gain with the extra tail switched on only during the burst
by drive_en would keep the power near 2.84 mW, but needs a second tail row
in the layout. The kept design reads 2.95 mW against 2.88 mW before (power
bench, extracted core).

At 1.08 V and 85 C an FO4 inverter takes 96 ps, against 78 ps at tt 1.2 V.
From counted edge N-2, the path through the clock inverter, the TSPC's
rising state, the two-stage ck2 buffer and the counter's last register took
about 600 ps in the extracted core, where the stop latch allows about
370 ps at 4.85 GHz (two periods, plus the stop clock, less the latch), and
the qualifier path through the ck2_b inverter and the three-stack latch was
25 to 45 ps late on the block bench. Both paths must come about 80 ps
earlier, which the TSPC's loaded state node does not give. With the kept
design the code-0 bursts at 85 C and bias code 2 run 28, 14 and 5 cycles
for N = 16, 8 and 4 (39 cycle errors), at -20 C none stops before run
falls, and the bursts at code 63 are exact. The trim at 85 C trims 3.5 and
4.0 GHz to within 0.22% but finds div_out flat at cap 6, with a 0.72 V
tank, so 4.5 GHz is not trimmed there (make crossings, extracted core,
22 December).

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

3.4 The stop misses edge N at cap 0
-----------------------------------

At 4.96 GHz the arming level rises about 15 ps after the counted edge
reaches the latch, so the stop is missed and the tank runs until run falls.
The arming level waits for ``ck2_b``, which follows the tank crossing by
about 205 ps (75 ps in the sense stage and 130 ps in the prescaler), and the
latch adds about 80 ps, against one period of 202 ps. Bursts at 3 GHz and at
the mid-band codes stop on edge N. The fix is the fallback of the plan, a
trim bit that moves the stop to the preceding falling crossing at the
highest codes, or a faster divider path for ``ck2_b``. The counted edge
moved to the falling crossing instead (notes 3.5 to 3.9), and no trim bit
stands in for the stop.

3.5 Stop delay spread over the corners
--------------------------------------

With the counted edge on the falling crossing, the stop must reach the shunt
gate at 30% of vddd inside 0.3 T63 + 10% to 1.2 T0 - 10% of each corner's
band, about 106 to 221 ps, so its spread from fast_cold to slow_hot must stay
under about 2 to 1. A direct clocked stack on the 250 fF shunt gate took 45,
64 and 110 ps from the clock at fast_cold, tt and slow_hot (2.4 to 1). Three
current-limited ramps on the shunt gate were tried. With the switches above a
fixed current source, the source fell into triode below about 0.4 V of shunt
gate at 1.08 V, and the slow corner stayed 1.8 to 2 times the fast one. The
stop latch now takes the counted clock through a first stage whose pull-down
is a mirror of nbias into a small node, so that delay grows with the supply,
and a 40 um stack then pulls the shunt gate directly. In the burst bench the
delay is 153 ps at code 0 and 175 to 180 ps at code 63 at fast_cold, and 156
and 213 to 221 ps at tt (schematic).

3.6 Fire latch ahead of its own stack
-------------------------------------

A static fire latch holds the stop until run falls. Set from the undelayed
clock, it reached the shunt gate through its hold device before the delayed
stack did, so the stop delay followed the fast path. The latch is now set from
the delayed clock.

3.7 Arming after the counted edge at code 0 (open)
--------------------------------------------------

At tt and code 0 the armed level rises about 30 ps after the latch's clock
edge of counted edge N, because last comes about 20 ps after 1.5 T past
counted edge N-2 (the prescaler takes about 180 ps from its clock to ck2).
The stop still fires on edge N, because the stack's clock is delayed by the
fixed-current stage, but the margin is negative. The qualifier margin is
printed by the burst bench; at fast_cold it is 26 ps at code 0.

3.8 The fixed-current stage eats the clock pulse
------------------------------------------------

With the core drawn and extracted, the N = 4 burst at code 0 at fast_cold
misses its stop, and the stop delay at tt grew by about 35 ps (186 to 239 ps,
burst bench on the extracted core), past the late end of the window at code
63 and with a ring-down of 1.13 periods. The fixed-current stage delays only
the rising clock edge, so the stack's clock pulse shrinks to a few tens of ps
at 5 GHz, and the fire latch, set from that pulse, does not always flip. The
fix is to set the fire latch from the clock itself, put the fixed-current
stage after the static fire level with more current (about 1.2 mA), and pull
the shunt gate with one 32 um device. A schematic of that fix cannot be judged
without its layout, because on the schematic alone the core lacks the wiring
that the pad MIM used to stand for.

The fix as planned was built and drawn and did not meet the window. It put
five gates between the counted clock and the shunt gate (43 to 60 ps from
clk to fire_b, 59 to 63 ps to fire, 44 to 52 ps through the fixed-current
stage, 40 ps to fire_late and 41 ps to the shunt gate at tt), so L was 332
to 337 ps at tt and the code-0 bursts ran N + 1 cycles. Note 3.9 gives what
replaced it.

3.9 Clock gate ahead of one stop device
---------------------------------------

The sampling latch and a NAND of clk and armed now form a clock gate, and an
inverter from the NAND drives one 32 um device on the shunt gate. armed
drives only the NAND, and the gated pulse keeps the width of clk. The fire
latch is set by the gated clock, so every pulse that pulls the shunt gate
also drops the tails and raises done. The fixed-current stage now only delays
the hold device behind the stop device. The latch clock is a NOR of clk and
free_run, so the latch never arms in free-run. The table below lists the
attempts on the extracted core at tt (burst bench).

=================================================  ============================================
Stop path                                          Result at tt
=================================================  ============================================
planned fix, five gates                            L 332 to 337 ps, N + 1 cycles at code 0
clk straight into a 24 um stack                    clk_stop peaked at 0.88 to 1.07 V, stops lost
two skewed inverters, 40 um stack                  one cycle late at code 0, partial stop at fast_cold
NAND clock gate, fire latch set from clk           armed 28 ps after clk, fire never set at code 0
fire latch set from the gated clock                ring-down 1.29 periods
driver enable from fire_b                          ring-down 1.21, stop_late +13.9 ps
wider latch clock pair, lighter armed inverter     kept
=================================================  ============================================

With the 2.5 um buffer offset of note 2.5, the burst bench on the extracted
core gives L of 183 to 209 ps at tt and 144 to 158 ps at fast_cold, with late
margins of 14.8 and 64.1 ps, and every burst exact at both corners. The
ring-down at tt was still 1.17 periods (note 3.10).

3.10 Shunt near the inductor current's peak at code 0
-----------------------------------------------------

At tt and code 0 the shunt lands at about 0.88 T, near the peak of the
inductor current, and leaves a residual of about -0.05 V on the tank that
decays over about 150 ps. The antenna follows it nearly one to one, because
drive_en falls about 70 ps after the shunt and the driver then needs four
more stages into the 450 fF gate of its tail switch. The antenna stays above
10% of its peak until 235 to 247 ps after the shunt, 1.1 to 1.27 periods.
At code 63 the ring-down is 0.36 to 0.44 periods. A 32 um NMOS on the tail
switch's gate, driven from the first inverter of the driver's enable chain
or from an inverter of its own, turned the tail off two stages after
drive_en fell instead of four, and the ring-down at tt fell to 0.89 and 0.91
periods (0.44 at fast_cold, burst bench on the extracted core). The power
bench then read 3.21 and 3.25 mW at tt against 3.18 mW without it, over the
3.2 mW limit, and the cause was not found, so the device was not kept. The
cause was the power bench itself, whose bursts ran 5 to 7 cycles long
(note 3.11), so its figure moved with the burst length. With the bench
mended the device is back (xout_kill, a 32 um NMOS driven from the first
inverter of the enable chain). The ring-down is 0.89 periods at tt and 0.43
at fast_cold (burst bench, extracted core), and the power bench reads
2.88 mW at tt with the 4.4 mA pre-driver of note 5.9.

3.11 Extra cycles in the whole-circuit runs
-------------------------------------------

With the clock-gated stop latch, whole_corners (trapezoidal integration,
reltol 1e-3, cap 24, bias 2) ran every burst at tt and fast_cold three
cycles long (19, 11 and 7 cycles for N = 16, 8 and 4), and the power bench,
with the same settings at cap 21, sent 21 to 23 cycles a pulse, so its
3.18 mW was read on bursts longer than N = 16. A run of the first
whole_corners pulse that saved the stop nodes showed the cause. At that
reltol the trapezoidal method took the release in steps of 30 to 100 ps,
too coarse for the 84 to 207 ps kick, so the tank started about 0.4 ns late
with a 75 mV first lobe and the tank buffer missed the first three counted
edges. The same deck with reltol 1e-4, or with Gear integration at 1e-3,
started the tank at release and clocked the stop latch 16 times before the
shunt. Gear at 1e-3 was tried first in both benches. whole_corners then
sent exact pulses at tt and fast_cold, but in the power bench (cap 21, bias
code 1) the prescaler lost edges, done never rose and every pulse ran to
the sequencer's timeout. With the trapezoidal method at reltol 1e-4 the
first power pulse stopped after 16 counted edges, so whole_corners and the
power bench now run at reltol 1e-4, as the burst bench does, at about twice
the CPU time. whole_corners then sent exact pulses at tt and fast_cold, and
the power bench read 2.75 mW at tt on bursts of 16 cycles (signoff sim,
extracted core), against the 3.18 mW read on the long bursts. A 6 ps earlier ``run`` edge from a changed sequencer netlist
had moved the long bursts by a further two cycles, which is how the fault
showed up.

3.12 Stop failures in 2 of 100 mismatch samples (open)
-----------------------------------------------------

The first 100-sample mismatch record of the burst bench at tt (make
record-mismatch, extracted core, 21 December) found wrong bursts at code 0
in three samples and the stop just late in its window in five more, which
the ten samples of the sign-off run had not met. In two of them last
reached the stop latch about 230 ps after its clock edge of counted edge
N-1, so the latch armed one counted edge late. The faster clock inverter
and ck2 buffer of notes 2.6 gave last 16 to 27 ps of margin at code 0, and
the record of 22 December finds the stop inside its window in all 100
samples (late margin 22.6 to 42.3 ps, early margin 64.7 to 76.3 ps). Two
samples still send a code-0 burst one cycle long: sample 32 at N = 8 and 4,
and sample 74 at N = 4. There last rises after counted edge N-1 instead of
N-2, and the stop follows it on time, so the counter reaches its last state
one counted edge late. The record saves no prescaler or counter node, so
the edge that the counter misses is not found yet.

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

4.6 Counter rebuilt on TSPC bits
--------------------------------

The division by 18 of note 4.4 came from the reload gate, which opened on the
next ck2 edge while the zero flag was still high for one flip-flop delay and
preloaded the count again just after a count edge. The counter now has TSPC
bits whose count is forced while loading, a first stage that reloads
synchronously on counted edge N in free-run (toggling for an odd n_code, held
for an even one), a latched wrap flag that holds the upper bits from edge N-1
to N+1, and a master-slave register for last whose slave pull-down takes ck2
itself. Every state node is forced statically while run is low, so a burst
after a missed stop starts from its preset. The counter bench divides by
exactly N at every n_code at tt and fast_cold. A TSPC last register dipped to
0.6 V when the count was not one, which would have armed the stop latch, and
was replaced by the master-slave register.

4.7 last late at the slow corners (open)
----------------------------------------

At the slow corners the prescaler takes about 300 ps from its clock to ck2 and
the counter 116 ps from ck2 to last, so last misses 1.5 T after counted edge
N-2 even at 2.8 GHz (counter bench, by 5 to 9 ps) and by hundreds of ps at
5.35 GHz. At slow_hot in the burst bench last never rises in the code-63
bursts of N = 16 and 8.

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

5.7 A reference that holds over the corners
-------------------------------------------

A beta multiplier gave 0.61, 0.85 and 1.12 times its typical current at
slow_cold, slow_hot and fast_cold and settled in 6 to 13 ns, and was dropped.
The reference now holds the gate voltage of one NMOS, biased near its
zero-temperature-coefficient density, across an rppd resistor, so its current
follows Vgs/R. Its unit current is within -6.4% and +4.6% of typical over the
four corners (bias bench). Switched with bias_en, the compensated loop settled
in 9 to 12 ns, so the core of about 70 uA stays on and a separate 200 uA
mirror, switched by bias_en, drives nbias through its own diode. nbias settles
to 2% within 1.6 to 3.5 ns. Earlier versions oscillated (phase margin -87
degrees without compensation), latched at high current until the comparison
PMOS was halved, and fired the start-up at the operating point until it sensed
a copy of the core current.

5.8 Driver swing at slow_hot
----------------------------

With the tail tracking the flat reference, the antenna swing is within -9.1%
and +9.2% of tt over the corners, but only 217 mV at slow_hot for a 0.5 V
tank at 4.5 GHz against the 240 mV that the driver is designed for. The output
pair, with its gates at vdda and its drains about 0.5 V lower, reaches triode
at the peaks, and a larger tail does not help (20.6 mA gave 215 mV). At
4.5 GHz the 4 mA pre-driver gives the pair only about 0.35 V of gate drive.
Biasing the pair's gates below vdda was the next step considered. Note 5.9
gives what was built.

5.9 Swing against power
-----------------------

A PMOS bleed on each output, fed from one nbias unit through a 1:40 mirror,
keeps the output pair out of triode at slow_hot (232 mV against 216 mV
without it, for about 2.4 mA of bleed). A larger bleed went into triode on
the off side near vdda and gave less. A 4.4 mA pre-driver then reached
243.8 mV at slow_hot with the swing within -7.7% and +7.6% of tt, but took
the power at tt to 3.33 mW, over the limit, because the pre-driver runs
through the whole bias phase. With a 3.6 mA pre-driver the power is met and
the swing at slow_hot is 237 mV (driver bench, schematic), so the
driver_swing row stayed open after its fourth recorded attempt. The 3.33 mW
was read on bursts 5 to 7 cycles long (note 3.11). With the power bench
mended, the 4.4 mA pre-driver and the two-unit bleed feed are back, the
driver bench gives 244 to 285 mV over the four corners (244 mV at
slow_hot, schematic), and the power bench reads 2.88 mW at tt with the tail
switch pull-off of note 3.10. The swing stays within -7.6% and +7.9% of
its tt figure over the four corners (driver bench, whose typical figures
were updated to the new tt run). The driver's
tail bias node carries about 1.3 pF from one 100 uA unit and takes about
8 ns to settle at slow_hot, so a 5 ns bias phase costs 5% of swing there.

5.10 Trim bias walk in the wrong direction
------------------------------------------

At tt and 4.5 GHz the middle bias code took the tank over 0.8 V, and the walk
went up from it, so no code was found although bias 1 gave 257 mV at a
724 mV tank. The trim now finds the lowest code that meets the swing and then
checks the tank limit. It also chose bias 0 at 4.0 and 4.5 GHz at tt, where
the swing reached 220 mV but div_out stayed flat with a 394 to 511 mV tank.
A code that leaves div_out flat is never chosen now.

5.11 div_out misreads with a small tank (open)
----------------------------------------------

At fast_cold the trim picks bias 0 for 4.5 GHz (582 mV tank, 250 mV swing),
and there div_out reads 0.4 to 5% away from the tank's own carrier (cap 8
read 4.305 GHz against 4.529 GHz), so the trim error was 2.06% with a 10 ps
step limit and is 1.18% with the 4 ps limit of note 7.10 (trim at
fast_cold, extracted core). At tt the tank
buffer stops clocking below about 0.5 V of tank. A bias reference of
1.25 mA instead of 1.0 mA gave a 642 mV tank and div_out within 0.08% in a
single point, and is the next step, with trim, startup, power and bias rerun
at every corner.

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

6.3 Timeout disabled in test mode
---------------------------------

A pulse that was running when ``test_free`` rose, and got no ``done``,
never ended, because the timeout was gated by ``test_free``, and the macro
stayed powered. The gate was removed, so such a pulse times out with
``error`` before free-running starts.

6.4 Free-run with stale settings
--------------------------------

Free-run straight after reset used the reset value of ``n_code`` (0), or
the settings of the previous pulse. Free-run now latches the requested
settings when it starts and refuses an illegal ``n_code`` with ``error``.

6.5 Reset released on different clocks
--------------------------------------

``rst_n`` cleared every register asynchronously and released them
asynchronously as well, so registers could leave reset on different clock
edges. Reset now asserts at once and is released through two flip-flops.

6.6 Figures printed under their bench's name
--------------------------------------------

The logic testbench printed ``logic.failures = N``, which the sign-off
command does not read as a figure, because it adds the bench name itself.
Both testbenches now print bare names (``failures``, ``unknown_outputs``).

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

7.6 Run time of the whole circuit
---------------------------------

Nearly all of the whole-circuit run time is device evaluation (230 s of 250 s
in a whole_corners run at tt, 4.6 Newton iterations a time point). KLU and a
1 ns step limit between bursts cut that run from 6.9 to 4.2 minutes with the
same pulse counts. A trtol of 15 was tried and gave wrong pulses, and was not
kept.

whole_typ still took 45 CPU minutes on one core on the extracted core,
against 20, and as the longest run it set the length of the whole sign-off
run. Its twenty N = 16 pulses and its twenty N = 8 pulses now run as two
records side by side, each from reset (benches/whole_typ.tcl), which halves
the time to the figure but not its CPU time. At tt both records sent 20
exact pulses (signoff sim, extracted core).

7.7 A detector armed between release and kick
---------------------------------------------

The crossing detector armed on the first sample of each burst when that sample
lay below -2.5 mV, so a residual from the previous stop turned the kick's
first rise into a counted cycle. It now starts disarmed at every release, and
a tcltest case starts a burst from a -3 mV residual.

7.8 Node names of the extracted core
------------------------------------

The extracted core is flat, so an inner node such as the stop latch's armed
level is named xstop_armed there and xstop.armed in the schematic. The burst
bench probes the extracted name, and a schematic run of it needs the other.

7.9 whole_typ stopped at 93 ns on the extracted core
----------------------------------------------------

With the extracted core, whole_typ with a 1 ns step limit and the
trapezoidal method stopped at 93 ns with a step too small at the clock
input, with KLU and without it, while the shorter whole_corners record ran
through with the same settings. With Gear integration it runs to the end:
40 pulses sent, none wrong, in 41 CPU minutes on one core (signoff sim at tt);
a 50 ps step limit with the trapezoidal method also ran through, in 48.

7.10 Carrier read low with a 10 ps step limit
---------------------------------------------

The range bench took steps of about 9 ps while the tank ran, under a 10 ps
limit and reltol 1e-4, and read the carrier low by 0.68% at code 0 and 0.29%
at code 63 against a 3 ps limit (4.8185 against 4.8514 GHz and 3.0982 against
3.1071 GHz at tt, range bench on the extracted core). An ideal LC tank at
4.8 GHz shows the same error, about (w h)^2/12 for a step h, so the 0.3% of
note 7.2 was too small. The range bench now runs with a 4 ps limit (4.8488
and 3.1064 GHz at tt), which costs 1.9 times the CPU time, and releases 1 ns
earlier with a record 4.5 ns shorter to pay part of it. Benches that count
cycles or time the stop keep their larger limits, because they compare the
stop with crossings of the same simulated tank. A 50 ps limit between bursts
took 14% off the burst bench and moved no stop delay by more than 0.2 ps.

7.11 Two trim points at one printed time
----------------------------------------

With the 4 ps step limit the last step of a trim point could be a few fs
long, and with 12 digits its time printed equal to the one before while the
values differed, so the vector reader refused the record and two targets at
tt went untrimmed. The trim's points now print 15 digits.

7.12 Trim point stopped at its last time step
---------------------------------------------

With typical devices at 1.08 V and 85 C, the trim point at cap 21 and bias
code 0 ran its whole 13.8 ns record with div_out flat, and ngspice stopped
at the record's last point with a time step too small, so the trim ended
there with no figure (make crossings). The record is 3450 steps of the 4 ps
limit, and the same deck ending 1 ps earlier or later ran through. The trim's
records now end half a step off the step grid.

8. Layout
=========

8.1 Pad MIM and the drawn wiring
--------------------------------

The drawn core adds about 84 fF of wiring to each tank node, 24 fF of it
between them, mostly inside the shunt. With the pad MIM of the schematic the
code-0 carrier fell to 4.18 to 4.32 GHz on the extracted core (range bench),
so the pad was removed from the schematic and the layout. Without it the
extracted core gives 4.79 to 4.85 GHz at code 0 and 2.98 to 3.23 GHz at code
63 over tt, slow_hot and fast_cold.

8.2 Generator and rule traps
----------------------------

Magic's single-finger devices under about 1 um broke the Metal2 spacing at
their gate pads, so their diffusion columns leave on Metal1 stubs. rppd came
out without its EXTBlock layer, and LVS saw no resistors, so a script adds
that layer over every resistor. Generator .mag files without magscale were
scaled by 2 when the core read them, so the core reads the blocks' GDS. A
tap strap drawn on a row's first column shorted a signal to vss until the
rows began with a device whose sources sit on the rails.

9. Model
========

9.1 Parameter names not matched in Icarus
-----------------------------------------

The model read its parameter file through a case statement on the name.
Icarus 13 compared the string labels as vectors of unequal width, so no
parameter was set and the model's antenna stayed flat. The names are now
matched by an if chain.

9.2 Envelope fit from the phase origin
--------------------------------------

A single exponential fitted from release hit its 10 ps bound and gave a
kick of -1.3 MV when a burst overshot at its second lobe. The envelope now
starts at the kick's first lobe, and only its time constant (at least T/8)
and its settled level are fitted.

9.3 Shunt decay below the threshold
-----------------------------------

The decay after the shunt was read from the time the tank fell under 2% of
its peak, but the shunt leaves a residual of about -14 mV that lies above
that level, so the model bench failed at tt. The threshold is now taken
against the residual.

9.4 Model bench over its budget
-------------------------------

The first model bench took 227 CPU seconds at tt with a 4 ps step and long
free-running records. An 8 ps step reads the carrier about 0.4% low, but
the model takes its bank from the same records, and the lobes agreed within
0.02% at tt (0.16% with the 4 ps step), so the bench now runs with 8 ps and
shorter records in about 92 CPU seconds a corner.

9.5 Burst recorder hang
-----------------------

The model's burst recorder hung when bias_en was scheduled after run,
because its delay came out negative. Bias and run are now scheduled
independently.
