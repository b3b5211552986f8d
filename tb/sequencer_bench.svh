// Parts shared by the sequencer's testbenches, included inside each module.

  localparam real PERIOD           = 25.0;  // 40 MHz
  localparam int  CORE_CYCLES      = 6;
  localparam int  BUFFER_CYCLES    = 2;
  localparam int  FAST_HOLD_CYCLES = 6;
  localparam int  READY_CYCLES     = 8;
  localparam int  WATCHDOG_CYCLES  = 20000;

  // Bit positions in the output vector, enables in power-down order
  localparam int BIAS   = 4;
  localparam int FAST   = 3;
  localparam int CORE   = 2;
  localparam int BUFFER = 1;
  localparam int READY  = 0;

  logic clk_ref = 1'b0;
  logic rst_n   = 1'b1;
  logic wake    = 1'b0;
  logic en_bias, bias_fast, en_core, en_buf, ready;
  logic [4:0] outputs;

  int    cycle          = 0;
  int    checks         = 0;
  int    failures       = 0;
  int    reset_unknowns = 0;
  bit    reset_applied  = 0;
  string scenario       = "start";
  int    scenario_checks;
  int    scenario_failures;

  vco_sequencer sequencer (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .wake      (wake),
    .en_bias   (en_bias),
    .bias_fast (bias_fast),
    .en_core   (en_core),
    .en_buf    (en_buf),
    .ready     (ready)
  );

  assign outputs = {en_bias, bias_fast, en_core, en_buf, ready};

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  always @(posedge clk_ref) cycle <= cycle + 1;

  // CHECKING

  task automatic check(input bit condition, input string message);
    checks++;
    scenario_checks++;
    if (!condition) begin
      failures++;
      scenario_failures++;
      $display("FAIL %s at cycle %0d: %s", scenario, cycle, message);
    end
  endtask

  task automatic end_scenario();
    $display("scenario %s: %0d checks, %0d failed", scenario, scenario_checks, scenario_failures);
  endtask

  // A bench that ran no check has failed, and so has one that hangs.
  task automatic report();
    if (checks == 0) begin
      failures++;
      $display("FAIL no checks ran");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  task automatic start_watchdog();
    fork
      begin
        repeat (WATCHDOG_CYCLES) @(posedge clk_ref);
        failures++;
        $display("FAIL %s: watchdog expired after %0d cycles", scenario, WATCHDOG_CYCLES);
        report();
      end
    join_none
  endtask

  // STIMULUS

  // Stimulus and checks act 1 ns after the falling clock edge, clear of the monitors
  task automatic next_cycle();
    @(negedge clk_ref);
    #1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) next_cycle();
  endtask
