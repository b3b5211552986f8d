Design review
=============

The plan was read by reviewers who had no part in it, each working concrete
cases through it by hand. Every finding below was shown with a failing case,
and the plan was changed before any circuit was drawn. No limit of the
specification was eased. The right-hand column names the bench, row or test
that now covers the case. Where a covering run has not been made at every
corner yet, the row stays on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 2 mA switched tail into 338 ohm gives 0.86 Vpp, so the output margin over 400 mVpp is only 1.5x at slow_hot.
     - serious
     - Tail raised to 3.5 mA (70:1 from 50 uA), 8.0 mW in all.
     - ``tuning`` prints the swing of every code (row output_swing).
   * - 2
     - At the lowest code and slow_hot the line loses 3.8 to 4.3 mS, and 13 mS pair devices give a start-up margin of 1.5 to 1.9.
     - serious
     - About 23 mS for each pair device at the lowest code.
     - ``startup`` over 8 codes and both Vtune ends at every corner (rows startup_margin, startup_margin_mismatch).
   * - 3
     - Measured at the core pins after extraction, the varactor and band losses count on the core side, so a true margin of 1.87 prints 2.03.
     - serious
     - Margin = -Re(Y_on - Y_off) / (G_line + G_buffer + Re Y_off), from AC runs with EN_CORE high and low.
     - ``startup``, whose deck holds the core twice (enabled and disabled) beside the line and the loaded buffer.
   * - 4
     - With 250 MHz per code and 100 MHz steps, a band that falls between codes has no margin, and long-channel switches halve the step.
     - serious
     - At least 300 MHz per code at every corner, varactor swing of at least 0.11 pF, bank efficiency near 0.75, span 5.40 to 6.20 GHz at tt.
     - ``tuning`` at every corner and over mismatch (rows band_coverage, code_overlap, band_coverage_mismatch), printing all 16 frequencies.
   * - 5
     - Off band-switch nodes held at VDD reach 1.65 V with the gate at 0 V at fast_hot, and a shunt switch of 650 um leaks 6.5 uA.
     - serious
     - Floating L = 0.13 um switches between two MIM caps, off nodes returned to VOFF, clamped to 0 V in power-down.
     - ``powerdown`` at codes 0 and 7, and ``tuning`` printing the peak switch-node voltage.
   * - 6
     - Nothing opens the IBIAS diode branch, so 50 uA stays on VDD in power-down.
     - serious
     - A switch in series with the diode, opened by EN_BIAS, and a bench reference that is a PMOS mirror on VDD.
     - ``powerdown`` (row powerdown_current).
   * - 7
     - Closing the core enable forms the tail channel, which pulls 0.13 to 0.2 pC from TAILBIAS, a 23 mV dip that recovers in 565 ns.
     - serious
     - The filter resistor stays bypassed (BIAS_FAST) until two cycles after en_buf.
     - ``wakeup`` prints the TAILBIAS dip (rows wakeup_time, ready_after_settle).
   * - 8
     - Ready comes at least 400 ns after wake, so a 350 ns wake-up run never sees it and its measure voids the run.
     - serious
     - The run lasts from reset to ready plus 50 ns, about 530 ns, with its own time-out.
     - ``wakeup`` (row ready_after_settle).
   * - 9
     - A code with loop gain 0.9 rings down from the kick and leaves a clean small sine that zero crossings read as a frequency.
     - serious
     - A frequency counts only where the swing in the same window is at least 200 mVpp.
     - Decaying-sine cases in ``tests/test_vcomeas.py`` and ``tests/test_tuning.py``, and the tuning rows.
   * - 10
     - The varactor's large-signal capacitance differs from its AC value, so a model fitted to AC misses by about 1.5 %.
     - serious
     - The model is fitted to calibration transients at each corner, with AC for slopes only, and compared at points the fit never uses.
     - Row model_agreement (the model is not built yet, listed as pending).
   * - 11
     - About 180 core-minutes take about 90 minutes on 2 cores.
     - serious
     - Tuning transients start near the final swing, extracted runs replace schematic runs, and each bench has a CPU budget.
     - CPU times measured per bench and recorded in the README.
   * - 12
     - The corner spread was taken as 6.5 %, where 10 % on every capacitor moves the frequency by -4.7 % and +5.4 %.
     - minor
     - Span taken from that bound.
     - ``tuning`` at every corner.
   * - 13
     - At a 2 ps step the trapezoidal rule reads frequencies 0.044 % (2.6 MHz) low.
     - minor
     - Counted in the coverage margin. It cancels in pushing and settling.
     - All frequency benches run with a 2 ps maximum step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Wake returns while en_bias is still high. The restart closes en_core with the filter bypass open, and the leftover 15 fC leaves TAILBIAS about 3 mV off (3 % of tail current, 5 MHz) for microseconds, while ready still rises on time.
     - serious
     - Every restart raises bias_fast before en_core or en_buf rises again and holds it until two cycles after en_buf.
     - Scenarios restart_with_bias_on, restart_with_core_on, restart_with_buffer_on and restart_mid_sequence of the sequencer testbench, which checks the rule on every cycle.
   * - 15
     - Pushing measured at code 4 alone. At slow corners code 4 never reaches the band, and the code that does can push about 24 % more.
     - serious
     - ``pushing`` runs codes 0, 4 and 7 at Vtune 0.2, 0.6 and 1.0 V and reports the worst.
     - ``pushing`` (row supply_pushing).
