..
   ---------------------------------------------------------------------------
   datasheet.rst   lucid-burst macro datasheet
   ---------------------------------------------------------------------------

=====================
lucid-burst datasheet
=====================

1. Description
==============

lucid-burst sends carrier bursts of exactly N cycles (N = 4 to 16, even) at
a trimmed carrier between 3.25 and 4.75 GHz into a 50 ohm differential
antenna. An NMOS cross-coupled LC VCO with a 6-bit switched MIM bank is its
own time base. A tank buffer clocks on each falling differential crossing,
a TSPC prescaler and a set/reset ripple counter count those crossings, and a
stop latch shunts the tank on the N-th of them, so the main lobe is 2f0/N
without a frequency reference. The macro runs from 1.2 V analog and digital
supplies on IHP SG13G2 sg13_lv devices, and a sequencer on sg13g2_stdcell
times each pulse from an external clock of 8 times the pulse rate up to
200 MHz.

2. Block diagram
================

The diagram shows the signal path. Everything inside the dashed box is the
drawn core (tx_core). The inductor is a lumped model outside the core.

.. code-block:: text

                 vdda (centre tap)
                     |
              tank_inductor (3.0 nH diff, Q 10 at 4 GHz, lumped)
               tank_p | tank_n
       - - - - - - - -+- - - - - - - - - - - - - - - - - - - - -   tx_core
      | vco: pair, tail enable, PMOS shunt, kick pair on tank_n |
      | capacitor_bank (6 bit, differential MIM switching)      |
      | tank_buffer (falling crossing) -> prescaler -> ck2      |-----> counter -> div_out
      | stop_latch (armed = last & ck2_b, fire latch) <- last   |<----- last
       - - - - - - - - - - - - - - - - - - - - - - - - - - - - -
            | tank_p/n                   | shunt, tail_en, done
            v                            v
      driver (AC-coupled pre-driver,     sequencer (sg13g2_stdcell)
      diff pair, rppd loads) -> ant      clk, tx_req -> bias_en, run
      bias_dac (Vgs/R reference, 2-bit VCO tail, nbias)

3. Pins
=======

The macro lucid_burst has the pins below. Digital inputs are on vddd and
switch rail to rail.

===============  =========  ========  ==============  ==================================
Pin              Direction  Type      Voltage range   Function
===============  =========  ========  ==============  ==================================
vdda             supply     power     1.08 to 1.32 V  analog supply, tank centre tap
vddd             supply     power     1.08 to 1.32 V  digital supply
vss              supply     ground    0 V             ground
ant_p, ant_n     output     analog    vdda - 0.55 V   antenna, 50 ohm differential,
                                      to vdda         0.24 to 0.32 V peak differential
bias_en          input      digital   0 to vddd       bias on, tank held shunted
run              input      digital   0 to vddd       release; the burst runs to the
                                                      terminal count
free_run         input      digital   0 to vddd       test mode: no stop, the counter
                                                      divides
cap[5:0]         input      digital   0 to vddd       capacitor code, 0 is the highest
                                                      frequency
ibias[1:0]       input      digital   0 to vddd       VCO tail code (1.1, 1.65, 2.2,
                                                      2.7 mA at tt); code 0 not near
                                                      cap 63 (section 13)
n_code[2:0]      input      digital   0 to vddd       N = 2 (n_code + 1), legal 1 to 7
done             output     digital   0 to vddd       terminal count reached, cleared
                                                      when run falls
div_out          output     digital   0 to vddd       test pin, carrier / N in
                                                      free-run, 1 pF load
===============  =========  ========  ==============  ==================================

The sequencer has the pins below. It drives bias_en, run, free_run,
n_code, cap and ibias of the macro and reads its done.

===============  =========  ==================================================
Pin              Direction  Function
===============  =========  ==================================================
clk              input      8 times the pulse rate, up to 200 MHz
rst_n            input      asynchronous reset, released on the clock
tx_req           input      pulse request, sampled on the rising clock edge
test_free        input      hold the macro free-running for the trim
n_req[2:0]       input      N of the next pulse
cap_req[5:0]     input      capacitor code of the next pulse
ibias_req[1:0]   input      bias code of the next pulse
done             input      the macro's done, synchronised in two flip-flops
error            output     set by a refused request or a missing done,
                            cleared by the next accepted request
busy             output     a pulse is in progress
===============  =========  ==================================================

4. Operating conditions
=======================

The table gives the default conditions, at which typical figures are
given, and the range over which the specification asks every row to hold.
Section 13 and the sign-off pending list give the rows that do not hold
over all of it yet.

==========================  ===================  ===========================
Condition                   Default              Range
==========================  ===================  ===========================
vdda, vddd                  1.20 V               1.08 to 1.32 V
Temperature                 27 C                 -20 to 85 C
Process                     typical (tt)         ss and ff, passives wcs and
                                                 bcs with them
Pulse rate                  10 MP/s              up to clk / 8
clk                         80 MHz               8 times the pulse rate to
                                                 200 MHz
N                           16                   4 to 16, even
Antenna                     50 ohm differential
div_out load                1 pF
==========================  ===================  ===========================

The sign-off corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C),
slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -20 C).

5. Electrical characteristics
=============================

The table gives the least, the typical and the greatest figure over the
corners at which each row is judged. Every figure comes from the sign-off
run of 21 December 2026 on a clean clone of 5ad32a7, in ngspice 45, with
the drawn core simulated from its extracted layout and the other blocks
from their schematics, unless the source column says otherwise. The README gives
every row at every corner, and the sign-off pending list gives the reason
for every figure that misses its limit.

.. characteristics begin

.. Generated by tools/results_table.tcl from the values of a sign-off run on 21 December 2026.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Bench
     - Source
   * - Carrier at cap 0
     - 4.813
     - 4.843
     - 4.876
     - GHz
     - range
     - extracted core, schematic blocks
   * - Carrier at cap 63
     - 2.986
     - 3.106
     - 3.235
     - GHz
     - range
     - extracted core, schematic blocks
   * - Carrier error after trim
     - 0.5554
     - 0.5554
     - 1.131
     - %
     - trim
     - extracted core, schematic blocks
   * - Antenna swing at the trimmed codes
     - 237
     - 247.1
     - 247.1
     - mV
     - trim
     - extracted core, schematic blocks
   * - Driver swing, 0.5 to 0.8 V tank
     - 244.3
     - 264.5
     - 285.5
     - mV
     - driver
     - schematic
   * - Release to 80% of the tank amplitude
     - 0.2432
     - 0.5876
     - 0.7841
     - ns
     - startup
     - extracted core, schematic blocks
   * - Shunt to antenna below 10% of its peak
     - 0.003129
     - 0.8901
     - 0.8901
     - periods
     - burst
     - extracted core, schematic blocks
   * - Stop delay above the window's early end
     - 39.87
     - 74.27
     - 676.3
     - ps
     - burst
     - extracted core, schematic blocks
   * - Stop delay below the window's late end
     - -5025
     - 14.45
     - 64.07
     - ps
     - burst
     - extracted core, schematic blocks
   * - Carrier error one clock after a code change
     - 0.006138
     - 0.01488
     - 0.0331
     - %
     - burst
     - extracted core, schematic blocks
   * - Bias settling to 2%
     - 1.854
     - 1.854
     - 3.585
     - ns
     - bias
     - schematic
   * - Supply power, 10 MP/s, N = 16, 4.0 GHz
     - 2.882
     - 2.882
     - 2.882
     - mW
     - power
     - extracted core, schematic blocks
   * - Start-phase spread under mismatch
     - 0.03289
     - 0.08527
     - 0.371
     - deg
     - phase
     - extracted core, schematic blocks
   * - Model main-lobe width against transistors
     - 0.92
     - 1.849
     - 1.849
     - %
     - model
     - model against extracted core

.. characteristics end

A burst is exact when the tank completes N cycles. The burst bench counts a
cycle at each rising zero crossing of v(tank_p) - v(tank_n) that follows a
dip below -2.5 mV and is confirmed above +2.5 mV (5 mV of hysteresis), from
run rising through vddd / 2 to the next release or the end of the record,
with the count disarmed at each release.

The start-phase spread above is simulated without noise, because ngspice's
devices are silent in a transient. The phase bench therefore also prints
an estimate of the spread that noise adds (noise_spread_deg_estimate). A
.noise run of the shunted tank just before release gives the tank's voltage
noise (about 120 uV rms at tt), the inductor's current noise adds kT/C, and
their sum against the tank amplitude at the measured crossing gives the
phase error, of which the expected range over five pulses is 2.326 sigma.
The estimate is about 0.03 deg at tt and leaves out the noise that the
pair and the tank's loss add during the ring-up.

6. Operation
============

One clock before release the sequencer raises bias_en. A Vgs/R reference,
whose core of about 70 uA stays on, drives the nbias line through a switched
mirror, and nbias settles to 2% within 4 ns. The VCO tail, the tank buffer
and the driver's pre-driver settle while a 180 um PMOS holds the tank at
zero differential voltage. When run rises, a one-shot lifts the shunt gate,
and a second one-shot started by the shunt gate pulls tank_n down through a
30 um kick device for 84 to 207 ps, shorter than a period at code 63 at
every corner, so every burst starts with the same positive lobe. A MIM from
the kick gate to tank_p cancels the gate's coupling into tank_n.

The tank buffer, a mirror-loaded pair at 3 mA with a built-in offset of
about 75 mV at the tank, raises its clocks at each falling differential
crossing (the counted edge). The prescaler's state is preset high while run
is low, so ck2 rises on counted edges 2, 4 and so on. The counter is
preloaded with n_code, counts ck2 down and registers a count of one into
last on the ck2 edge of counted edge N-2. The stop latch samples last and
ck2_b while its clock is low, and the sampled level gates the clock. On
counted edge N the gated clock drives one 32 um device on the shunt gate, so
the shunt conducts between the N-th rising crossing and the trough after it.
The same pulse sets a fire latch, which holds the stop until run falls,
drops the VCO tail, the buffer and the pre-driver, and raises done. The
sequencer synchronises done and powers the macro down.

The driver's output pair switches a tail of about 19 mA at tt, taken from
the same reference, into 50 ohm rppd loads in parallel with the antenna. A
small PMOS bleed on each output, fed from the same reference, keeps the pair
out of triode at the slow corners. The fully switched swing is
I_tail (R_L || 25 ohm), and the tank amplitude sets how close to it the pair
switches. When the stop fires, a 32 um NMOS pulls the tail switch's gate
down two stages after the driver's enable falls, so the antenna falls below
10% of its peak within one carrier period.

The bank's plates are pulled to the inverted code through rppd. When a bit
turns on, its plates are discharged by switches, and when it turns off, a
pull-up is pulsed for about 0.6 ns, so a burst one 5 ns clock after a code
change is on frequency.

7. Sequencer
============

A pulse starts when tx_req is sampled high on a rising clock edge while the
sequencer is idle and n_req is legal. The sequencer latches n_req, cap_req
and ibias_req, raises bias_en on that edge (clock k) and run one clock later
(k + 1), so the bias settles with the tank shunted for one clock. done is
synchronised in two flip-flops, and the macro is powered down (bias_en and
run low) on the clock after the synchronised done. At 200 MHz and N = 16 at
cap 63 the pulse ends five clocks after the accept.

The table lists every mode and how it ends.

==============================  ==============================================
Case                            Behaviour
==============================  ==============================================
Normal pulse                    bias_en at k, run at k + 1, power-down on the
                                clock after the synchronised done
Illegal n_req (0)               request refused, macro stays off, error set
Missing done                    run held for six clocks, then power-down with
                                error set
Request while busy              pulse ended at that clock, error set
Reset in mid-pulse              bias_en and run fall at once; error reads 0
                                after reset, as every register does
test_free                       bias_en, run and free_run high, settings
                                latched on entry, requests ignored without
                                error; an illegal n_req keeps the macro off
                                with error set
==============================  ==============================================

Every pulse end leaves one clock with run low, so the stop latch clears
before free-running can resume. A done that is still high at the accepting
edge, from a free-running macro, is ignored at the first clock after run
rises. rst_n clears every register at once and is released through two
flip-flops. The sequencer is synthesised onto sg13g2_stdcell (68 cells,
1054 transistors) for the whole-circuit benches, and is placed and routed
through the kit's stock OpenROAD flow at 200 MHz with the slow and fast
Liberty corners and a 5% derate. The routed block (107 cells before fill)
has 2.62 ns of setup slack and 0.13 ns of hold slack and no routing or
antenna violation. The self-checking testbench around the model checks
every output at every clock (3080 checks at 80 and 200 MHz over every case
of the table), and the reset test finds no unknown output in Icarus.

8. Trim
=======

The production procedure holds the tank free-running at N = 16 and reads
div_out. For each target (3.5, 4.0 and 4.5 GHz) it searches the capacitor
code at the middle bias code, starting from a guess made from the code-32
frequency, keeps the nearer code of the final bracket, walks the bias code
from the middle to the lowest one whose antenna swing reaches 220 mV without
taking the tank over 800 mV peak differential, and searches again if the bias
code changed. The swing that the walk compares is the largest differential
antenna swing of the free-running record from 2 ns after release to its end.
A code whose div_out stays flat counts as having no swing, so it is never
chosen. The trim table holds, for each target, the capacitor and bias codes,
the carrier read at div_out and from the tank, the antenna swing and the
tank amplitude.

The trim table has one line for each target, with the columns below.

==========  ======  =========================================================
Column      Unit    Contents
==========  ======  =========================================================
target_ghz  GHz     target carrier
cap                 capacitor code chosen
bias                bias code chosen
pin_ghz     GHz     carrier read at div_out, times 16
tank_ghz    GHz     carrier from the tank's differential crossings
swing_mv    mV      largest differential antenna swing of the free-running
                    record from 2 ns after release
tank_mv     mV      tank amplitude, peak differential
check               ok, or the limit that the final check found missed
==========  ======  =========================================================

9. Model
========

A timed real-number SystemVerilog model of the macro (model/lucid_burst.sv,
module lucid_burst) carries the records that are too long for transistors,
and the sequencer's testbench runs around it. It has the macro's pins, with
ant_p and ant_n as real outputs, and steps every 1 ps in Icarus. Its
equations are these:

- The carrier is f = 1 / (2 pi sqrt(L C)), with L = 3.0 nH and
  C = C_fixed + code C_unit for the binary-weighted bank.
- Release opens the shunt after release_delay, and the kick sets a first
  lobe of kick_charge / C. The envelope then approaches the settled
  amplitude with tau_rise. The settled amplitude is taken at cap 0, cap 63
  and the code of the burst record, interpolated in carrier between them,
  and scaled with the tail code.
- Each falling differential crossing is a counted edge. Counted edge N plus
  stop_delay shunts the tank, which steps to the inductor current times
  r_shunt and decays with L / r_shunt. done rises with the stop and clears
  when run falls. In free-run the stop is off, and div_out has a period of
  N carrier periods.
- The antenna is the tank, delayed by drive_delay, through
  drive_ceiling tanh(drive_gain v / drive_ceiling), and the driver's tail
  falls with tau_tail after the stop.

The model bench (model/model_bench.tcl, bench model) extracts the
parameters at each corner from block runs of the same netlist that the
other benches use. Two free-running records at cap 0 and cap 63 give
C_fixed and C_unit. One N = 16 burst at the code that the fit gives for
4.0 GHz gives the kick, the envelope, the delays, the shunt and the driver.
The bench then runs the model at the same code and compares the main-lobe
width of the two antenna spectra (tools/spectrum.tcl). The table gives the
parameters at tt, which are also the model's defaults.

===============  ==========  =================================================
Parameter        tt          Taken from
===============  ==========  =================================================
c_fixed          363.4 fF    free-running carrier at cap 0
c_unit           8.169 fF    free-running carriers at cap 0 and cap 63
amp_code0        843 mV      settled tank amplitude at cap 0, bias code 2
amp_code63       497 mV      settled tank amplitude at cap 63
amp_middle       727 mV      settled tank amplitude at the burst's code (20)
kick_charge      260.6 fC    first lobe of the burst times C
tau_rise         103.8 ps    envelope from the first lobe to the settled level
release_delay    275.2 ps    run at vddd / 2 to the start of the first cycle
stop_delay       179.2 ps    counted edge N to the shunt gate at vddd / 2
r_shunt          18.2 ohm    tank decay after the shunt, with the inductor's
                             series loss
drive_gain       0.377       antenna over tank, small signal
drive_ceiling    1.452 V     antenna ceiling of the tanh transfer
drive_delay      26.3 ps     tank to antenna
tau_tail         31.7 ps     antenna decay after the stop
ant_drop         0.285 V     antenna common-mode drop with the tail on
tau_bias         1.0 ns      not extracted; nbias within 2% in 4 ns
===============  ==========  =================================================

The model does not follow the slow corners' failure to count, because the
bench there stops on a transistor burst that never ends and prints no
figure. It has no noise, no supply dependence other than through its
parameters, and no bank settling after a code change.

10. Curves
==========

The curves are drawn by ``make datasheet-plots`` (tools/datasheet_plots.tcl)
from the run folder of the sign-off run of section 5.

.. figure:: plots/carrier_code.png

   Carrier against capacitor code at the four corners, from the range bench
   at the end codes and every trim point, extracted core.

.. figure:: plots/burst_n16.png

   An N = 16 burst at cap 0 and tt at the tank and at the antenna, with the
   shunt gate's fall marked, burst bench, extracted core.

.. figure:: plots/spectrum_n16.png

   Spectrum of an N = 16 burst at 4.0 GHz from the model and from the
   transistors, with the main lobe of each marked, model bench at tt.

.. figure:: plots/pulse_train_spectrum.png

   Line spectrum of a 10 MP/s train of N = 16 bursts over 20 us, from the
   model with its tt parameters (make record-spectrum).

11. Long records
================

Records too long for the sign-off run are make targets, and their tables
are generated into the documents below, failures included. The trim table
comes from the trim runs of the sign-off run named in section 5, the
mismatch table from make record-mismatch, and the pulse-train spectrum from
the model by make record-spectrum.

11.1 Trim at the four corners
-----------------------------

.. include:: records_trim.rst

11.2 Burst bench under mismatch, 100 samples
--------------------------------------------

.. include:: records_mismatch.rst

11.3 Spectrum of a pulse train
------------------------------

.. include:: records_spectrum.rst

12. Layout
==========

The drawn core is 27,683 um2, DRC clean in the kit's deck and matched in
LVS, with about 84 fF of extracted wiring on each tank node. Its plot is
made by ``make plots`` (layout/plot.py) from the GDS that ``make layout``
builds.

.. figure:: plots/tx_core_layout.png

   Drawn core, tank axis vertical, bank at the bottom.

13. Limitations
===============

The macro is signed off at no corner. The open rows stand in the sign-off
pending list, which CI prints. The main limits of the design are these:

- At the slow corners the tank buffer misses counted edges at code 0, the
  prescaler takes about 300 ps from its clock to ck2, and last comes too
  late, so no burst stops on edge N there, and the trim finds div_out flat.
  The same holds with ss devices at 1.08 V and the passives crossed.
- With typical devices at 1.08 V, at both -20 C and 85 C, the bursts at
  code 0 run long at every bias code, because last and the stop qualifier
  reach the stop latch too late: at 85 C and bias code 2 the N = 16, 8 and
  4 bursts run 28, 14 and 5 cycles, and at -20 C none stops before run
  falls. The bursts at code 63 are exact there. At 85 C the trim cannot
  trim 4.5 GHz, because div_out is flat at cap 6 with a 0.72 V tank; it
  trims 3.5 and 4.0 GHz to within 0.22%. With ff devices at 1.08 V and
  85 C, the code-0 bursts at bias code 0 run long, and those at codes 2
  and 3 are exact. At every crossing of 1.32 V the bursts are exact at
  bias codes 2 and 3, and at bias code 0 at code 0 (lucid-burst block
  benches at the crossings, make crossings).
- Bias code 0 is not to be used at the capacitor codes near 63. The tank
  there swings 0.15 to 0.3 V, the antenna swing stays under the trim's
  220 mV goal at every corner and crossing, and at most of them the bursts
  of N = 16 and 8 run 18 cycles. The trim never chooses a code whose swing
  misses its goal.
- The driver gives 237 mV at slow_hot for a 0.5 V tank at 4.5 GHz, short
  of the 240 mV it is designed for, because more pre-driver current would
  take the power over its limit.
- At fast_cold the trim picks bias code 0 for 4.5 GHz, where div_out
  misreads the small tank, so the trim error there is 1.18%.
- In the 100-sample mismatch record at tt, two samples sent a burst one
  cycle long at code 0 (N = 8 and 4), because last rose one counted edge
  late; the stop came inside its window in every sample (make
  record-mismatch).
- The start-phase spread is simulated without noise, because ngspice's
  devices are silent in a transient. Its noise part is an estimate from a
  .noise run of the shunted tank (phase bench, noise_spread_deg_estimate),
  which leaves out the noise added during the ring-up.
