..
   ---------------------------------------------------------------------------
   design_review.rst   review findings against the plan, as built
   ---------------------------------------------------------------------------

=================================
lucid-burst design review record
=================================

1. Scope
========

The plan was reviewed before design work started by reviewers who had only
the requirements and the plan, and the changed stop scheme (the counted edge
moved to the falling crossing) was reviewed the same way. A second reading of
the plan added four cases. Each finding came with a failing case worked by
hand. The tables record the fix as it is built now and the bench, row or test
that covers it. Where a fix is not met yet, the pending list holds the row.

2. Findings on the plan
=======================

The findings of the first review are listed in its order, with their severity.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 34 22

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - DR-1
     - high
     - Arming the stop from edge N-1 leaves about 0.7 T for seven stages and
       gives N+1 cycles at cap 0.
     - The counter registers ``last`` on the ck2 edge of counted edge N-2.
       The stop latch samples ``last`` and ``ck2_b`` while its clock is low.
     - ``cycles`` row (burst bench), which prints ``last_setup_ps`` for every
       burst.
   * - DR-2
     - high
     - A long stop path takes 320 ps at tt against a 202 ps period.
     - The stop is counted on the falling crossing, so the path has about
       1.2 T at code 0 (DR-13). The clocked stack pulls the shunt gate
       directly, and tails and ``done`` hang on a separate fire latch. No
       trim bit stands in for the stop window.
     - ``stop_early`` and ``stop_late`` rows and the stop delay of every
       burst (burst bench).
   * - DR-3
     - high
     - A 12 mA tail into 50 ohm loads and the antenna cannot reach 200 mV.
     - AC-coupled pre-driver, output pair gates at vdda, rppd loads of
       50 ohm, a tail of about 19 mA from the flat reference and a small
       PMOS bleed on each output.
     - ``swing`` row (trim bench) and the project's ``driver_swing`` row
       (driver bench).
   * - DR-4
     - high
     - The fixed tank capacitance with the driver on the tank reaches
       0.25 pF and code 0 falls to 4.64 GHz at slow_hot.
     - Only the pre-driver loads the tank (24 fF differential). The fixed part
       is brought to its budget with a MIM pad in tx_core, trimmed when the
       buffer and kick-balance loads grew.
     - ``range_high`` and ``range_low`` rows (range bench).
   * - DR-5
     - medium
     - Half an LSB plus bank DNL exceeds 1% at the slow corners, and a search
       that returns the boundary can be off by a step.
     - The trim searches at the middle bias code, takes the lowest bias code
       that reaches 220 mV, searches again and keeps the nearer code of the
       final bracket.
     - ``trim_accuracy`` row; tcltest cases on a made-up non-monotonic bank.
   * - DR-6
     - medium
     - A counter fault that divides by N+2 passes a trim that reads only
       ``div_out``.
     - The range and trim benches take the carrier from the tank's crossings,
       and the range bench compares ``div_out`` with it. The counter's reload
       was rebuilt (design notes 4.6).
     - ``divide_exact`` row at every corner, and the planted fault
       ``counter_reload`` (a hold gate on the wrong code polarity), which it
       catches with a 14.3% error at tt.
   * - DR-7
     - medium
     - A peak-relative gate hides a small first lobe and passes a ring after
       the stop.
     - Rising crossings are counted with 5 mV of hysteresis and no gate.
     - tcltest cases: a 40 mV first lobe counts, a 20 mV ring after the stop
       counts as an extra cycle.
   * - DR-8
     - medium
     - A 40 ohm shunt rings at code 63, and an edge-triggered stop releases
       the tank on a late edge.
     - A 180 um shunt, and a static fire latch that only run falling clears.
     - ``cycles`` row at cap 63; ``whole_corners`` row.
   * - DR-9
     - medium
     - The TSPC loop reaches 4.3 to 5.0 GHz at the slow corners against the
       5.1 GHz that code 0 needs.
     - The prescaler and the buffer's clock drivers were resized together.
       They divide at 5.5 GHz at tt and fast_cold from 0.6 V of tank swing,
       but not at 5.35 GHz at the slow corners (design notes 2.4).
     - The project's ``prescaler_speed`` row (prescaler bench) at every
       corner; it stands in the pending list.
   * - DR-10
     - low
     - With a four-clock timeout, ``done`` at 200 MHz arrives on the timeout
       clock.
     - The sequencer times out six clocks after ``run``.
     - Sequencer smoke bench (``timeout_clocks``) and the logic testbench's
       case at 200 MHz, N = 16 and cap 63 (``logic_bench`` row).
   * - DR-11
     - low
     - The bias stays on until power-down, longer than the plan assumed.
     - The tank buffer and the pre-driver turn off with ``tail_en`` when the
       stop fires.
     - ``power`` row.
   * - DR-12
     - low
     - Start-up within 0.8 ns at code 63 needs a kick of 0.23 of the final
       amplitude.
     - The kick drives the tank_n device for about 150 ps, and the first
       lobe is 0.32 V at slow_hot and 0.60 V at tt at code 0.
     - ``startup`` row at both end codes.

3. Findings on the changed stop scheme
======================================

The findings of the review of the falling-crossing stop follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 34 22

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - DR-13
     - high
     - One stop delay must fit every corner's window, and the first cut's
       path spread 1.7 to 1 from fast_cold to tt alone.
     - The sampled level gates the counted clock in one NAND, and one
       inverter then drives a single 32 um device on the shunt gate, so the
       path holds three gates after the buffer. On the extracted core the
       delay is 144 to 158 ps at fast_cold and 183 to 209 ps at tt (burst
       bench), inside both windows; the slow corners miss the stop because
       the counting chain fails there (design notes 2.5, 3.9).
     - ``stop_early`` and ``stop_late`` rows at every corner and their
       mismatch rows, in the pending list where missed; the burst bench
       prints the delay of every burst in ps and in periods.
   * - DR-14
     - high
     - The arming path is at least five gates, longer than 0.8 T at code 0 at
       the slow corners.
     - The latch takes ``ck2_b`` one inverter after the prescaler's state and
       has a stack of three devices. At tt and code 0 the armed level still
       comes about 30 ps after its clock edge, because ``last`` is late
       (design notes 3.7).
     - The burst bench prints the qualifier margin and the setup margin of
       ``last`` for every burst.
   * - DR-15
     - medium
     - With one code scaling the VCO tail and the driver, the trim raises the
       tank to about 1.0 V peak differential and the PMOS shunt conducts.
     - The bias code sets the VCO tail only, and the driver's tail follows a
       reference that holds over the corners. The trim takes the lowest bias
       code that meets the swing, never one that takes the tank over 800 mV
       or leaves div_out flat, and its table prints the tank amplitude
       (design notes 5.10).
     - ``swing`` row; tcltest cases of the trim (a code over 800 mV is never
       chosen).
   * - DR-16
     - medium
     - A detector that starts armed below -2.5 mV counts the kick's positive
       excursion.
     - The detector starts disarmed at every release. The kick gate's
       coupling, which dipped the tank 7 mV negative just before the kick, is
       balanced by a MIM (design notes 1.5).
     - tcltest case of a burst released from a -3 mV residual; ``cycles``
       row.

4. Cases from the second reading
================================

The cases below came from a second reading of the plan, and the last from
runs at the corner crossings. Each was checked by simulation where a block
allowed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - C-1
     - A stop that meets a budget to the gate at 50% can still give N+1
       cycles, and the planned fallback bit has no port and no way to be set.
     - Held. The stop delay is now budgeted to the shunt gate at 30% of
       vddd, where the shunt conducts, inside the window of each corner. The
       fallback bit is dropped.
     - ``stop_early`` and ``stop_late`` rows.
   * - C-2
     - The sequencer's missing-done timeout ends free-run mode, so a finished
       part cannot be trimmed.
     - Held. While ``test_free`` is high, requests are ignored without
       ``error``, and free-running is not a pulse, so the timeout does not
       end it; the run ends when ``test_free`` falls. A pulse that was
       running when ``test_free`` rose ends by ``done`` or by the timeout
       first.
     - Sequencer smoke bench (test-mode checks) and the logic testbench's
       ``test_free`` cases (``logic_bench`` row).
   * - C-3
     - The bank has no settling budget after a code change one clock before
       release.
     - Held. The plate bias inverter was too weak and the first burst after
       a change to code 0 ran 0.94% off at tt. A pulsed pull-up and a scaled
       inverter bring it to 0.02%.
     - ``bank_settle`` row (bursts 4 and 7 of the burst bench) at every
       corner.
   * - C-4
     - The start-up row takes a still-growing burst as the final amplitude
       and passes above 1 ns.
     - Held. t80 now takes its final amplitude from a free-running record of
       22 ns at the same corner and codes.
     - ``startup`` row; tcltest cases of the start-up script.
   * - C-5
     - No bench ran bursts at bias code 0 or with typical devices at 1.08 V
       and 85 C, where they ran long.
     - Open. A 3 mA buffer tail and a faster clock inverter and ck2
       buffer mend bias code 0 at code 0. Typical 1.08 V, 85 C still
       misses (design notes 2.6).
     - ``cycles_bias`` row; crossing rows.
