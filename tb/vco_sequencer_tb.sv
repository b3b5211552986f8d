// Self-checking testbench of the wake-up sequencer.

`timescale 1ns / 1ps

module vco_sequencer_tb;

  `include "sequencer_bench.svh"

  // Edge records of the present scenario, in clk_ref cycles
  int rise_cycle [5];
  int fall_cycle [5];
  realtime ready_time;

  always @(posedge ready) ready_time = $realtime;

  // CHECKING

  task automatic check_cycle(input string what, input int actual, input int expected);
    check(actual == expected, $sformatf("%s at cycle %0d, expected %0d", what, actual, expected));
  endtask

  task automatic check_outputs(input logic [4:0] expected, input string step);
    check(outputs === expected,
          $sformatf("%s: outputs %b, expected %b (en_bias bias_fast en_core en_buf ready)",
                    step, outputs, expected));
  endtask

  task automatic clear_records();
    for (int i = 0; i < 5; i++) begin
      rise_cycle[i] = -1;
      fall_cycle[i] = -1;
    end
  endtask

  task automatic begin_scenario(input string name);
    scenario          = name;
    scenario_checks   = 0;
    scenario_failures = 0;
    clear_records();
  endtask

  // EVERY-CYCLE INVARIANTS

  logic [4:0] previous;
  logic       previous_synced;
  int         last_buffer_rise = -1000;

  always @(negedge clk_ref) begin
    for (int i = 0; i < 5; i++) begin
      if (outputs[i] === 1'b1 && previous[i] === 1'b0) rise_cycle[i] = cycle;
      if (outputs[i] === 1'b0 && previous[i] === 1'b1) fall_cycle[i] = cycle;
    end

    if (reset_applied) begin
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
      check(!en_core || en_bias, "en_core without en_bias");
      check(!en_buf || en_core, "en_buf without en_core");
      check(!ready || en_buf, "ready without en_buf");

      if (en_core && !previous[CORE])
        check(bias_fast && previous[FAST], "en_core rose without bias_fast high the cycle before");
      if (en_buf && !previous[BUFFER])
        check(bias_fast && previous[FAST], "en_buf rose without bias_fast high the cycle before");
      if (en_buf && !previous[BUFFER])
        last_buffer_rise = cycle;
      if (ready && !previous[READY])
        check(cycle - last_buffer_rise >= READY_CYCLES, "ready rose too soon after en_buf");

      // The edge that just passed saw the synchroniser value of the previous sample
      if (rst_n && previous_synced === 1'b0)
        check(!bias_fast, "bias_fast high during power-down");
    end

    previous        = outputs;
    previous_synced = sequencer.wake_synced;
  end

  // EXPECTED SEQUENCES

  // Outputs expected offset cycles after the first edge that sees the synchronised wake high
  function automatic logic [4:0] wake_up_expect(input logic [4:0] start, input int offset);
    int core_at;
    int buffer_at;
    logic [4:0] expect_outputs;

    core_at   = start[CORE] ? 0 : CORE_CYCLES;
    buffer_at = start[BUFFER] ? 0 : start[CORE] ? BUFFER_CYCLES : CORE_CYCLES + BUFFER_CYCLES;

    expect_outputs[BIAS]   = 1'b1;
    expect_outputs[CORE]   = offset >= core_at;
    expect_outputs[BUFFER] = offset >= buffer_at;
    expect_outputs[FAST]   = offset < buffer_at + FAST_HOLD_CYCLES;
    expect_outputs[READY]  = offset >= buffer_at + READY_CYCLES;
    return expect_outputs;
  endfunction

  // Outputs expected after a number of power-down steps
  function automatic logic [4:0] power_down_expect(input logic [4:0] start, input int steps);
    logic [4:0] expect_outputs;

    expect_outputs       = start;
    expect_outputs[FAST] = 1'b0;
    for (int i = READY; i <= BIAS; i++) begin
      if (i != FAST && steps > 0 && expect_outputs[i]) begin
        expect_outputs[i] = 1'b0;
        steps--;
      end
    end
    return expect_outputs;
  endfunction

  // STIMULUS

  task automatic set_wake(input logic value);
    wake = value;
    next_cycle();
    check(sequencer.wake_synced === ~value, "synchroniser passed wake after one edge");
    next_cycle();
    check(sequencer.wake_synced === value, "synchroniser did not pass wake after two edges");
  endtask

  task automatic check_wake_up(input logic [4:0] start, input int first, input int count);
    for (int offset = first; offset < first + count; offset++) begin
      next_cycle();
      check_outputs(wake_up_expect(start, offset), $sformatf("wake-up offset %0d", offset));
    end
  endtask

  task automatic check_power_down(input logic [4:0] start, input int steps);
    for (int step = 1; step <= steps; step++) begin
      next_cycle();
      check_outputs(power_down_expect(start, step), $sformatf("power-down step %0d", step));
    end
  endtask

  function automatic int count_unknowns();
    int unknowns = 0;

    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    return unknowns;
  endfunction

  task automatic settle_off();
    wake = 1'b0;
    run_cycles(8);
    check_outputs(5'b00000, "settled off");
  endtask

  // Wake high for high_cycles after synchronisation, then low for low_cycles (0 stays low)
  task automatic interrupt(input int high_cycles, input int low_cycles);
    logic [4:0] start;
    logic [4:0] restart;
    int         restart_edge;

    set_wake(1'b1);
    start = outputs;
    check_wake_up(start, 0, high_cycles);

    wake = 1'b0;
    if (low_cycles > 0)
      fork
        begin
          run_cycles(low_cycles);
          wake = 1'b1;
        end
      join_none
    check_wake_up(start, high_cycles, 2);
    check(sequencer.wake_synced === 1'b0, "synchronised wake still high two edges after wake fell");

    if (low_cycles == 0) begin
      check_power_down(outputs, 6);
      check_outputs(5'b00000, "after power-down");
      return;
    end

    check_power_down(outputs, low_cycles);
    check(sequencer.wake_synced === 1'b1, "synchronised wake low two edges after wake returned");
    restart      = outputs;
    restart_edge = cycle + 1;
    clear_records();
    check_wake_up(restart, 0, 20);

    // Restart rule
    check_cycle("bias_fast rise", rise_cycle[FAST], restart_edge);
    if (!restart[CORE])
      check(rise_cycle[FAST] <= rise_cycle[CORE] - 1, "bias_fast not ahead of en_core");
    if (!restart[BUFFER]) begin
      check(rise_cycle[FAST] <= rise_cycle[BUFFER] - 1, "bias_fast not ahead of en_buf");
      check_cycle("bias_fast fall", fall_cycle[FAST], rise_cycle[BUFFER] + FAST_HOLD_CYCLES);
      check(rise_cycle[READY] - rise_cycle[BUFFER] >= READY_CYCLES, "ready too soon after en_buf");
    end else begin
      check_cycle("bias_fast fall", fall_cycle[FAST], restart_edge + FAST_HOLD_CYCLES);
      check(rise_cycle[READY] - restart_edge >= READY_CYCLES, "ready too soon after restart");
    end
  endtask

  // SCENARIOS

  initial begin
    int      synced;
    realtime wake_time;
    int      unknown_count;

    start_watchdog();

    // RESET WITHOUT CLOCK
    begin_scenario("reset_unknowns");
    #2 rst_n = 1'b0;
    #1;
    unknown_count = count_unknowns();
    reset_unknowns += unknown_count;
    check(unknown_count == 0, $sformatf("%0d outputs unknown after reset", unknown_count));
    check_outputs(5'b00000, "reset before the first clock");
    reset_applied = 1;
    run_cycles(3);
    check_outputs(5'b00000, "reset held");
    rst_n = 1'b1;
    run_cycles(3);
    check_outputs(5'b00000, "idle after reset");
    end_scenario();

    // FULL WAKE-UP
    begin_scenario("full_wake_up");
    wake_time = $realtime;
    set_wake(1'b1);
    synced = cycle;
    check_wake_up(5'b00000, 0, 24);
    check_cycle("en_bias rise", rise_cycle[BIAS], synced + 1);
    check_cycle("bias_fast rise", rise_cycle[FAST], synced + 1);
    check_cycle("en_core rise", rise_cycle[CORE], synced + 1 + CORE_CYCLES);
    check_cycle("en_buf rise", rise_cycle[BUFFER], synced + 1 + CORE_CYCLES + BUFFER_CYCLES);
    check_cycle("bias_fast fall", fall_cycle[FAST], rise_cycle[BUFFER] + FAST_HOLD_CYCLES);
    check_cycle("ready rise", rise_cycle[READY], rise_cycle[BUFFER] + READY_CYCLES);
    check_cycle("ready rise", rise_cycle[READY], synced + 1 + CORE_CYCLES + BUFFER_CYCLES + READY_CYCLES);
    check(ready_time - wake_time >= 16 * PERIOD,
          $sformatf("ready %0.1f ns after wake, under 16 cycles", ready_time - wake_time));
    end_scenario();

    // POWER-DOWN ORDER
    begin_scenario("power_down_order");
    wake = 1'b0;
    run_cycles(1);
    check_outputs(5'b10111, "synchroniser delay");
    run_cycles(1);
    synced = cycle;
    check(sequencer.wake_synced === 1'b0, "synchronised wake still high");
    check_outputs(5'b10111, "synchroniser delay");
    check_power_down(5'b10111, 6);
    check_cycle("ready fall", fall_cycle[READY], synced + 1);
    check_cycle("en_buf fall", fall_cycle[BUFFER], synced + 2);
    check_cycle("en_core fall", fall_cycle[CORE], synced + 3);
    check_cycle("en_bias fall", fall_cycle[BIAS], synced + 4);
    check_cycle("bias_fast rise", rise_cycle[FAST], -1);
    settle_off();
    end_scenario();

    // WAKE FALLS MID-SEQUENCE
    begin_scenario("fall_mid_sequence");
    for (int point = 0; point <= 20; point++) begin
      interrupt(point, 0);
      settle_off();
    end
    end_scenario();

    // WAKE RETURNS DURING POWER-DOWN
    begin_scenario("restart_with_buffer_on");
    interrupt(20, 1);
    settle_off();
    end_scenario();

    begin_scenario("restart_with_core_on");
    interrupt(20, 2);
    settle_off();
    end_scenario();

    begin_scenario("restart_with_bias_on");
    interrupt(20, 3);
    settle_off();
    end_scenario();

    begin_scenario("restart_from_off");
    for (int low = 4; low <= 6; low++) begin
      interrupt(20, low);
      settle_off();
    end
    end_scenario();

    begin_scenario("restart_mid_sequence");
    for (int point = 0; point <= 16; point++)
      for (int low = 1; low <= 4; low++) begin
        interrupt(point, low);
        settle_off();
      end
    end_scenario();

    // RESET MID-SEQUENCE
    begin_scenario("reset_mid_sequence");
    for (int point = 1; point <= 20; point += 3) begin
      set_wake(1'b1);
      run_cycles(point);
      rst_n = 1'b0;
      #1;
      reset_unknowns += count_unknowns();
      check_outputs(5'b00000, $sformatf("reset %0d cycles into wake-up", point));
      run_cycles(3);
      check_outputs(5'b00000, "reset held with wake high");
      rst_n = 1'b1;
      run_cycles(2);
      check(sequencer.wake_synced === 1'b1, "synchronised wake low two edges after reset release");
      check_wake_up(5'b00000, 0, 20);
      settle_off();
    end
    end_scenario();

    report();
  end

endmodule
