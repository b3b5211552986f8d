// Real-number model of the VCO macro: tank frequency, output swing, wake-up and supply current.

`timescale 1ns / 1fs

module vco_model #(
  parameter string PARAMS  = "model/params/tt.txt",  // one corner's fitted parameters
  parameter real   STEP_NS = 0.5                     // envelope update step
) (
  input  real  vdd,        // V
  input  real  vtune,      // V
  input  logic b0,
  input  logic b1,
  input  logic b2,
  input  logic en_bias,
  input  logic bias_fast,
  input  logic en_core,
  input  logic en_buf,
  output logic outp,
  output logic outn,
  output real  freq_hz,    // tank frequency, 0 while the tank is still
  output real  swing_vpp,  // differential output swing into the mixer
  output real  idd_a       // supply current
);

  localparam real PI         = 3.14159265358979;
  localparam int  DF_POINTS  = 32;   // samples of the describing-function integral
  localparam real SWING_MIN  = 0.2;  // V, least output swing that the mixer counts as a clock

  // PARAMETERS
  // Every value is read from PARAMS, which the model bench writes for its corner.

  real l_eff;          // H, line inductance seen by each side
  real c_fixed;        // F, fixed capacitance a side at code 0
  real c_unit;         // F, band unit a side (bit 0; bits 1 and 2 are 2 and 4 units)
  real c_couple;       // F, varactor coupling cap
  real c_var_min;      // F, varactor in depletion
  real c_var_max;      // F, varactor in inversion
  real v_edge;         // V, gate-to-well voltage at the middle of the C-V edge
  real v_slope;        // V, width of the C-V edge
  real swing_ref;      // V, tank peak a side at f_ref and vdd_ref
  real f_ref;          // Hz
  real vdd_ref;        // V
  real swing_freq;     // relative change of tank swing per relative change of frequency
  real swing_tune;     // 1/V, relative change of tank swing with Vtune
  real swing_supply;   // 1/V, relative change of tank swing with VDD
  real buffer_gain;    // differential output over differential tank, peak to peak
  real tank_q;         // loaded Q at resonance
  real start_margin;   // core negative conductance over tank loss
  real kick_v;         // V, differential imbalance at en_core
  real tau_gate_ns;    // gate return time constant
  real tau_bias_ns;    // bias settling with bias_fast
  real tau_filter_ns;  // bias filter without bias_fast
  real idd_off;        // A, powered down
  real idd_bias;       // A, bias alone
  real idd_buffer;     // A, buffer added to the bias
  real idd_core;       // A, core at vdd_ref
  real idd_core_supply; // A/V, core current against VDD

  // Icarus cannot take a case statement on strings, so the names are compared one by one.
  function automatic bit set_param(input string name, input real value);
    if (name == "l_eff") l_eff = value;
    else if (name == "c_fixed") c_fixed = value;
    else if (name == "c_unit") c_unit = value;
    else if (name == "c_couple") c_couple = value;
    else if (name == "c_var_min") c_var_min = value;
    else if (name == "c_var_max") c_var_max = value;
    else if (name == "v_edge") v_edge = value;
    else if (name == "v_slope") v_slope = value;
    else if (name == "swing_ref") swing_ref = value;
    else if (name == "f_ref") f_ref = value;
    else if (name == "vdd_ref") vdd_ref = value;
    else if (name == "swing_freq") swing_freq = value;
    else if (name == "swing_tune") swing_tune = value;
    else if (name == "swing_supply") swing_supply = value;
    else if (name == "buffer_gain") buffer_gain = value;
    else if (name == "tank_q") tank_q = value;
    else if (name == "start_margin") start_margin = value;
    else if (name == "kick_v") kick_v = value;
    else if (name == "tau_gate_ns") tau_gate_ns = value;
    else if (name == "tau_bias_ns") tau_bias_ns = value;
    else if (name == "tau_filter_ns") tau_filter_ns = value;
    else if (name == "idd_off") idd_off = value;
    else if (name == "idd_bias") idd_bias = value;
    else if (name == "idd_buffer") idd_buffer = value;
    else if (name == "idd_core") idd_core = value;
    else if (name == "idd_core_supply") idd_core_supply = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic void read_params(input string path);
    int    file;
    int    count;
    string line;
    string name;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vco_model: cannot open %s", path);
    count = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "vco_model: %s: unreadable line %s", path, line);
      count++;
      if (!set_param(name, value))
        $fatal(1, "vco_model: %s: unknown parameter %s", path, name);
    end
    $fclose(file);
    if (count != 26)
      $fatal(1, "vco_model: %s: %0d parameters, 26 expected", path, count);
  endfunction

  // TANK

  // Small-signal C-V of one varactor against its gate-to-well voltage
  function automatic real varactor_c(input real v);
    return c_var_min + 0.5 * (c_var_max - c_var_min) * (1.0 - $tanh((v - v_edge) / v_slope));
  endfunction

  // Large-signal capacitance for the fundamental: C averaged over one cycle of
  // the gate swing, weighted by sin^2.
  function automatic real varactor_large(input real tune, input real gate_peak);
    real sum = 0.0;
    real theta;
    for (int k = 0; k < DF_POINTS; k++) begin
      theta = PI * (k + 0.5) / DF_POINTS;
      sum += varactor_c(gate_peak * $cos(theta) - tune) * $sin(theta) ** 2;
    end
    return 2.0 * sum / DF_POINTS;
  endfunction

  // The gate DC sits at VSS, so the gate swings about 0 V and the coupling cap
  // divides the tank swing by C_couple / (C_couple + C_var).
  function automatic real varactor_side(input real tune, input real tank_peak);
    real c_var = varactor_c(-tune);
    for (int pass = 0; pass < 3; pass++)
      c_var = varactor_large(tune, tank_peak * c_couple / (c_couple + c_var));
    return c_couple * c_var / (c_couple + c_var);
  endfunction

  function automatic real tank_freq(input int code, input real tune, input real tank_peak);
    real c_side = c_fixed + c_unit * code + varactor_side(tune, tank_peak);
    return 1.0 / (2.0 * PI * $sqrt(l_eff * c_side));
  endfunction

  // Settled tank peak a side, from the swing's fit against frequency, Vtune and VDD
  function automatic real tank_swing(input real freq, input real tune, input real supply);
    return swing_ref * (1.0 + swing_freq * (freq / f_ref - 1.0) + swing_tune * (tune - 0.6))
                     * (1.0 + swing_supply * (supply - vdd_ref));
  endfunction

  // Frequency and swing settle together, so the pair is found by a few passes.
  function automatic real settled_freq(input int code, input real tune, input real supply);
    real freq = f_ref;
    for (int pass = 0; pass < 4; pass++)
      freq = tank_freq(code, tune, tank_swing(freq, tune, supply));
    return freq;
  endfunction

  // STATE

  int      code;
  real     bias_level;      // tail current over its final value
  real     envelope;        // tank peak a side
  real     gate_swing_seen; // tank peak that the varactor gates have settled to
  real     target;          // settled tank peak
  realtime half_period;

  initial begin
    read_params(PARAMS);
    bias_level      = 0.0;
    envelope        = 0.0;
    gate_swing_seen = 0.0;
    freq_hz         = 0.0;
    swing_vpp       = 0.0;
    idd_a           = idd_off;
    outp            = 1'b0;
    outn            = 1'b1;
  end

  always_comb code = {29'b0, b2, b1, b0};

  // ENVELOPE
  // The bias settles with tau_bias while bias_fast bypasses its filter and with
  // tau_filter after. The tank grows at (margin - 1) * omega / 2Q from the kick
  // and saturates as a van der Pol oscillator. The varactor gates follow the
  // tank swing through their returns, which sets the frequency drift after wake.
  always #(STEP_NS) begin : envelope_step
    real tau;
    real growth;
    real freq;

    tau = bias_fast ? tau_bias_ns : tau_filter_ns;
    bias_level = en_bias ? bias_level + (1.0 - bias_level) * (1.0 - $exp(-STEP_NS / tau)) : 0.0;

    if (en_bias && en_core && vdd > 0.0) begin
      freq   = settled_freq(code, vtune, vdd);
      target = bias_level * tank_swing(freq, vtune, vdd);
      if (envelope < kick_v / 2.0)
        envelope = kick_v / 2.0;
      growth = (start_margin - 1.0) * PI * freq / tank_q * STEP_NS * 1e-9;
      envelope = envelope * $exp(growth)
                 / $sqrt(1.0 + (envelope / target) ** 2 * ($exp(2.0 * growth) - 1.0));
      gate_swing_seen += (envelope - gate_swing_seen) * (1.0 - $exp(-STEP_NS / tau_gate_ns));
      freq_hz = tank_freq(code, vtune, gate_swing_seen);
    end else begin
      envelope        = 0.0;
      gate_swing_seen = 0.0;
      freq_hz         = 0.0;
    end

    swing_vpp = en_buf ? buffer_gain * 4.0 * envelope : 0.0;

    idd_a = idd_off;
    if (en_bias)
      idd_a = idd_bias + (en_buf ? idd_buffer : 0.0)
              + (en_core ? bias_level * (idd_core + idd_core_supply * (vdd - vdd_ref)) : 0.0);
  end

  // OUTPUT CLOCK
  // The outputs toggle at the tank frequency once the swing reaches the mixer's threshold.
  always begin : output_clock
    if (swing_vpp >= SWING_MIN && freq_hz > 0.0) begin
      half_period = 0.5e9 / freq_hz;
      #(half_period);
      outp = ~outp;
      outn = ~outp;
    end else begin
      outp = 1'b0;
      outn = 1'b1;
      @(swing_vpp or freq_hz);
    end
  end

endmodule
