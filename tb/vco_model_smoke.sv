// Short wake-up of the sequencer and the VCO model, for the Verilator build.

`timescale 1ns / 1fs

module vco_model_smoke;

  localparam real PERIOD = 25.0;   // 40 MHz
  localparam real WINDOW = 200.0;  // ns of output counted after ready

  logic clk_ref;
  logic rst_n;
  logic wake;
  logic en_bias, bias_fast, en_core, en_buf, ready;

  real  vdd   = 1.2;
  real  vtune = 0.6;
  logic outp, outn;
  real  freq_hz, swing_vpp, idd_a;
  int   outp_edges;  // 2-state, so it starts at 0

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

  vco_model #(.PARAMS("model/params/tt.txt")) model (
    .vdd       (vdd),
    .vtune     (vtune),
    .b0        (1'b0),
    .b1        (1'b0),
    .b2        (1'b0),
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

  initial begin
    clk_ref = 1'b0;
    forever #(PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  always @(posedge outp) outp_edges <= outp_edges + 1;

  initial begin
    int  first_edge;
    int  counted;
    real window_edges;

    rst_n = 1'b0;
    wake  = 1'b0;
    #40 rst_n = 1'b1;
    wake = 1'b1;
    for (int i = 0; i < 40 && ready !== 1'b1; i++)
      @(posedge clk_ref);
    if (ready !== 1'b1)
      $fatal(1, "ready did not rise within 40 cycles of wake");

    first_edge = outp_edges;
    #(WINDOW);
    counted      = outp_edges - first_edge;
    window_edges = freq_hz * WINDOW * 1e-9;
    $display("freq_hz = %.6e", freq_hz);
    $display("swing_vpp = %.4f", swing_vpp);
    $display("idd_a = %.4e", idd_a);
    $display("outp_edges = %0d", counted);
    if (!(freq_hz > 0.0) || counted == 0 || counted < window_edges - 2.0 || counted > window_edges + 2.0)
      $fatal(1, "%0d outp edges in %.0f ns, %.1f expected at freq_hz", counted, WINDOW, window_edges);
    if (outn !== ~outp)
      $fatal(1, "outn %b with outp %b", outn, outp);
    $finish;
  end

endmodule
