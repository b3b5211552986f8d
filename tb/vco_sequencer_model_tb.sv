// Self-checking testbench of the wake-up sequencer driving the VCO model.

`timescale 1ns / 1fs

module vco_sequencer_model_tb;

  `include "sequencer_bench.svh"

  localparam int  SYNC_CYCLES      = 3;     // wake to the first step, through the synchroniser

  // Settled output
  localparam real VDD            = 1.2;
  localparam real SWING_DB       = 1.0;     // about the final swing
  localparam real FREQ_HZ        = 1.0e6;   // about the final frequency
  localparam int  HOLD_CYCLES    = 6;       // between samples of the final values
  localparam int  HOLD_LIMIT     = 320;     // cycles after ready
  localparam real DRIFT_FRACTION = 0.01;    // of the tolerance, between the last two samples
  localparam int  POINTS         = 6;

  real        vdd   = VDD;
  real        vtune = 0.6;
  logic [2:0] band  = 3'd0;
  logic       outp, outn;
  real        freq_hz, swing_vpp, idd_a;

  real        vtune_points [3] = '{0.2, 0.6, 1.0};
  logic [2:0] band_points  [2] = '{3'd0, 3'd7};

  vco_model #(.PARAMS("model/params/tt.txt")) model (
    .vdd       (vdd),
    .vtune     (vtune),
    .b0        (band[0]),
    .b1        (band[1]),
    .b2        (band[2]),
    .en_bias   (en_bias),
    .bias_fast (bias_fast),
    .en_core   (en_core),
    .en_buf    (en_buf),
    .outp      (outp),
    .outn      (outn),
    .freq_hz   (freq_hz),
    .swing_vpp (swing_vpp),
    .idd_a     (idd_a)
  );

  // CHECKING

  task automatic begin_scenario(input string name);
    scenario          = name;
    scenario_checks   = 0;
    scenario_failures = 0;
  endtask

  function automatic string signal_name(input int signal);
    case (signal)
      BIAS:    return "en_bias";
      FAST:    return "bias_fast";
      CORE:    return "en_core";
      BUFFER:  return "en_buf";
      default: return "ready";
    endcase
  endfunction

  // UNKNOWNS AFTER RESET

  function automatic int count_unknowns();
    int unknowns = 0;

    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    if (outp !== 1'b0 && outp !== 1'b1) unknowns++;
    if (outn !== 1'b0 && outn !== 1'b1) unknowns++;
    return unknowns;
  endfunction

  // Every change is looked at, so a short x between clock edges counts too
  always @(outputs or outp or outn)
    if (reset_applied) reset_unknowns += count_unknowns();

  // OPERATING POINTS

  int  point = 0;
  real final_freq  [POINTS];
  real final_swing [POINTS];
  bit  final_known [POINTS];

  // Changed while powered down only
  task automatic select_point(input int index);
    check(outputs === 5'b00000, $sformatf("operating point changed with outputs %b", outputs));
    point = index % POINTS;
    vtune = vtune_points[point % 3];
    band  = band_points[point / 3];
  endtask

  function automatic string point_name(input int index);
    return $sformatf("Vtune %.1f V, code %0d", vtune_points[index % 3], band_points[index / 3]);
  endfunction

  function automatic bit freq_settled(input real freq, input real final_value);
    return freq >= final_value - FREQ_HZ && freq <= final_value + FREQ_HZ;
  endfunction

  function automatic real swing_db(input real swing, input real final_value);
    return 20.0 * $log10(swing / final_value);
  endfunction

  // Written so that a NaN fails
  function automatic bit swing_settled(input real swing, input real final_value);
    real db = swing_db(swing, final_value);
    return db >= -SWING_DB && db <= SWING_DB;
  endfunction

  // OUTPUT WHILE READY
  // The values at the rising edge of ready and the extremes until it falls are
  // judged against the final values of the present operating point.

  bit  ready_window = 0;
  real ready_freq, ready_swing;
  real low_freq, high_freq, low_swing, high_swing;

  always @(posedge ready)
    if (ready === 1'b1) begin
      ready_window = 1;
      ready_freq   = freq_hz;
      ready_swing  = swing_vpp;
      low_freq     = freq_hz;
      high_freq    = freq_hz;
      low_swing    = swing_vpp;
      high_swing   = swing_vpp;
    end

  always @(freq_hz or swing_vpp)
    if (ready === 1'b1 && ready_window) begin
      if (freq_hz < low_freq) low_freq = freq_hz;
      if (freq_hz > high_freq) high_freq = freq_hz;
      if (swing_vpp < low_swing) low_swing = swing_vpp;
      if (swing_vpp > high_swing) high_swing = swing_vpp;
    end

  always @(negedge ready)
    if (ready_window) begin
      ready_window = 0;
      if (!final_known[point]) begin
        check(1'b0, $sformatf("ready fell before the final values of %s were known", point_name(point)));
      end else begin
        check(freq_settled(ready_freq, final_freq[point]) && swing_settled(ready_swing, final_swing[point]),
              $sformatf("ready rose at %.4f MHz, %.4f Vpp; final %.4f MHz, %.4f Vpp (%s)",
                        ready_freq / 1e6, ready_swing, final_freq[point] / 1e6, final_swing[point],
                        point_name(point)));
        check(freq_settled(low_freq, final_freq[point]) && freq_settled(high_freq, final_freq[point]),
              $sformatf("frequency %.4f to %.4f MHz while ready, final %.4f MHz",
                        low_freq / 1e6, high_freq / 1e6, final_freq[point] / 1e6));
        check(swing_settled(low_swing, final_swing[point]) && swing_settled(high_swing, final_swing[point]),
              $sformatf("swing %.4f to %.4f Vpp while ready, final %.4f Vpp",
                        low_swing, high_swing, final_swing[point]));
      end
    end

  // Rising edges of outp in each reference cycle with ready high throughout
  int outp_edges = 0;

  always @(posedge outp) outp_edges++;

  // EDGE LOG
  // Edges are logged at the falling clock edge, numbered by the rising edge that made them.

  int         observed [$];
  int         expected [$];
  int         change_cycle [$];  // wake changes, at the cycle count when driven
  logic       change_level [$];
  logic [4:0] previous      = 5'b00000;
  logic       ready_before  = 1'b0;

  function automatic int edge_code(input int at, input int signal, input logic level);
    return at * 16 + signal * 2 + int'(level);
  endfunction

  function automatic string edge_text(input int code);
    return $sformatf("%s %s at cycle %0d", signal_name((code / 2) % 8), code % 2 ? "rise" : "fall", code / 16);
  endfunction

  always @(negedge clk_ref) begin
    real cycle_edges;

    if (reset_applied && rst_n === 1'b1) begin
      for (int i = 0; i < 5; i++)
        if (outputs[i] !== previous[i]) observed.push_back(edge_code(cycle, i, outputs[i]));

      check(!(en_core && !en_bias) && !(en_buf && !en_core) && !(ready && !en_buf),
            $sformatf("enable out of order, outputs %b", outputs));

      if (ready === 1'b1 && ready_before === 1'b1) begin
        cycle_edges = freq_hz * PERIOD * 1e-9;
        check(outp_edges > 0 && outp_edges >= cycle_edges - 2.0 && outp_edges <= cycle_edges + 2.0,
              $sformatf("%0d outp edges in a cycle with ready high, %.1f expected at freq_hz", outp_edges,
                        cycle_edges));
        check(outn === ~outp, $sformatf("outn %b with outp %b", outn, outp));
      end
    end

    previous     = outputs;
    ready_before = ready;
    outp_edges   = 0;
  end

  // EXPECTED EDGES
  // The sequence is rebuilt from the wake changes, one phase from each synchronised
  // change to the next, starting from the outputs that the previous phase left on.

  task automatic expect_edge(inout logic [4:0] on, input int signal, input logic level, input int at,
                             input int stop);
    if (at < stop) begin
      expected.push_back(edge_code(at, signal, level));
      on[signal] = level;
    end
  endtask

  // A restart resumes at the highest enable still on
  task automatic expect_wake_up(inout logic [4:0] on, input int start, input int stop);
    logic [4:0] was_on = on;
    int         buffer_step;

    buffer_step = was_on[BUFFER] ? start
                : was_on[CORE]   ? start + BUFFER_CYCLES
                :                  start + CORE_CYCLES + BUFFER_CYCLES;
    if (!was_on[BIAS]) expect_edge(on, BIAS, 1'b1, start, stop);
    if (!was_on[FAST]) expect_edge(on, FAST, 1'b1, start, stop);
    if (!was_on[CORE]) expect_edge(on, CORE, 1'b1, start + CORE_CYCLES, stop);
    if (!was_on[BUFFER]) expect_edge(on, BUFFER, 1'b1, buffer_step, stop);
    expect_edge(on, FAST, 1'b0, buffer_step + FAST_HOLD_CYCLES, stop);
    if (!was_on[READY]) expect_edge(on, READY, 1'b1, buffer_step + READY_CYCLES, stop);
  endtask

  task automatic expect_power_down(inout logic [4:0] on, input int start, input int stop);
    logic [4:0] was_on = on;
    int         slot   = start;

    if (was_on[FAST]) expect_edge(on, FAST, 1'b0, start, stop);
    for (int i = READY; i <= BIAS; i++)
      if (i != FAST && was_on[i]) begin
        expect_edge(on, i, 1'b0, slot, stop);
        slot++;
      end
  endtask

  task automatic build_expected();
    logic [4:0] on = 5'b00000;
    int         start;
    int         stop;

    expected.delete();
    foreach (change_cycle[k]) begin
      start = change_cycle[k] + SYNC_CYCLES;
      stop  = k + 1 < change_cycle.size() ? change_cycle[k + 1] + SYNC_CYCLES : cycle + 1;
      if (change_level[k])
        expect_wake_up(on, start, stop);
      else
        expect_power_down(on, start, stop);
    end
  endtask

  // Icarus passes no queue to a function, so each log has its own search
  function automatic bit was_observed(input int code);
    foreach (observed[i])
      if (observed[i] == code) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit was_expected(input int code);
    foreach (expected[i])
      if (expected[i] == code) return 1'b1;
    return 1'b0;
  endfunction

  task automatic begin_sequence();
    observed.delete();
    change_cycle.delete();
    change_level.delete();
  endtask

  task automatic check_sequence();
    build_expected();
    foreach (expected[i])
      check(was_observed(expected[i]), $sformatf("no %s", edge_text(expected[i])));
    foreach (observed[i])
      if (!was_expected(observed[i]))
        check(1'b0, $sformatf("unexpected %s", edge_text(observed[i])));
  endtask

  // STIMULUS

  task automatic drive_wake(input logic level);
    wake = level;
    change_cycle.push_back(cycle);
    change_level.push_back(level);
  endtask

  // High and low times in cycles, alternating and starting high
  int schedule [$];

  // Wake follows the schedule from off, and then stays low until all is off
  task automatic run_wake();
    begin_sequence();
    foreach (schedule[i]) begin
      drive_wake(i % 2 == 0);
      run_cycles(schedule[i]);
    end
    if (wake) begin
      drive_wake(1'b0);
      run_cycles(SYNC_CYCLES + 5);
    end
    check_sequence();
    check_still();
  endtask

  task automatic check_still();
    check(outputs === 5'b00000, $sformatf("outputs %b when off", outputs));
    check(freq_hz == 0.0 && swing_vpp == 0.0 && outp === 1'b0 && outn === 1'b1,
          $sformatf("model not still when off: %.4f MHz, %.4f Vpp, outp %b, outn %b",
                    freq_hz / 1e6, swing_vpp, outp, outn));
  endtask

  // FINAL VALUES
  // Held after ready until two samples a few cycles apart agree, so that a slower
  // model lengthens the hold instead of giving a moving value as final.

  real     trace_time [$];
  real     trace_freq [$];
  real     trace_swing [$];
  bit      tracing = 0;
  realtime core_time;
  realtime ready_time;

  always @(posedge en_core) core_time = $realtime;

  always @(posedge ready) ready_time = $realtime;

  always @(freq_hz or swing_vpp)
    if (tracing) begin
      trace_time.push_back($realtime);
      trace_freq.push_back(freq_hz);
      trace_swing.push_back(swing_vpp);
    end

  task automatic hold_for_final_values();
    real last_freq;
    real last_swing;
    int  held    = 0;
    bit  settled = 0;

    run_cycles(HOLD_CYCLES);
    held += HOLD_CYCLES;
    while (!settled && held < HOLD_LIMIT) begin
      last_freq  = freq_hz;
      last_swing = swing_vpp;
      run_cycles(HOLD_CYCLES);
      held += HOLD_CYCLES;
      settled = freq_hz >= last_freq - DRIFT_FRACTION * FREQ_HZ
                && freq_hz <= last_freq + DRIFT_FRACTION * FREQ_HZ
                && swing_db(swing_vpp, last_swing) >= -DRIFT_FRACTION * SWING_DB
                && swing_db(swing_vpp, last_swing) <= DRIFT_FRACTION * SWING_DB;
    end
    check(settled, $sformatf("output still moving %0d cycles after ready: %.4f MHz, %.4f Vpp",
                             held, freq_hz / 1e6, swing_vpp));
    check(ready === 1'b1 && freq_hz > 0.0 && swing_vpp > 0.0,
          $sformatf("no output to take final values from: ready %b, %.4f MHz, %.4f Vpp",
                    ready, freq_hz / 1e6, swing_vpp));
    final_freq[point]  = freq_hz;
    final_swing[point] = swing_vpp;
    final_known[point] = 1;
  endtask

  // Time from en_core after which the output stays within the tolerance
  function automatic real settle_time();
    int last_out = -1;

    foreach (trace_time[i])
      if (!freq_settled(trace_freq[i], final_freq[point]) || !swing_settled(trace_swing[i], final_swing[point]))
        last_out = i;
    if (last_out + 1 >= trace_time.size()) return -1.0;
    return trace_time[last_out + 1] - core_time;
  endfunction

  task automatic measure_point(input int index);
    int waited = 0;

    select_point(index);
    begin_sequence();
    trace_time.delete();
    trace_freq.delete();
    trace_swing.delete();
    tracing = 1;
    drive_wake(1'b1);
    while (ready !== 1'b1 && waited < 40) begin
      next_cycle();
      waited++;
    end
    check(ready === 1'b1, $sformatf("ready not high %0d cycles after wake", waited));
    hold_for_final_values();
    tracing = 0;
    $display("%s: %.4f MHz, %.4f Vpp, settled %.1f ns and ready %.1f ns after en_core",
             point_name(point), final_freq[point] / 1e6, final_swing[point], settle_time(),
             ready_time - core_time);
    drive_wake(1'b0);
    run_cycles(SYNC_CYCLES + 5);
    check_sequence();
    check_still();
  endtask

  // SCENARIOS

  int fall_points  [9] = '{1, 5, 6, 7, 8, 9, 10, 15, 16};  // cycles of wake high, about each step
  int reset_points [3] = '{2, 10, 19};

  initial begin
    int unknown_count;

    start_watchdog();

    // RESET AT POWER-UP
    begin_scenario("reset_at_power_up");
    #2 rst_n = 1'b0;
    #1;
    unknown_count = count_unknowns();
    reset_unknowns += unknown_count;
    check(unknown_count == 0, $sformatf("%0d outputs unknown after reset", unknown_count));
    reset_applied = 1;
    run_cycles(3);
    check_still();
    rst_n = 1'b1;
    run_cycles(3);
    check_still();
    end_scenario();

    // FULL WAKE-UP AT EVERY OPERATING POINT
    begin_scenario("wake_up");
    for (int index = 0; index < POINTS; index++)
      measure_point(index);
    end_scenario();

    // WAKE FALLS MID-SEQUENCE
    begin_scenario("fall_mid_sequence");
    foreach (fall_points[i]) begin
      select_point(i);
      schedule = '{fall_points[i]};
      run_wake();
    end
    end_scenario();

    // WAKE RETURNS DURING POWER-DOWN
    // Back after one to four cycles low, with en_buf, en_core, en_bias or nothing still on
    begin_scenario("restart_after_ready");
    select_point(1);
    schedule = '{20, 1, 13, 2, 15, 3, 20, 4, 20};
    run_wake();
    end_scenario();

    // Low for one cycle just after en_core, while bias_fast is still high, and as ready is due
    begin_scenario("restart_mid_sequence");
    select_point(2);
    schedule = '{6, 1, 20};
    run_wake();
    select_point(3);
    schedule = '{9, 1, 15};
    run_wake();
    select_point(4);
    schedule = '{15, 1, 15};
    run_wake();
    end_scenario();

    // RESET MID-SEQUENCE
    // Released with wake high, which the synchroniser then passes as a fresh wake
    begin_scenario("reset_mid_sequence");
    foreach (reset_points[i]) begin
      select_point(i);
      begin_sequence();
      drive_wake(1'b1);
      run_cycles(reset_points[i]);
      check_sequence();
      rst_n = 1'b0;
      #1;
      check(outputs === 5'b00000, $sformatf("outputs %b after reset", outputs));
      run_cycles(3);
      check_still();
      begin_sequence();
      rst_n = 1'b1;
      change_cycle.push_back(cycle);
      change_level.push_back(1'b1);
      run_cycles(20);
      drive_wake(1'b0);
      run_cycles(SYNC_CYCLES + 5);
      check_sequence();
      check_still();
    end
    end_scenario();

    // Every operating point must have been measured
    foreach (final_known[i])
      check(final_known[i], $sformatf("no final values for %s", point_name(i)));

    report();
  end

endmodule
