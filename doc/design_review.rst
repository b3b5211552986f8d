Design review
=============

The first four reviews of the plan were made by reading and by analytic
estimates, with no simulation. The first was made by three reviewers who had
no part in the plan, each working concrete cases through it by hand. The
second was made by one reviewer who had no part in it, after the first circuit
had run at the corners and crossings, and it worked its cases from those runs'
figures and hand estimates. The third was made the same way on the revised
circuit, and the fourth on the drawn core. The fifth review read the whole of
the first release and ran it at points and conditions that its own benches do
not use, and the sixth read the new tail bias and ran decks of its own. Every
finding below was shown with a failing case, and no limit of the
specification was eased. In the first three reviews the plan was changed
before the circuit was. The right-hand column names the bench, row or test
that now covers the case. Where a covering run has not been made yet, the row
says so.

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
     - The run lasts from reset to ready plus about 40 ns, with its own time-out. Both wake-ups of the bench now share one 1.14 us run.
     - ``wakeup`` (row ready_after_settle).
   * - 9
     - A code with loop gain 0.9 rings down from the kick and leaves a clean small sine that zero crossings read as a frequency.
     - serious
     - A frequency counts only where the swing in the same window is at least 200 mVpp.
     - Decaying-sine cases in ``tests/test_vcomeas.py`` and ``tests/test_tuning.py``, and the tuning rows.
   * - 10
     - The varactor's large-signal capacitance differs from its AC value, so a model fitted to AC misses by about 1.5 %.
     - serious
     - The model is fitted to calibration transients at each corner (AC gives only the tank's Q and the start-up margin), and compared at points the fit never uses.
     - Row model_agreement on the ``model`` bench: at most 0.315 % (fast_hot), and 0.179 % at tt (row model_agreement_target).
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
     - All frequency benches run with a 2 ps maximum step, except ``wakeup``, whose 4 ps step reads about 10 MHz low at the end as during settling.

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
   * - 16
     - At fast_cold (ff, 1.32 V, -40 C, bcs) the off band-switch node swings from -0.29 to 1.74 V with its gate at 0 V, the pair reaches VGD 1.58 V and VDS 1.59 V, and the varactor gate-to-well -1.50 V. The swing spreads 2:1 over the corners, mostly from the strips' temperature coefficient.
     - serious
     - Swing window: every thin-oxide device at most 1.5 V, band-switch nodes at least -0.2 V. A PTAT tail current, weighted by band code, holds the amplitude. VOFF and VON come from a PTAT string, and the on units return to VON.
     - ``tuning`` prints each stress and floor figure, held by rows device_stress and switch_node_floor at every corner, and rows crossing_stress and crossing_node_floor of ``signoff/vco_crossings.toml`` at the crossings.
   * - 17
     - Pushing is the varactor's conversion gain times the amplitude's supply sensitivity. It reaches 134.7 MHz/V at slow_cold, and slow_hot, current-limited, still pushes 108.6 MHz/V through the tail's VDS and the reference.
     - serious
     - The tail current no longer follows the bench reference (PTAT loop), the tail is a self-cascode, and the band switches are 40 um, whose Ron no longer moves the tank loss much with the VDD-level gate drive.
     - ``pushing`` prints amplitude and IBIAS at both supplies, an IBIAS +5 % run and a tail step run, and splits each point into conversion gain, amplitude part and rest. Rows supply_pushing, pushing_target (75 MHz/V) and pushing_split.
   * - 18
     - A fixed tail small enough for fast_cold leaves slow_hot start-up at 1.9 to 2.1, and regulating TAILBIAS needs 7 MHz of loop bandwidth while every 10 ns bench reads the unregulated state.
     - serious
     - A tail current that follows the line's loss over temperature, PTAT from a loop biased by IBIAS, with 1.3 times more current at code 7 than at code 0. The candidates are compared in the swing window note.
     - Rows startup_target (2.5 at slow_hot) and output_swing_target (500 mVpp at slow_hot), with the stress rows of case 16.
   * - 19
     - Each varactor gate returns through 50 kOhm behind 3 pF (170 ns). At tt, code 0, Vtune 0.6 V the frequency is 2.5 MHz low 200 ns after en_core and within 1 MHz only 387 ns after it.
     - serious
     - Gate returns of 7 kOhm (rppd) behind 1.35 pF. The revised circuit's first run still settled in 299 ns, from a slow VOFF, which was then made stiff (failure note on VOFF settling).
     - ``wakeup`` runs code 0 at Vtune 0.6 V and code 7 at 1.0 V at every corner, each at least 250 ns past en_core, and prints the frequency error at 200 ns (rows wakeup_time, ready_after_settle).
   * - 20
     - Two transient points and AC slopes put the model 1 to 2 % off at Vtune 0.4 and 0.8 V.
     - serious
     - Calibration transients at Vtune 0.2, 0.4, 0.6, 0.8 and 1.0 V for each code, agreement at 0.3, 0.5, 0.7 and 0.9 V.
     - Row model_agreement on the ``model`` bench, with its large-signal varactor averaged over the swing: at most 0.315 % at the held-out points (fast_hot).
   * - 21
     - Capacitance-only extraction hides the tank's wiring resistance, and 0.5 ohm a side takes the slow_hot margin from 2.4 to 2.0.
     - serious
     - The layout script prints the series resistance of the TA, TB, TAIL and gate nets, and the decks add it beside the line as a labelled estimate.
     - ``layout/vco_core.py`` writes ``ip/vco_core_wiring.spice``, which every oscillator bench includes beside the line and ``startup`` puts in series with both copies of the core (row startup_target at slow_hot on the extracted core).
   * - 22
     - The core's 2f common-mode current reaches VDD through the line's short, -10 to +23 mA at 11.6 GHz, which is volts of ripple behind a bond wire.
     - serious
     - 12 pF of cap_cmim at the line's short behind an estimated strap (block ``feed_decap``), and every oscillator bench feeds VDD through a 1 nH, 0.5 ohm fixture.
     - ``tuning`` prints the ripple at the feed (row feed_ripple, at most 20 mV) and ``stress`` does at the crossings (row crossing_feed_ripple).
   * - 23
     - At fast MOS with wcs passives the lowest codes run at 5.06 to 5.19 GHz, and the 4 ns window holds only 19 periods.
     - serious
     - A 5 ns window, which holds 20 whole periods down to 4.2 GHz.
     - A 4.9 GHz tone that the 5 ns window measures and a 4 ns window refuses, in ``tests/test_vcomeas.py``.
   * - 24
     - Restart with en_bias still on.
     - minor
     - Already handled by case 14.
     - As case 14.
   * - 25
     - The phase-noise estimate leaves out the filter resistor's noise on TAILBIAS and the gate returns' noise.
     - minor
     - The estimate adds both FM paths. The gate returns are now 7 kOhm rppd.
     - Row phase_noise (stretch) on the ``model`` bench. The TAILBIAS path dominates and misses the row (failure note on the phase noise from the tail bias), listed in ``signoff/pending``.

Third review
------------

The revised circuit (PTAT tail with code weighting, self-cascode tail, VOFF
and VON from a PTAT string, 1.35 pF coupling caps, 7 kOhm gate returns, feed
decoupling) was read by one reviewer who had no part in it, working by hand
estimates with no simulation. Each finding was then run on the circuit. Where
the run did not reproduce a case, the row says so and names the run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The band return's PMOS passes VOFF with only VOFF of gate drive (0.44 V at -40 C) under 0.7 V of body bias. The wake-up from power-down did not show it: RETURN was at VOFF by en_core at every corner. But when the code steps from 7 to 0 while the tank runs, the opened units' nodes pump RETURN below 0 V, where it stayed (-0.13 V at slow_cold, -0.24 V at fast_cold) with the nodes near -0.45 V.
     - serious
     - An NMOS pass device (1/1 um) on the inverted bit in parallel with the PMOS. The nodes are back above -0.2 V within 30 ns of the step.
     - ``codestep`` at every corner (row code_step_floor), which misses at -0.42 V on the circuit without the pass device.
   * - 27
     - VOFF is PTAT, so at fast_cold the off nodes were estimated to swing down to -0.26 V.
     - serious (not reproduced)
     - None. The stress runs at fast_cold read at least -0.09 V, because the node swing is smaller than the estimate.
     - Rows switch_node_floor (every corner) and crossing_node_floor (crossings), and ``make crossings``, which runs every code there.
   * - 28
     - The en_core dip and the bypass release leave millivolts on TAILBIAS, which the 500 kOhm filter holds for microseconds. Runs without the sequencer showed the frequency still 2.1 MHz from its final value at slow_cold, code 0, Vtune 0.6 V, after ready, where the wake-up bench read the drifting value as final.
     - serious
     - The filter resistor became 6.5 kOhm of rppd, a 40 ns time constant with its cap and the tail's gates. The residual then relaxes before ready: 0.16 MHz or less at four corners. A core enable on the drain side of the tail was tried as well and settled slower (failure note on the frozen tail bias). The review also found the bias later than the sequencer's 4 cycles: TAILBIAS reached 0.5 % of final 118 ns after en_bias at slow_hot, so en_core now follows en_bias by 5 cycles.
     - ``wakeup`` at every corner (rows wakeup_time, ready_after_settle), whose segments now last over five filter time constants past the bypass release, and ``biasstart`` (rows bias_start, at most 125 ns, and bias_loop_damping).
   * - 29
     - At slow_hot and code 7 the self-cascode and the PMOS copies were estimated to run out of headroom, the copies with 0.03 to 0.13 V.
     - serious (not reproduced)
     - None. The copies keep 0.23 V there, and the code weighting compresses from 1.26 to 1.23.
     - Row startup_target at slow_hot, 3.00 on the schematic with this compression.
   * - 30
     - The VOFF and VON string carries the PTAT loop's noise onto the off units, an FM path left out of the phase-noise estimate.
     - minor
     - The estimate adds it, with the tail's reference, now filtered only above 4 MHz.
     - Row phase_noise (stretch) on the ``model`` bench, which prints the VOFF and VON string with the bank returns as one path, below -110 dBc/Hz at every corner.

Fourth review
-------------

The drawn core and the retuned tank (no fixed cap, 5 um band caps, the wiring
estimate, the merged netlist of the extraction) were read by one reviewer who
had no part in them, working from the runs on the first extraction and hand
estimates, with no simulation of its own. The layout and the circuit were then
changed where the table says, and each finding was run again on the second
extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Code 0 at Vtune 0.2 V reached 6052 MHz at tt, and the schematic lost 2.9 % of it between tt and fast MOS with wcs passives. That left the top of the range 0 to 90 MHz above the band at that crossing, and slow MOS with bcs passives about 70 MHz at the bottom.
     - serious
     - The switch bridge (case 32) and the mirrored band caps (case 34), with band caps of 5 um to balance the two ends, moved code 0 at Vtune 0.2 V and tt from 6052 to 6097 MHz (``tuning``).
     - Rows crossing_top_code and crossing_bottom_code of ``signoff/vco_crossings.toml`` on the ``stress`` bench: 5961 MHz at fast_wcs and 5642 MHz at slow_bcs (``signoff sim --samples 0 signoff/vco_crossings.toml stress``).
   * - 32
     - The band switch's full-length Metal2 strips put 13.5 fF between its A and B nodes, which raises the off-state capacitance and costs 40 to 60 MHz at code 0.
     - minor
     - Metal2 only over the 1.2 um where a column leaves the switch. The bridge is 6.2 fF.
     - ``signoff extract signoff/vco_core.toml`` (xbank_xu0_a to xbank_xu0_b) and the tuning rows.
   * - 33
     - No nofill marking, so chip-level fill under the buses would add 3 to 10 fF a side that the extraction does not see.
     - minor
     - Not drawn. With the kit's metal nofill layers over the cell, Magic's extraction dropped TA's capacitance from 142 fF to 34 fF, so the marker would void the extraction. The chip must keep fill off the core, which the datasheet will state.
     - Listed in ``signoff/pending`` (row nofill_marker).
   * - 34
     - Cb had TB on its bottom plate and Ca had TA on its top plate, so TB carried 16 fF more than TA.
     - minor
     - Both caps have the tank on the top plate, and each bus reaches the caps over their column only. TA and TB extract at 142.5 and 141.6 fF.
     - ``signoff extract signoff/vco_core.toml`` and the layout note's table.
   * - 35
     - The code weighting of the tail (1.30 from code 0 to 7) now exceeds the line's loss spread across the narrower codes (about 1.07), so code 7 swings 8 to 9 % more and draws 11.8 mW at fast_hot.
     - minor
     - Not changed. The power row binds at tt only (8.9 mW), and the stress rows keep their room at code 7 (1.396 V at fast_cold).
     - Rows supply_power, device_stress and crossing_stress.
   * - 36
     - The wiring estimate left out the VTUNE return, used the side capacitance at 5 GHz and had no temperature coefficient, so it read 61 mOhm against 70 to 80.
     - minor
     - All three added, with the gate share at 0.3 pF. The estimate is 97 mOhm a side with tc1 = 3.8e-3.
     - ``python3 layout/vco_core.py``, the rebuilt check on ``ip/vco_core_wiring.spice``, and row startup_target.
   * - 37
     - Magic puts the whole TAIL junction on a dummy finger as well (190 against 117 um2), and a merged device samples W and L mismatch once instead of once a finger.
     - minor
     - Not changed. Both err on the pessimistic side, the first by about 70 fF on a common-mode node. The layout note states them.
     - Layout note.

Fifth review
------------

The first release was read whole and run at points and conditions that its
own benches do not use, and the plan of the second release was read by one
reviewer who had no part in it, with runs of its own decks. The findings on
the drawn core (cases 40, 41 and 45) go with the drawing of the rest of the
macro, and those on the model and the band-select search (cases 43, 50, 51
and 54 to 56) with the search. Each of those stays open on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - At fast_hot (VDD 1.32 V), code 7 powered down with the logic pins at 1.08 V, the supply drew 3.97 uA: each code inverter's thin-oxide PMOS carried about 0.6 uA at VSG 0.24 V. Every bench drove the pins from VDD.
     - serious
     - Every logic pin that reaches a PMOS gate enters the bias block through an inverter with a thick-oxide PMOS (2 nA there), and a second inverter makes the VDD-level signal. The band code reaches the core at VDD level. Every bench drives the logic pins from ``vdd_logic``.
     - Row crossing_powerdown_current of ``signoff/vco_crossings.toml`` (``powerdown`` at fast_hot_logic_low, VDD 1.32 V, logic 1.08 V), and row powerdown_current.
   * - 39
     - The wake-up depends on the source impedance of VTUNE, which nothing stated: as the tank rings up, the varactors' mean charge moves and VTUNE recovers only through its source.
     - serious
     - The datasheet states at most 4 kOhm, and ``wakeup`` drives VTUNE through 4 kOhm. Single wake-ups at slow_cold, code 0, Vtune 0.6 V settled in 98, 109 and 127 ns behind 1, 4 and 6 kOhm.
     - Rows wakeup_time, ready_after_settle, wakeup_time_bottom and ready_after_settle_bottom.
   * - 40
     - The tail's 3.5 mA returns on a 0.94 um Metal1 strip into the Metal1 guard ring, above the kit's 1 mA/um, and both varactor gate returns land on that ring.
     - serious
     - Open. The strap on the upper metals, its own VSS pin and the quiet return for the gates are drawn with the rest of the macro.
     - Pending row core_ground_return.
   * - 41
     - Magic reads the metal nofill datatype as obstruction, but the kit's NoMetFiller layer (160/0) leaves the extraction unchanged and is honoured by the metal fillers.
     - serious
     - Open. The marker is drawn with the rest of the macro.
     - Pending row nofill_marker.
   * - 42
     - The phase-noise estimate was -80.8 dBc/Hz at 1 MHz: 116 nV/rtHz on TAILBIAS from the PTAT loop, passed by the 40 ns filter that the wake-up needed.
     - serious
     - The quiet tail bias (see the note "Quiet tail bias"): a 16 kHz filter on a node that only cap_cmim and a buffer's input load, a matched buffer to the tail, and a two-phase precharge while bias_fast is high. TAILBIAS carries 6.2 nV/rtHz at tt, and the estimate is -103.85 to -104.25 dBc/Hz over the corners.
     - Row phase_noise_target (``model``), the stretch row phase_noise, and ``make tone`` for the dynamic conversion, within 0.4 dB of the static one at Vtune 0.2, 0.6 and 1.0 V (note "Quiet tail bias").
   * - 43
     - The model misses pushing, temperature, the top of the tuning range and the wake-up's TAILBIAS dip.
     - serious
     - Open. The band-select search leans on these, and they are built with it.
     - Pending row model_gaps.
   * - 44
     - A point at slow_cold settled 27.5 ns later than the bench's code 0 at Vtune 0.6 V.
     - minor
     - ``make wakeup-sweep`` over codes 0 and 7 and Vtune 0.2 to 1.0 V at slow_cold and slow_hot put the slowest settling at code 0 and Vtune 0.3 V, 125.9 ns at slow_cold, with 0.2 and 0.4 V within 1.3 ns (the note "Wake-up points"). The bench now runs code 0 at 0.3 V at every corner and code 7 at 1.0 V at the slow corners, one wake-up a run.
     - Rows wakeup_time, ready_after_settle, wakeup_time_bottom and ready_after_settle_bottom; ``make wakeup-sweep``.
   * - 45
     - The band switch's eight fingers give side A five diffusion columns and side B four, about 8 fF more on TA over the bank.
     - minor
     - Open. An odd finger count goes with the redrawn core.
     - Pending row band_switch_symmetry.
   * - 46
     - At fast_hot, code 0, Vtune 0.2 V the frequency read at 8 ns was still falling.
     - minor
     - A 60 ns run (``make tuning-long``) put the 8 ns read 10.6 MHz above the settled frequency, and code 7 at Vtune 1.0 V within 0.4 MHz. ``tuning`` now runs code 0 at 0.2 V to 30 ns and lowers the other codes' tops by its drift after 8 ns. The model bench reads its phase-noise conversions after 40 ns.
     - ``tuning`` (figure settle_drift_mhz) and its rows; tests in ``tests/test_tuning.py``.
   * - 47
     - Start-up was judged only at the ends of Vtune, while the varactor's loss peaks near its threshold.
     - minor
     - ``startup`` reads 0.2, 0.4, 0.6 and 1.0 V at every code and corner. The margin falls monotonically toward 1.0 V.
     - Rows startup_margin, startup_margin_mismatch and startup_target.
   * - 48
     - Stress was never run over mismatch, nor after a code step, where code 7's tail current sits on code 0's tank.
     - minor
     - Four fixed-seed mismatch samples of ``stress`` at fast_cold, and ``codestep`` saves the stress probes after the step from 7 to 0.
     - Rows crossing_stress_mismatch and code_step_stress.
   * - 49
     - A large filter cap on the node that the tail loads cannot charge within the wake-up, and the en_core dip draws charge from it.
     - serious
     - The cap sits on FILT, which the tail does not load. The buffer takes the dip back, and the two-phase precharge charges FILT from the reference before en_core. en_core now follows en_bias by six cycles.
     - Rows bias_start, wakeup_time and ready_after_settle.
   * - 50
     - A code picked cold can lose the top band edge hot.
     - serious
     - Open. Goes with the band-select search.
     - Pending row band_select_search.
   * - 51
     - The tail reference follows the code, so trial codes move the filtered bias during a search, now with the filter's 10 us time constant.
     - serious
     - Open. The search must hold bias_fast high from its request until done, which the band-select sequencer will do.
     - Pending row band_select_search.
   * - 52
     - A thin-oxide MOS filter cap leaks 18 nA per pF at fast_hot into the quiet node.
     - serious
     - The filter cap is cap_cmim (5 pF), and its resistor carries only the buffer's gate leakage, tens of pA.
     - Row bias_release (``release``, TAILBIAS after bias_fast falls).
   * - 53
     - Five time constants of a 100 kHz filter would make each wake-up run several microseconds long.
     - serious
     - The filter is precharged while bias_fast is high, so the wake-up run keeps its length. The move at the release is shown by a short run of the bias alone, the one exception to the bench's five-time-constant rule.
     - Row bias_release.
   * - 54
     - One calibration Vtune mis-centres the code by about 28 MHz.
     - minor
     - Open. Goes with the band-select search.
     - Pending row band_select_search.
   * - 55
     - The power-down order names neither en_div nor an abort of the search.
     - minor
     - Open. Goes with the band-select search.
     - Pending row band_select_search.
   * - 56
     - VTUNE may not have settled at the first count window.
     - minor
     - Open. Goes with the band-select search.
     - Pending row band_select_search.

Sixth review
------------

The quiet tail bias was read and run by one reviewer who had no part in it,
with decks of its own at the corners, at slow MOS with bcs passives, and over
mismatch. The power-down and the start-up clamp were changed where the table
says, and the rest is stated in the note "Quiet tail bias".

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - At power-down the supply drew 2.9 to 5.8 mA for 58 to 92 ns: EN_BIAS_N, from the thick-oxide input inverter, turned the two wide headers off slowly while the clamps already pulled the OTAs' nodes down.
     - serious
     - A VDD-level inverter (EN_OFF) drives the headers and the clamps. The supply falls under 70 uA within 5 ns of en_bias at tt, slow_cold, slow_hot and fast_hot, code 7.
     - Row bias_powerdown (the release bench powers down at its end and bounds the bias's mean current over the next 100 ns at 10 % of its running current), with the planted fault headers_slow_off; row powerdown_current for the end state.
   * - 58
     - The coarse precharge copies REFG, so TAILBIAS starts one helper offset from its final value at en_core (up to 26 mV at slow MOS with bcs passives, code 7), which the fine phase removes with 30 to 45 ns.
     - minor
     - Not changed. Precharging from REF instead gave about the same TAILBIAS 20 ns after en_core, where the en_core dip dominates. The note states the cost, about 10 ns of wake-up at slow_hot.
     - Rows wakeup_time and bias_start.
   * - 59
     - The helpers' offsets of 14 to 35 mV at 1.08 V take drain room, the helper's DC loop gain is -0.8 dB at slow MOS with bcs passives and code 7, and TAILBIAS moves 7.7 to 30.2 mV/V with VDD (release one 5.7 to 22.9).
     - minor
     - Not changed. The tail current is 3.3 % low there, and the pushing rows hold.
     - Rows pushing_target, startup_target and output_swing_target.
   * - 60
     - The start-up clamp's comment claimed under 20 mV across it in operation. It is 22 mV at slow_hot and 35 mV at slow MOS with bcs passives.
     - minor
     - Comment corrected.
     - ``ip/bias.spice``.
   * - 61
     - Mismatch gives the pair of OTAs a random offset of 0.81 to 0.89 mV sigma on TAILBIAS.
     - minor
     - Not changed. 1 mV on TAILBIAS is about 1 MHz at Vtune 0.2 V, inside the band margins.
     - Rows band_coverage_mismatch and startup_margin_mismatch.

Seventh review
--------------

The second release's changes were read again against their runs: the bias
netlist against its size comments, each bench against the row that it feeds,
and the figures of the documents against the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - In power-down the supply nodes of the buffer and the helper (BUFV, HELPV) had no DC path behind their off headers. ngspice's KLU put them at 0.96 V and Sparse 1.3 at 0.3 mV, so every bench that starts powered down started from a state that the solver chose, and the quiet-state fit failed at slow_cold under KLU. The first fix changed the deck's solver instead.
     - minor
     - Two minimum-size clamps on EN_OFF hold both nodes at 0 V. Both solvers now give the same powered-down point, to 0.2 mV at every node (failure note on the quiet-state fit). They add a short crossing current at power-down, within row bias_powerdown.
     - Rows bias_start, bias_powerdown, powerdown_current and the model's rows; the planted fault headers_slow_off moves the clamps too.
   * - 63
     - The release bench read the running current a fixed 25 ns before en_bias fell, the sequencer's period typed in its post script rather than read from the run.
     - minor
     - The bench records en_core, and the post script reads the running current before en_core's fall, failing if it does not fall once.
     - ``tests/test_release.py``.
   * - 64
     - The wake-up note put the settling's peak on Kv, which the same runs put highest between 0.4 and 0.6 V, not at 0.3 V.
     - minor
     - The note states what the sweep shows and what it does not separate.
     - Note "Wake-up points".
   * - 65
     - Found later: the datasheet said a code step keeps switch nodes above -0.2 V; row code_step_floor reads only from 30 ns on, and they dip below first.
     - minor
     - The datasheet states both.
     - Row code_step_floor; none for the dip.
