// Power-up and power-down sequencer for the VCO enables.

`timescale 1ns / 1ps

module vco_sequencer #(
  parameter int CORE_CYCLES      = 6,  // en_bias to en_core, so the bias has settled with a cycle to spare
  parameter int BUFFER_CYCLES    = 2,  // en_core to en_buf
  parameter int FAST_HOLD_CYCLES = 6,  // en_buf to bias_fast low, once the filter has its fine precharge
  parameter int READY_CYCLES     = 8   // en_buf to ready
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic wake,
  output logic en_bias,
  output logic bias_fast,
  output logic en_core,
  output logic en_buf,
  output logic ready
);

  // STATE

  localparam int COUNT_WIDTH = $clog2(CORE_CYCLES + BUFFER_CYCLES + FAST_HOLD_CYCLES + READY_CYCLES);

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    CORE,
    BUFFER,
    RUN,
    DOWN
  } state_type;

  state_type state;
  logic [COUNT_WIDTH-1:0] count;  // cycles since the last step
  logic wake_capture;
  logic wake_synced;

  // WAKE SYNCHRONISER

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      wake_capture <= 1'b0;
      wake_synced  <= 1'b0;
    end else begin
      wake_capture <= wake;
      wake_synced  <= wake_capture;
    end
  end

  // SEQUENCE

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      en_bias   <= 1'b0;
      bias_fast <= 1'b0;
      en_core   <= 1'b0;
      en_buf    <= 1'b0;
      ready     <= 1'b0;
    end else if (!wake_synced) begin
      // Power-down, highest enable first
      count     <= '0;
      bias_fast <= 1'b0;
      if (ready) begin
        ready <= 1'b0;
        state <= DOWN;
      end else if (en_buf) begin
        en_buf <= 1'b0;
        state  <= DOWN;
      end else if (en_core) begin
        en_core <= 1'b0;
        state   <= DOWN;
      end else begin
        en_bias <= 1'b0;
        state   <= IDLE;
      end
    end else begin
      count <= count + 1'b1;
      case (state)
        IDLE: begin
          en_bias   <= 1'b1;
          bias_fast <= 1'b1;
          count     <= '0;
          state     <= BIAS;
        end

        // A restart resumes at the highest enable still on. bias_fast is raised
        // again and the step count starts over, so the bias settles before the
        // next enable rises.
        DOWN: begin
          bias_fast <= 1'b1;
          count     <= '0;
          if (en_buf)
            state <= BUFFER;
          else if (en_core)
            state <= CORE;
          else
            state <= BIAS;
        end

        BIAS: begin
          if (count == COUNT_WIDTH'(CORE_CYCLES - 1)) begin
            en_core <= 1'b1;
            count   <= '0;
            state   <= CORE;
          end
        end

        CORE: begin
          if (count == COUNT_WIDTH'(BUFFER_CYCLES - 1)) begin
            en_buf <= 1'b1;
            count  <= '0;
            state  <= BUFFER;
          end
        end

        BUFFER: begin
          if (count == COUNT_WIDTH'(FAST_HOLD_CYCLES - 1))
            bias_fast <= 1'b0;
          if (count == COUNT_WIDTH'(READY_CYCLES - 1)) begin
            ready     <= 1'b1;
            bias_fast <= 1'b0;
            count     <= '0;
            state     <= RUN;
          end
        end

        RUN: count <= '0;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
