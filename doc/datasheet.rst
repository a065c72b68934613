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
30 um kick device, so every burst starts with the same positive lobe. A MIM
from the kick gate to tank_p cancels the gate's coupling into tank_n.

The tank buffer, a mirror-loaded pair with a built-in offset of about 75 mV
at the tank, raises its clocks at each falling differential crossing (the
counted edge). The prescaler's state is preset high while run is low, so
ck2 rises on counted edges 2, 4 and so on. The counter is preloaded with
n_code, counts ck2 down and registers a count of one into last on the ck2
edge of counted edge N-2. The stop latch samples last and ck2_b while its
clock is low. On counted edge N the clock passes a first stage whose
pull-down is a fixed current mirrored from nbias, so its delay grows with
the supply, and then opens a 40 um stack on the shunt gate. The shunt
conducts between the N-th rising crossing and the trough after it. A fire
latch holds the stop until run falls, drops the VCO tail, the buffer and the
pre-driver, and raises done. The sequencer synchronises done and powers the
macro down.

The driver's output pair switches a tail of about 17.8 mA at tt, taken from
the same reference, into 50 ohm rppd loads in parallel with the antenna.
The fully switched swing is I_tail (R_L || 25 ohm), and the tank amplitude
sets how close to it the pair switches.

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

The figures below come from ngspice 45 runs of the project's benches on the
schematic (no layout is drawn yet), at the typical corner (tt, 1.20 V, 27 C)
unless stated. Each names its bench.

The figures are from the first sign-off run of the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Bench
   * - whole_typ, pulse errors in 40 pulses
     - 0
     - 0 (40 sent, 37 min on one core)
     - --
     - --
     - --
     - whole_typ
   * - whole_corners, pulse errors in 6 pulses
     - 0
     - 0
     - 6
     - 6
     - 0
     - whole_corners
   * - power at 10 MP/s, N = 16, 4.0 GHz
     - at most 3.2 mW
     - 2.88 mW
     - --
     - --
     - --
     - power
   * - cycles, N = 4, 8, 16 at cap 0 and 63
     - 0 errors
     - 77 (cap 0 misses the stop; cap 63 exact)
     - 106
     - 106
     - 0
     - burst
   * - ringdown after the shunt
     - at most 1 period
     - 0.77
     - 0.49
     - 0.46
     - 0.19
     - burst
   * - cycles under mismatch, 10 samples at tt
     - 0 errors
     - 77 in every sample (cap 0)
     - --
     - --
     - --
     - burst
   * - range_high, code 0
     - at least 4.75 GHz
     - 4.94
     - 4.89
     - 4.87
     - 4.98
     - range
   * - range_low, code 63
     - at most 3.25 GHz
     - 2.99
     - 2.87
     - 2.87
     - 3.12
     - range
   * - trim accuracy, 3.5, 4.0, 4.5 GHz
     - at most 1%
     - 0.37%
     - no figure (div_out flat)
     - no figure (div_out flat)
     - 6.1% (div_out reads carrier/18 at 3.5 GHz)
     - trim
   * - swing at the trimmed codes
     - at least 200 mV
     - 238 mV
     - no figure
     - no figure
     - 224 mV
     - trim
   * - startup, release to 80%
     - at most 1 ns
     - 0.30 ns
     - 1.81 ns
     - 2.36 ns
     - 0.22 ns
     - startup
   * - model main-lobe bandwidth
     - within 10%
     - not built
     - --
     - --
     - --
     - --
   * - phase spread at 4.0 GHz (stretch), 10 mismatch samples
     - under 5 deg
     - 0.05 to 10.1 deg (the first pulse after power-up is up to 10 deg early)
     - --
     - --
     - --
     - phase

6. Limitations
==============

The first cut is signed off at no corner. The open rows and parts stand in
the sign-off pending list, which CI prints. The known design limits are
these:

- The stop misses edge N at cap 0 (4.96 GHz at tt), because the arming
  level waits about 205 ps for the inverted prescaler output against a
  202 ps period.
- The prescaler divides only up to about 4.0 to 4.3 GHz at the slow corners.
- The bias reference is a resistor into a diode, so the driver and VCO
  currents follow supply and process by -31% and +38%.
