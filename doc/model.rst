Real-number model
=================

``model/vco_model.sv`` stands in for the macro in the chip's logic
simulations. It has the pins of ``vco`` with VDD and VTUNE as reals, and it
gives the tank frequency against the band code, Vtune and VDD at one corner,
the output swing, the wake-up after the enables and the supply current. Its
parameters are fitted by the model bench at each corner, from transistor runs
of the whole macro with the extracted core. The chip's logic and the model are
kept apart: the model is not synthesisable and is never read by the flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Type
     - Meaning
   * - vdd, vtune
     - input real
     - supply and tuning voltage (V)
   * - b0, b1, b2
     - input logic
     - band code
   * - en_bias, bias_fast, en_core, en_buf
     - input logic
     - enables, as the sequencer drives them
   * - outp, outn
     - output logic
     - a clock at the tank frequency once the output swing reaches 0.2 Vpp
   * - freq_hz
     - output real
     - tank frequency, 0 while the tank is still
   * - swing_vpp
     - output real
     - differential output swing into the mixer, peak to peak
   * - idd_a
     - output real
     - supply current

The parameter ``PARAMS`` names a corner's parameter file (``model/params/tt.txt``
and the three other corners of the sign-off). ``STEP_NS`` (0.5 ns) is the
update step of the envelope.

Equations
---------

Each tank side is an effective inductance L_eff against

    C = c_fixed + c_unit * code + C_var,series

so that the band bank is binary-weighted by construction and f = 1 / (2 pi
sqrt(L_eff C)). The varactor's small-signal C-V is a tanh edge of its
gate-to-well voltage (c_var_min, c_var_max, v_edge, v_slope). The gate sits at
VSS through its return, so it swings about 0 V with the tank swing divided by
the coupling cap. The large-signal capacitance for the fundamental is the C-V
curve averaged over one cycle of that swing, weighted by sin^2 (32 points),
and it is placed in series with the coupling cap (1.35 pF, as drawn). The
divider and the average are solved together in three passes.

The tank's swing is a plane in frequency, Vtune and VDD, fitted to the
transistor runs. The frequency and the swing are solved together in four
passes. VDD moves the frequency only through the swing, which is the
amplitude-to-frequency conversion that also sets the supply pushing.

At wake-up the bias approaches its final current with tau_bias while
bias_fast is high and tau_filter after. Once en_core is high, the tank grows
from the 1 mV kick at (margin - 1) omega / 2Q and saturates as a van der Pol
oscillator at the bias's share of the settled swing. The varactor gates follow
the swing through their returns (tau_gate), and the frequency follows the
gates. The output swing is the tank swing times the buffer's gain, and only
with en_buf.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Parameter
     - Unit
     - From
   * - l_eff, c_fixed, c_unit, c_var_min, c_var_max, v_edge, v_slope
     - H, F, V
     - least-squares fit of the frequency at Vtune 0.2, 0.4, 0.6, 0.8 and 1.0 V
       for every code, and at code 4, Vtune 0.2 and 1.0 V, VDD 1.14 and 1.26 V
   * - c_couple
     - F
     - the drawn coupling cap. L_eff and the capacitances can trade against
       each other, so one of them is held.
   * - swing_ref, swing_freq, swing_tune, swing_supply
     - V, 1, 1/V, 1/V
     - linear fit of the tank swing in the same runs
   * - buffer_gain
     - 1
     - mean ratio of output to tank swing in the same runs
   * - tank_q, start_margin
     - 1
     - AC of the start-up bench's circuit at code 4, Vtune 0.6 V
   * - tau_bias_ns, tau_gate_ns
     - ns
     - a quiet transient with the core off: en_bias with bias_fast, bias_fast
       released, and a 10 mV step of Vtune that kicks the gates
   * - tau_filter_ns
     - ns
     - an AC run of the tail filter, from its -3 dB corner, since its 10 to 20 us
       time constant does not fit in the quiet transient
   * - idd_off, idd_bias, idd_buffer
     - A
     - the same transient, powered down, bias alone and buffer added
   * - idd_core, idd_core_supply
     - A, A/V
     - supply current of the frequency runs less bias and buffer, against VDD
   * - kick_v
     - V
     - the specification's largest imbalance at en_core (1 mV)

Model bench
-----------

``model/calibrate.py`` is the command of the ``model`` bench in
``signoff/vco.toml``. At each corner it builds its decks from the project's
bench circuits around the extracted core that signoff supplies, runs as many at
a time as the machine has cores, on one thread each, fits the parameters, writes them to
``params.txt`` in its run folder, and runs the model in Icarus
(``model/points_tb.sv``) at points that the fit never used: Vtune 0.3, 0.5,
0.7 and 0.9 V at codes 0, 3, 4 and 7, and code 4 at Vtune 0.3 and 0.9 V with
VDD 1.14 and 1.26 V. The model's frequency is counted from its output edges.
Transistor runs at the same points give ``freq_error_pct``, the largest error
of either sign. Every frequency is read from 4.2 ns of transient after 2.8 ns
of settling at a 4 ps step, and the trapezoidal rule's phase lag is taken out
of it: a fixed step h turns a tank's frequency f into atan(pi f h) / (pi h),
about 10 MHz low at 5.8 GHz and 4 ps, so the bench reports tan(pi f h) / (pi h)
of what it reads. At tt, on twelve calibration points, these corrected reads
sat 0.4 to 1.4 MHz under 2 ps reads corrected the same way, and 1.7 to 2.0 MHz
above the uncorrected 2 ps reads that the tuning bench gives (ngspice runs of
two calibration decks, made while choosing the step, whose outputs were not
kept). The bench takes 643 s at tt, where at 2 ps it took 1068 to 1125 s a
corner. At Vtune 0.2 V and fast_hot the read after 2.8 ns sits about 11 MHz
above the settled frequency (``make tuning-long``), which the model therefore
carries too.

The bench also prints the phase-noise estimate of the stretch row
(``model/phase_noise.py``). It is Leeson's expression with a noise factor
after Rael and Abidi, "Physical processes of phase noise in differential LC
oscillators" (2000), from ``.noise`` of the tail and pair at the operating
point and the tank's Q, plus four FM paths, each printed: the noise on
TAILBIAS and the tail's own low-frequency noise through the measured
conversion of tail current to frequency, the gate returns through Kv, and the
VOFF and VON string and the bank returns through the measured conversion of
VOFF to frequency. The conversions of tail current grow for about 50 ns after
start-up, as the varactor gates settle to the swing, so they come from runs
read after 40 ns at a 4 ps step, whose frequency error is common to both runs
of each difference. The string's path stays about 10 dB under the total, and
its conversion comes from the short runs. Kv is taken from the transistor points beside the
estimate's Vtune, not from the fitted curve, because a fit that cannot follow
the circuit (as under the planted bank fault) can leave that curve flat. It is an estimate, since ngspice has no periodic noise
analysis. The check that the kit's poly resistors make their thermal noise in
``.noise`` runs each time, and every noise deck uses Sparse 1.3 (KLU stops
``.noise``), while the transient decks use KLU. The quiet-state deck takes
Gear's rule: under the trapezoidal rule the varactor gates ring by about 40 uV
from step to step on their 2 mV decay, and the fit of its time constant sat
at a residual of 0.086 against its bound of 0.1 at slow_cold.

``make model-params`` copies the four parameter files of the last
``signoff run signoff/vco.toml`` into ``model/params/``. The sequencer's
testbench and the Verilator run use ``model/params/tt.txt``.

What the model leaves out
-------------------------

- Temperature and process between the corners: a parameter file is one
  corner.
- Mismatch, and the supply's direct effect on the junction capacitances.
- The millivolt kicks on TAILBIAS at en_core and at the release of bias_fast,
  which the wake-up bench on transistors covers.
- Phase noise, which the bench estimates but the model does not produce.
