// Runs the model at a list of points and through one wake-up, for the model bench.

`timescale 1ns / 1fs

module points_tb;

  localparam int  PERIODS   = 400;    // output periods counted at each point
  localparam real HOLD_NS   = 400.0;  // settling at each point, about 30 gate time constants
  localparam real CORE_NS   = 150.0;  // en_bias to en_core, as the sequencer's defaults
  localparam real BUFFER_NS = 50.0;   // en_core to en_buf
  localparam real FAST_NS   = 150.0;  // en_buf to bias_fast low
  localparam real WAKE_NS   = 600.0;  // en_core to the end of the wake-up run

  string points_file;

  real  vdd   = 0.0;
  real  vtune = 0.6;
  logic b0 = 1'b0, b1 = 1'b0, b2 = 1'b0;
  logic en_bias = 1'b0, bias_fast = 1'b0, en_core = 1'b0, en_buf = 1'b0;
  logic outp, outn;
  real  freq_hz, swing_vpp, idd_a;

  vco_model #(.PARAMS(`MODEL_PARAMS)) dut (
    .vdd, .vtune, .b0, .b1, .b2, .en_bias, .bias_fast, .en_core, .en_buf,
    .outp, .outn, .freq_hz, .swing_vpp, .idd_a
  );

  // OUTPUT FREQUENCY
  // Counted from the output edges, so the clock that the chip sees is what is compared.
  task automatic count_edges(output real freq);
    realtime first;
    @(posedge outp);
    first = $realtime;
    repeat (PERIODS) @(posedge outp);
    freq = PERIODS / (($realtime - first) * 1e-9);
  endtask

  // WAKE-UP
  // Settled is the first time after which the output stays within 1 dB of its
  // final swing and 1 MHz of its final frequency, both taken at the end.
  task automatic wake(input int code, input real tune, input real supply);
    localparam int SAMPLES = 6000;
    real     swing [SAMPLES];
    real     freq [SAMPLES];
    realtime core_time;
    int      last_out;

    {b2, b1, b0} = code[2:0];
    vtune     = tune;
    vdd       = supply;
    en_bias   = 1'b1;
    bias_fast = 1'b1;
    #(CORE_NS);
    en_core   = 1'b1;
    core_time = $realtime;
    fork
      begin
        #(BUFFER_NS) en_buf = 1'b1;
        #(FAST_NS) bias_fast = 1'b0;
      end
      for (int k = 0; k < SAMPLES; k++) begin
        #(WAKE_NS / SAMPLES);
        swing[k] = swing_vpp;
        freq[k]  = freq_hz;
      end
    join

    last_out = -1;
    for (int k = 0; k < SAMPLES; k++)
      if (swing[k] <= 0.0 || swing[k] < swing[SAMPLES-1] * 10.0 ** (-1.0 / 20.0)
          || swing[k] > swing[SAMPLES-1] * 10.0 ** (1.0 / 20.0)
          || freq[k] < freq[SAMPLES-1] - 1e6 || freq[k] > freq[SAMPLES-1] + 1e6)
        last_out = k;
    if (last_out == SAMPLES - 1)
      $fatal(1, "points_tb: the model had not settled %0.1f ns after en_core", WAKE_NS);
    $display("wake settle_ns %.3f", (last_out + 1) * WAKE_NS / SAMPLES);

    {en_buf, en_core, bias_fast, en_bias} = 4'b0;
    #(HOLD_NS);
    $display("wake idd_off_a %.6e", idd_a);
  endtask

  initial begin
    int  file;
    int  code;
    real tune;
    real supply;
    real freq;
    real corner_vdd;

    if (!$value$plusargs("vdd=%f", corner_vdd))
      $fatal(1, "points_tb: no +vdd= value");
    if (!$value$plusargs("points=%s", points_file))
      $fatal(1, "points_tb: no +points= file");
    file = $fopen(points_file, "r");
    if (file == 0)
      $fatal(1, "points_tb: cannot open %s", points_file);

    wake(4, 0.6, corner_vdd);

    // The points run with the bias filtered, as the macro does after a wake-up.
    en_bias   = 1'b1;
    bias_fast = 1'b1;
    #(CORE_NS) en_core = 1'b1;
    #(BUFFER_NS) en_buf = 1'b1;
    #(FAST_NS) bias_fast = 1'b0;
    while ($fscanf(file, "%d %f %f", code, tune, supply) == 3) begin
      {b2, b1, b0} = code[2:0];
      vtune = tune;
      vdd   = supply;
      #(HOLD_NS);
      count_edges(freq);
      $display("point %0d %.4f %.4f %.6e %.6e %.6e", code, tune, supply, freq, swing_vpp, idd_a);
    end
    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
