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
the requirements and the plan. Each finding below came with a failing case
worked by hand. The table records the fix as it was built in the first cut of
the transistor design and the bench or test that covers it. Where the built
fix differs from the plan, the difference is stated.

2. Findings
===========

The findings are listed in the order of the review, with their severity.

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
     - The counter raises ``last`` on the ck2 edge at carrier edge N-2. The
       stop sampler takes ``last`` and ``ck2_b`` while its clock is low, so
       only the prescaler's own delay lies in the last period.
     - ``cycles`` row at N = 4, 8, 16 and cap 0, 63 (burst bench), which
       prints ``last_setup_ps``.
   * - DR-2
     - high
     - A long stop path (sense, inverters, flip-flop, taper) takes 320 ps at
       tt against a 202 ps period.
     - The sampler's open-drain stack on the shunt gate is clocked by the
       counted edge itself, one inverter after the sense stage. Tail enables
       and ``done`` hang on a separate small stack. A clocked latch replaced
       the planned TSPC stages (section 3 of the design notes). The stop
       lands about 170 ps after crossing N at tt, inside 3T/4 at 3 GHz and
       mid-band, but the arming level is late at 4.96 GHz (section 3.4 of
       the design notes); that case is open.
     - ``stop_latency_ps`` printed by the burst bench beside
       ``cycle_errors``; ``cycles`` and ``whole_corners`` rows.
   * - DR-3
     - high
     - A 12 mA tail into 50 ohm loads and a 50 ohm antenna cannot reach
       200 mV.
     - AC-coupled pre-driver, output pair gates biased at vdda, rppd loads of
       50 ohm and a 22.7 mA tail at tt. The pre-driver needed 3.5 mA rather
       than 1 mA to switch the larger pair at 5 GHz.
     - ``swing`` row (trim bench) at every corner; the ceiling formula is in
       the driver section of the datasheet.
   * - DR-4
     - high
     - The fixed tank capacitance with the driver on the tank reaches
       0.25 pF and code 0 falls to 4.64 GHz at slow_hot.
     - Only the AC-coupled pre-driver loads the tank (24 fF differential).
       The bank's off capacitance came out at 0.062 pF, so the fixed part is
       brought to its budget with a MIM pad in tx_core.
     - ``range_high`` and ``range_low`` rows (range bench).
   * - DR-5
     - medium
     - Half an LSB plus bank DNL exceeds 1% at the slow corners, and a search
       that returns the boundary can be off by a step.
     - The trim searches at the middle bias code, takes the lowest bias code
       that reaches 220 mV, searches again and keeps the nearer code of the
       final bracket.
     - ``trim_accuracy`` row; tcltest cases of the search on a made-up
       non-monotonic bank table.
   * - DR-6
     - medium
     - A counter fault that divides by N+2 passes a trim that reads only
       ``div_out``.
     - The range and trim benches take the carrier from the tank's crossings
       and print ``div_out`` beside it. The production procedure keeps
       reading ``div_out``.
     - range and trim benches. At fast_cold the counter itself divided by
       18 in free-run and ``trim_accuracy`` caught it through the tank
       figure (design notes 4.4). The planted counter fault is not built yet
       and stands in the pending list.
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
     - A 180 um shunt (about 11 ohm at tt). The shunt gate is a static latch
       that only a one-shot at release lifts, so no clock edge can release
       the tank once the stop has fired.
     - ``cycles`` row at cap 63; ``whole_corners`` row.
   * - DR-9
     - medium
     - The TSPC loop reaches 4.3 to 5.0 GHz at the slow corners against the
       5.1 GHz that code 0 needs.
     - The prescaler was resized on its own bench with the real tank buffer
       and counter, and divides up to 5.5 GHz at tt and fast_cold but only up
       to about 4.0 to 4.3 GHz at slow_cold and slow_hot. The counter's first
       stage is a TSPC toggle and ``last`` is a registered count of one. The
       slow-corner case is open in the pending list.
     - prescaler bench (``benches/prescaler_block.sp``) at slow_cold and
       slow_hot, recorded in section 4.3 of the design notes; ``cycles`` and
       ``range_high`` rows at cap 0.
   * - DR-10
     - low
     - With a four-clock timeout, ``done`` at 200 MHz arrives on the timeout
       clock.
     - The sequencer times out six clocks after ``run``.
     - sequencer smoke bench (``timeout_clocks``). The logic bench is not
       built yet.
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
     - The kick one-shot starts on the shunt gate and drives a 30 um device
       for about 150 ps.
     - ``startup`` row at code 63.
