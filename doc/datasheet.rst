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
own time base. A tank buffer clocks on every falling differential crossing,
a TSPC prescaler and a set/reset ripple counter count those crossings, and a
stop latch shunts the tank on the N-th of them, so the main lobe is 2f0/N
without a frequency reference. The macro runs from 1.2 V analog and digital
supplies on IHP SG13G2 sg13_lv devices, and a sequencer on sg13g2_stdcell
times each pulse from an external clock.

2. Ports
========

The macro's ports are listed below. Digital inputs are on vddd.

===============  =========  ===================================================
Port             Direction  Function
===============  =========  ===================================================
vdda, vddd, vss  supply     1.2 V analog, 1.2 V digital, ground
ant_p, ant_n     output     antenna, 50 ohm differential
bias_en          input      bias on, tank held shunted
run              input      release the tank; the burst runs to the terminal
                            count
free_run         input      test mode: no stop, the counter divides
                            continuously
cap[5:0]         input      capacitor code, 0 is the highest frequency
ibias[1:0]       input      VCO tail current code (1.1, 1.65, 2.2, 2.7 mA at
                            tt, bias bench, schematic)
n_code[2:0]      input      N = 2 (n_code + 1), legal values 1 to 7
done             output     terminal count reached, cleared when run falls
div_out          output     test pin, carrier / N in free-run mode, 1 pF load
===============  =========  ===================================================

3. Operation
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

The tank buffer, a mirror-loaded pair with a built-in offset of about 75 mV
at the tank, raises its clocks at each falling differential crossing (the
counted edge). The prescaler's state is preset high while run is low, so
ck2 rises on counted edges 2, 4 and so on. The counter is preloaded with
n_code, counts ck2 down and registers a count of one into last on the ck2
edge of counted edge N-2. The stop latch samples last and ck2_b while its
clock is low, and the sampled level gates the clock. On counted edge N the
gated clock drives one 32 um device on the shunt gate, so the shunt
conducts between the N-th rising crossing and the trough after it. The same
pulse sets a fire latch, which holds the stop until run falls, drops the VCO
tail, the buffer and the pre-driver, and raises done. The sequencer synchronises done and powers the
macro down.

The driver's output pair switches a tail of about 19 mA at tt, taken from
the same reference, into 50 ohm rppd loads in parallel with the antenna. A
small PMOS bleed on each output, fed from the same reference, keeps the pair
out of triode at the slow corners. The fully switched swing is
I_tail (R_L || 25 ohm), and the tank amplitude sets how close to it the pair
switches.

The bank's plates are pulled to the inverted code through rppd. When a bit
turns on, its plates are discharged by switches, and when it turns off, a
pull-up is pulsed for about 0.6 ns, so a burst one 5 ns clock after a code
change is on frequency.

4. Trim
=======

The production procedure holds the tank free-running at N = 16 and reads
div_out. For each target (3.5, 4.0 and 4.5 GHz) it searches the capacitor
code at the middle bias code, starting from a guess made from the code-32
frequency, keeps the nearer code of the final bracket, walks the bias code
from the middle to the lowest one whose antenna swing reaches 220 mV without
taking the tank over 800 mV peak differential, and searches again if the bias
code changed. The trim table holds, for each target, the capacitor and bias
codes, the carrier read at div_out and from the tank, the antenna swing and
the tank amplitude.

5. Figures
==========

The figures below come from the sign-off run of 21 December 2026 in
ngspice 45. The drawn core (tx_core) is simulated from its extracted layout
and the rest of the macro from its schematic. The corners are tt (1.20 V,
27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -20 C), and rows with one figure are judged at tt
alone. The sign-off pending list gives the reason for every figure that
misses its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - whole_typ, pulse errors in 40 pulses
     - 0
     - 0
     - --
     - --
     - --
   * - whole_corners, pulse errors in 3 pulses at cap 24
     - 0
     - 3 (missed)
     - 3 (missed)
     - no figure (step too small)
     - 3 (missed)
   * - power at 10 MP/s, N = 16, 4.0 GHz
     - at most 3.2 mW
     - 3.18 mW
     - --
     - --
     - --
   * - cycles, N = 4, 8, 16 at cap 0 and 63
     - 0 errors
     - 0
     - 82 (missed)
     - 102 (missed)
     - 0
   * - ringdown after the shunt
     - at most 1 period
     - 1.17 (missed)
     - 0.57
     - 0.19
     - 0.58
   * - cycles under mismatch, 10 samples at tt
     - 0 errors
     - 0 in every sample
     - --
     - --
     - --
   * - range_high, code 0
     - at least 4.75 GHz
     - 4.85
     - 4.83
     - 4.82
     - 4.88
   * - range_low, code 63
     - at most 3.25 GHz
     - 3.11
     - 2.99
     - 2.99
     - 3.24
   * - trim accuracy, 3.5, 4.0, 4.5 GHz
     - at most 1%
     - 0.48%
     - no figure
     - no figure
     - 1.18% (missed)
   * - swing at the trimmed codes
     - at least 200 mV
     - 244 mV
     - no figure
     - no figure
     - 233 mV
   * - startup, release to 80% of the settled amplitude
     - at most 1 ns
     - 0.58 ns
     - 0.76 ns
     - 0.79 ns
     - 0.24 ns
   * - model main-lobe bandwidth
     - within 10%
     - not built
     - --
     - --
     - --
   * - phase spread at 4.0 GHz (stretch), 10 samples at tt
     - under 5 deg
     - 0.02 to 0.41 deg
     - --
     - --
     - --
   * - stop delay, early margin
     - at least 0 ps
     - 74
     - 669
     - 673
     - 40
   * - stop delay, late margin
     - at least 0 ps
     - 14
     - -5014 (missed)
     - -5026 (missed)
     - 64
   * - stop delay margins, 10 samples at tt
     - at least 0 ps
     - early 71 to 80, late 0.04 to 25
     - --
     - --
     - --
   * - bank settling after a code change
     - at most 0.5%
     - 0.028%
     - 0.017%
     - 0.013%
     - 0.031%
   * - div_out against the tank's carrier
     - at most 0.5%
     - 0.005%
     - 100% (missed)
     - 100% (missed)
     - 0.009%
   * - prescaler speed, missed or extra edges
     - 0
     - 96 (missed)
     - 321 (missed)
     - 252 (missed)
     - 96 (missed)
   * - counter division errors
     - 0
     - 1 (missed)
     - 7 (missed)
     - 7 (missed)
     - 0
   * - counter last errors
     - 0
     - 14 (missed)
     - 28 (missed)
     - 28 (missed)
     - 14 (missed)
   * - counter preset after a wrap
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias start-up, pulses of 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - bias settling to 2%
     - at most 4 ns
     - 2.31 ns
     - 1.68 ns
     - 2.54 ns
     - 3.59 ns
   * - driver swing, 0.5 and 0.8 V tank
     - at least 240 mV
     - 256 mV
     - 275 mV
     - 237 mV (missed)
     - 246 mV
   * - core alone, code-0 carrier
     - at least 4.75 GHz
     - 4.84
     - 4.82
     - 4.80
     - 4.87

The drawn core is 27,683 um2, DRC clean in the kit's deck and matched in
LVS, with about 84 fF of extracted wiring on each tank node. Its plot below
is made by ``make plots`` (layout/plot.py) from the GDS that ``make layout``
builds.

.. figure:: tx_core_layout.png

   Drawn core, tank axis vertical, bank at the bottom.

6. Limitations
==============

The macro is signed off at no corner. The open rows and parts stand in the
sign-off pending list, which CI prints. The main design limits are these:

- At the slow corners the tank buffer misses counted edges at code 0, the
  prescaler takes about 300 ps from its clock to ck2, and last comes too
  late, so no burst stops on edge N there.
- At tt and code 0 the shunt lands near the peak of the inductor current,
  and the antenna takes about 1.2 carrier periods to fall below 10% of its
  peak, against one.
- The driver gives 237 mV at slow_hot for a 0.5 V tank at 4.5 GHz, short
  of the 240 mV it is designed for, because more pre-driver current would
  take the power over its limit.
- At fast_cold the trim picks bias code 0 for 4.5 GHz, where div_out
  misreads the small tank, so the trim error there is 1.18%.
- In the whole circuit at cap 24, bursts at tt and fast_cold ran three
  cycles long in whole_corners, while whole_typ at the same code was exact.
