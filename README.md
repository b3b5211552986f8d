# tayline-vco

tayline-vco is a 5.8 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2. It is the transmitter and LO source of a duty-cycled Doppler radar, and it sits beside that chip's digital logic. Its tank inductor is a shorted slow-wave coplanar stripline, modelled as an eight-segment R L C G ladder loaded with cap_cmim, whose shorted end is the supply feed. One of eight band codes, with Vtune between 0.2 and 1.0 V, must cover 5.725 to 5.875 GHz at every corner.

Every block is a hand-written ngspice subcircuit on the kit's devices. The core (`vco_core` with its varactors and band bank) is drawn by a klayout.db script, and every bench simulates its extraction. A SystemVerilog sequencer brings the macro up and down from a 40 MHz reference, and a real-number SystemVerilog model stands in for the macro in the chip's simulations. The datasheet is `doc/datasheet.md`.

## Block diagram

```
         VDD (line short = supply feed) --- feed_decap (12 pF)
          |
   +------+------------------------------ tank_line (8-segment R L C G ladder, cap_cmim loading)
   |TA                              TB|
   +--+--------+---------+---------+--+
      |        |         |         |
   vco_core: cross pair  varactor  band bank         buffer (source followers) --> OUTP/OUTN --> mixer load
      |   self-cascode   pair      CODE2..0           ^ BUFBIAS, EN_BUF
      |   tail, EN_CORE  VTUNE     VOFF VON            |
   TAILBIAS, VOFF, VON, CODE2..0 <-- bias (PTAT loop, code weighting, helper OTA, 16 kHz filter,
                                           buffer OTA, power-down headers and clamps)
                                 ^ IBIAS, EN_BIAS, BIAS_FAST, EN_CORE, B2 B1 B0 (logic level)
   CLK_REF, WAKE --> vco_sequencer (SystemVerilog) --> EN_BIAS, BIAS_FAST, EN_CORE, EN_BUF, READY

   chip simulations: vco_model (real-number SystemVerilog, parameters fitted per corner by the model bench)
```

| Block | File | Contents |
|---|---|---|
| `vco` | `ip/vco.spice` | top level with the pins VDD VSS VTUNE B0 B1 B2 IBIAS EN_BIAS BIAS_FAST EN_CORE EN_BUF OUTP OUTN |
| `tank_line` | `ip/tank_line.spice` | eight segments, each a series R and L in both strips, 51 fF of cap_cmim and a shunt loss across them |
| `feed_decap` | `ip/feed_decap.spice` | 12 pF of cap_cmim at the line's short, behind an estimated strap |
| `vco_core` | `ip/vco_core.spice` | NMOS cross pair (2 x 160 um), self-cascode tail (280/0.5 um over 140/1 um), core enable switch below the tail, 3.75 pF on VTUNE, drawn by `layout/vco_core.py` |
| `core_wiring` | `ip/vco_core_wiring.spice` | the drawn core's wiring resistance beside the line, an interconnect estimate written by `layout/vco_core.py` |
| `varactor_pair` | `ip/varactor_pair.spice` | PMOS inversion-mode varactors, AC-coupled through 1.35 pF, gates returned to VSS through 7 kOhm of rppd |
| `band_bank` | `ip/band_bank.spice` | binary units (1, 2, 4) of a floating 40 um switch between two 38 fF caps, returned to VON when on and to VOFF when off |
| `buffer` | `ip/buffer.spice` | NMOS source followers with 1.5 mA switched sinks |
| `bias` | `ip/bias.spice` | PTAT tail reference (a loop biased and started from IBIAS) weighted by the band code, VOFF and VON from a PTAT string, a helper OTA on the reference unit, a 2 MOhm and 5 pF tail filter precharged while BIAS_FAST is high, a matched OTA buffer to TAILBIAS, thick-oxide inputs for the logic pins with VDD-level copies (the band code goes to the core as CODE0 to CODE2), power-down headers and clamps (`doc/quiet_bias.rst`) |
| `vco_sequencer` | `rtl/vco_sequencer.sv` | wake-up and power-down sequencer |
| `vco_model` | `model/vco_model.sv` | real-number model of `vco` for the chip's simulations, with a parameter file for each corner in `model/params/` |

The drawn core, its wiring estimate and its extracted capacitance are described in `doc/layout.rst`. The tank amplitude is held by the tail current. The current rises with temperature as the strips' loss does and with the band code as the line's loss at lower frequency does, and it does not follow VDD, so every thin-oxide device stays under 1.5 V at every corner and crossing. The choice and its figures are in `doc/swing_window.rst`.

## Departures from the specification's words

Three parts of the circuit depart from the words of the specification. None eases a limit.

- **The tail is a self-cascode.** The specification names a plain NMOS tail. The tail is two NMOS on one bias line, 280/0.5 um over 140/1 um. With a plain tail and a mirrored bias the pushing reached 108.6 MHz/V at slow_hot through the tail's VDS and the reference (design review, case 17), over the specification's 100 MHz/V. A plain 0.5 um tail changes its current by 34 %/V with its VDS, which follows VDD, and the self-cascode by 11 to 14 %/V, with no cascode bias line and none of the compliance that slow_cold lacks (`doc/swing_window.rst`). It costs a second device of 140/1 um and some of the tail's drain room.
- **The bias is a PTAT loop weighted by the band code, not a mirror of IBIAS.** The specification names an RC-filtered bias mirror. A mirror of IBIAS moved the tail current 15 %/V with the bench reference and left the swing to the tank loss, which spreads 2:1 over the corners: the devices reached 1.58 V at fast_cold, while a tail small enough there left slow_hot a start-up margin of 1.9 to 2.1 (cases 16 and 18). The PTAT loop follows the strips' loss over temperature, and the code weighting levels the swing across codes. It costs a loop, its start-up and its noise, which the second release filters at 16 kHz behind a buffer (`doc/quiet_bias.rst`). IBIAS still biases the loop's amplifier, the start-up and the buffer sinks.
- **The logic inputs and the power-down headers are thick-oxide.** The specification's first step runs the whole circuit on sg13_lv devices. A thin-oxide PMOS inverter driven from a logic supply 0.24 V under VDD draws about 0.6 uA at ff and 85 C, so the six code inverters alone took the powered-down current to 3.97 uA. Each logic pin therefore enters through an sg13_hv_pmos inverter (2 nA there), and the two OTAs' wide loads sit under sg13_hv_pmos headers. They cost a slower input stage, for which a VDD-level inverter drives the headers.

## Results

Every figure in the Extracted column comes from one run of `signoff run signoff/vco.toml`, within `.ci/run` on a clean clone of commit eb5b1ac with an empty HOME, in which every bench simulates the extracted core (Magic's capacitance, with the wiring estimate beside the line). The verdict of that run is SIGNOFF PASS, with every row met, the stretch row too. Each figure is the worst over the corners that its row names: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C). The Where column gives the corner of the worst value. The Schematic column is the first release's run on the schematic before the core was drawn (commit 7c356b2), which still had the fixed cap, 60 fF band caps, 10 ns tuning transients and the unfiltered bias; it is empty for rows that did not exist then. Every bench that runs the oscillator feeds VDD through a 1 nH, 0.5 ohm package fixture and drives the logic pins from vdd_logic. The datasheet (`doc/datasheet.md`) gives every figure at every corner.

| Row | Limit | Extracted | Where | Schematic | Status |
|---|---|---|---|---|---|
| oscillates_typical: the codes bracket 5.725 to 5.875 GHz, tt | at least 0 MHz | 223.4 MHz | tt | 301.4 MHz | met |
| oscillates: the same at every corner | at least 0 MHz | 186.5 MHz | fast_hot | 230.3 MHz | met |
| band_coverage: one code covers the band | at least 0 MHz | 64.1 MHz | fast_hot | 96.9 MHz | met |
| code_overlap: adjacent codes overlap | at least 0 MHz | 266.0 MHz | fast_hot | 287.6 MHz | met |
| output_swing into the mixer load | at least 400 mVpp | 1063 mVpp | slow_hot | 1087 mVpp | met |
| startup_margin | at least 2 | 3.03 | slow_hot | 3.01 | met |
| supply_pushing, 1.14 to 1.26 V | at most 100 MHz/V | 43.0 MHz/V | tt | 52.4 MHz/V | met |
| wakeup_time, code 0 at 0.3 V | at most 200 ns | 125.6 ns | slow_cold | | met |
| ready_after_settle, code 0 at 0.3 V | at least 0 ns | 123.9 ns | slow_cold | | met |
| powerdown_current | at most 1 uA | 0.478 uA | fast_hot | 0.332 uA | met |
| supply_power | at most 12 mW | 9.39 mW | tt | 8.90 mW | met |
| band_coverage_mismatch, 6 samples | at least 0 MHz | 99.2 MHz | tt | 96.9 MHz | met |
| startup_margin_mismatch, 30 samples | at least 2 | 3.70 | tt | 3.89 | met |
| model_agreement: model against transistors at held-out points | at most 1 % | 0.314 % | fast_hot | | met |
| sequencer_bench: failures of the testbench around the model | at most 0 | 0 | Icarus | | met |
| sequencer_reset: unknown outputs after reset | at most 0 | 0 | Icarus | | met |
| flow_route: routing violations of the sequencer | at most 0 | 0 | OpenROAD | | met |
| flow_setup_slack, slow and fast, 5 % derate | at least 0 ns | 13.83 ns | OpenROAD | | met |
| flow_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.146 ns | OpenROAD | | met |
| phase_noise (stretch), an estimate | at most -100 dBc/Hz | -103.9 dBc/Hz | slow_hot | | met |

The wake-up rows run code 0 at Vtune 0.3 V, where a sweep over code and Vtune settles slowest (`doc/wakeup_points.rst`); the first release ran code 0 at 0.6 V and code 7 at 1.0 V in one run (129.5 and 120.1 ns at slow_cold). `make check` of commit 062a80c, before the sweep moved the point and before the clamps of the design review's case 62, gave 124.6 and 124.8 ns at slow_cold for code 0 at 0.2 V. The project's own rows in the same run hold the wake-up at the band's bottom, the swing window, the supply feed, the code step, the bias's start-up, release, power-down and damping, and the aims for pushing, phase noise and the model.

| Row | Limit | Extracted | Where | Schematic | Status |
|---|---|---|---|---|---|
| wakeup_time_bottom: code 7 at 1.0 V, slow corners | at most 200 ns | 106.8 ns | slow_hot | | met |
| ready_after_settle_bottom: code 7 at 1.0 V, slow corners | at least 0 ns | 142.5 ns | slow_hot | | met |
| device_stress: peak VGS, VGD, gate-to-well and pair VDS | at most 1.5 V | 1.325 V | slow_cold | 1.323 V | met |
| switch_node_floor: lowest band-switch node | at least -0.2 V | 0.043 V | slow_cold | 0.005 V | met |
| bias_start: TAILBIAS within 0.5 % after en_bias | at most 125 ns | 117.8 ns | slow_cold | 117.6 ns | met |
| bias_release: largest move of TAILBIAS after bias_fast falls | at most 0.2 mV | 0.047 mV | tt | | met |
| bias_powerdown: the bias's mean current over 100 ns after en_bias falls | at most 10 % of running | 5.0 % | slow_cold | | met |
| bias_loop_damping: overshoot of the PTAT loop's step response | at most 20 % | 4.8 % | slow_cold | 4.3 % | met |
| code_step_floor: switch nodes 30 ns after a code step from 7 to 0 | at least -0.2 V | -0.021 V | slow_cold | -0.125 V | met |
| code_step_stress: peak device voltage from the code step on | at most 1.5 V | 1.225 V | fast_hot | | met |
| feed_ripple: 2f ripple at the feed | at most 20 mV | 5.9 mV | slow_cold | 7.8 mV | met |
| pushing_target | at most 75 MHz/V | 43.0 MHz/V | tt | 52.4 MHz/V | met |
| pushing_split: points without a conversion gain | at most 0 | 0 | | 0 | met |
| startup_target at slow_hot | at least 2.5 | 3.03 | slow_hot | 3.01 | met |
| output_swing_target at slow_hot | at least 500 mVpp | 1063 mVpp | slow_hot | 1087 mVpp | met |
| phase_noise_target: the stretch figure at every corner | at most -100 dBc/Hz | -103.9 dBc/Hz | slow_hot | | met |
| model_agreement_target at tt | at most 0.5 % | 0.184 % | tt | | met |

The phase-noise estimate at 1 MHz is -104.25, -104.03, -103.85 and -104.12 dBc/Hz at tt, slow_cold, slow_hot and fast_hot, worst at Vtune 0.2 V everywhere, against -80.8 in the first release. The tail's bias is filtered at 16 kHz behind a buffer (`doc/quiet_bias.rst`), and TAILBIAS's FM path is now -106.3 dBc/Hz at tt, still the largest; the design's aim of -105 is missed by 0.7 to 1.2 dB. The fill marker that the kit's extraction cannot take and the other open items stand in `signoff/pending`. At tt the line alone gives 1.198 nH, Q = 10.08, Rp = 444 ohm and 44.1 degrees at 5.8 GHz (`signoff sim signoff/vco.toml line --corner tt`). At tt the extracted codes span 5.49 to 6.10 GHz, with 336 to 374 MHz of tuning per code.

The crossings that the specification's ranges allow (fast_cold, fast and hot at 1.08 V, slow MOS with bcs passives, fast MOS with wcs passives, and the logic supply 10 % away from VDD) are held by `signoff/vco_crossings.toml`, whose rows on the short `stress` bench, the stress over four mismatch samples at fast_cold and the powered-down current with the logic supply 0.24 V under VDD CI runs on the extracted core. In the same run the peak device stress was 1.386 V at fast_cold and 1.409 V over the mismatch samples, the top of the range (code 0, Vtune 0.2 V) 5969.8 MHz at fast_wcs and its bottom (code 7, Vtune 1.0 V) 5657.0 MHz at slow_bcs, so the band keeps 68 to 95 MHz at its ends there, and the powered-down current with the bits and enables at 1.08 V under VDD 1.32 V was 0.484 uA (fast_hot_logic_low). `make crossings` runs the full benches there on the extracted core and writes `doc/crossings.rst`. In its last run every row held at every crossing, with the band covered by at least 63.9 MHz (fast_hot_logic_low) and bracketed by at least 68.0 MHz (slow_bcs), but for supply_power, which the specification states at tt alone: 12.46 mW at fast_hot_logic_low (1.32 V, 85 C), as at fast_hot.

Two more planted circuit faults go with the bias. With the reference unit's gate left on at power-down the supply draws 51.4 uA at fast_hot, which row powerdown_current catches. With the headers and clamps driven from the thick-oxide input stage again, the bias draws 314 to 357 % of its running current over the 100 ns after en_bias falls, which row bias_powerdown catches.

### Model, sequencer and flow

`model/vco_model.sv` is a real-number model of the macro for the chip's simulations (`doc/model.rst`). The `model` bench fits it at each corner to transistor transients of the extracted core (every code at Vtune 0.2 to 1.0 V in 0.2 V steps, and supply steps), then runs it in Icarus at points that the fit never used and compares. It also prints the stretch row's phase-noise estimate. The planted circuit fault, the band bits reversed in the schematic and the layout alike, passes LVS but moves the model 1.5 % off the transistors at tt, which the model's rows catch.

`tb/vco_sequencer_model_tb.sv` runs the sequencer around the model. It checks every step's order and count, the reverse order on power-down, wake falling and rising mid-sequence, and that ready never rises before the model's output has settled, and it counts unknown outputs after reset. The planted logic fault (power-down dropping en_core before en_buf) fails it. The model also compiles and runs in Verilator, lint-clean, in `make rtl`. `flow/run.sh` runs the kit's stock OpenROAD flow on the sequencer with the slow and fast corners and a 5 % derate, and `flow/report.py` times the routed design one corner at a time.

### Drawn core

`signoff run signoff/vco_core.toml` judges the drawn core alone: zero DRC errors in the kit's deck, LVS matched, 16,006 um2 (115.76 x 138.27 um), and a negative differential conductance of 9.03 mS at slow_hot (row core_negative_conductance, at least 8.1 mS). Our own check (`make rules`) puts every N+ area within 10.3 um of a substrate tie (LU.b allows 20 um) and finds no short wide-line space. The planted layout fault, a band unit drawn without its tie, fails that check. The extracted tank capacitance is 142.5 fF on TA and 141.6 fF on TB, and the wiring estimate is 0.097 ohm a side.

## Usage

The project needs ngspice 45, Icarus Verilog, Verilator, Yosys with read_slang, Magic and netgen, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and the klayout module (and matplotlib for `make figures`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # tuning sweep at tt, prints the table
make check      # the test command: RTL testbenches and Verilator, tests, own layout rules, signoff runs, pending list
make layout     # draws the core into build/layout/ and writes its wiring estimate
make extracted  # the core's extraction with its fingers merged, as the benches simulate it
make rules      # LU.b and the wide-line spacing rules on the drawn core
make crossings  # the full benches at the crossings, outside CI, into doc/crossings.rst
make wakeup-sweep  # the wake-up over code and Vtune at the slow corners, outside CI (doc/wakeup_points.rst)
make tone       # the dynamic check of the phase-noise estimate's conversion at tt, outside CI
make tuning-long   # the tuning bench's slowest point run to 60 ns, outside CI
make flow       # the stock OpenROAD flow on the sequencer into build/flow, with its slack and violations
make model-params  # copies the model's fitted parameters of the last signoff run into model/params/
make figures    # the datasheet's plots from the last signoff run and the drawn core
```

`make line` prints the line's effective inductance, Q and electrical length at tt. `.ci/run` installs what the build uses and runs `make check` from a clean tree. On a clean clone of commit eb5b1ac with an empty HOME it passed in 27.6 minutes on this machine (8 cores), 187.7 CPU-minutes, with SIGNOFF PASS for all three configurations. In the first release a clean clone of commit 6062384, which changed no circuit or bench, took 29.4 minutes and 213.1 CPU-minutes where its predecessor took 26.0 and 187.2 with the same figures, so the time of one run can vary by about a tenth.

## CPU time

The times below are user CPU time of `signoff sim --samples 0 signoff/vco.toml BENCH --corner tt` on commit 062a80c, run side by side on 8 cores, with one thread a ngspice run. The Schematic column was measured on commit 7c356b2, the first release's schematic before the core was drawn, with the benches of then. `stress` was timed at fast_cold in `signoff/vco_crossings.toml`. `wakeup` ran both of its points at tt, 597 s, and the table gives half. The flow and the sequencer's testbench take about 62 s and 30 s. The plan's figure is its estimate for one run of the bench at one corner.

| Bench | One run | Extracted | Schematic | Plan |
|---|---|---|---|---|
| `line` | one AC sweep | 1 s | 0.1 s | not estimated |
| `tuning` | 15 transients of 8 ns and one of 30 ns at a 2 ps step, kept from 2.8 ns and read in their last 5 ns | 204 s | 98 s | 3 min |
| `startup` | 32 AC sweeps (8 codes at Vtune 0.2, 0.4, 0.6 and 1.0 V) | 19 s | 6 s | 0.5 min |
| `pushing` | 36 transients of 8 ns at a 4 ps step | 245 s | 276 s | 1 min (6 transients) |
| `wakeup` | one 470 ns transient at a 4 ps step, one wake-up with the sequencer's edges | about 300 s | 937 s (two wake-ups, sequencer in d_cosim) | 8 min |
| `powerdown` | two 200 ns transients | 5 s | 2 s | within 20 min shared with the model, sequencer and flow |
| `biasstart` | two 500 ns transients at a 20 ps step, core off | 99 s | 69 s | not estimated |
| `codestep` | one 60 ns transient at a 2 ps step | 79 s | 84 s | not estimated |
| `release` | one 80.3 us transient of the bias alone, core off | 10 s | | not estimated |
| `stress` | 4 transients of 8 ns | 48 s | 25 s | not estimated |
| `model` | 66 transients of 7.1 ns at a 4 ps step, six of 44.3 ns, one quiet 800 ns transient, two AC sweeps, Icarus, three noise points | 643 s | | within 20 min shared with the sequencer and flow |

Magic writes every finger as a device of its own (379 MOS), and a tuning transient on that netlist ran about ten times slower than on the schematic. The benches therefore simulate the same netlist with identical fingers merged into one device with m (66 MOS), which `layout/merge.py` writes. The start-up bench at tt prints the same resonances and margins, to the last digit, on both netlists (`signoff sim --samples 0 signoff/vco.toml startup --corner tt`, with and without the configuration's `extracted` key).

The wake-up runs at a 4 ps step. By the trapezoidal rule's error (design review, case 13) that reads its frequencies about 10 MHz low, alike during settling and at the end. The model's transients also run at 4 ps, with that error taken out of each frequency by the rule's own formula: at tt its corrected reads sit 0.4 to 1.4 MHz under 2 ps reads corrected the same way, and the bench takes 643 s at tt, where at 2 ps it took 1068 to 1125 s a corner. The tuning and codestep benches keep a 2 ps step, because they give the band's absolute figures and peak voltages. Every oscillating transient deck uses the KLU solver, which took about a fifth off each and gave the same frequencies; the noise decks keep Sparse 1.3, and the quiet-state deck takes Gear's rule. Every operating point goes to gmin stepping at once (`noopiter`), which found the same points in a third of the time. The second release's quiet bias made every transient slower, by its two OTAs, and added the `release` bench and the wake-up's second point; the wake-up's move from two wake-ups in d_cosim to one with fixed edges paid for them. `make check` of commit 062a80c took 26.8 minutes on 8 cores and 182.9 CPU-minutes, the clean-clone `.ci/run` of commit c43fac4 26.9 minutes and 183.0 CPU-minutes, and that of commit eb5b1ac, with two more clamps in the bias, 27.6 minutes and 187.7 CPU-minutes.
