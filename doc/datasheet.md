# tayline-vco datasheet

tayline-vco is a 5.8 GHz LC VCO hard macro on IHP SG13G2, the transmitter and LO source of a duty-cycled Doppler radar. One of eight band codes, with Vtune between 0.2 and 1.0 V, covers 5.725 to 5.875 GHz at every corner from 1.08 to 1.32 V and -40 to 85 C. The tank is a shorted slow-wave coplanar stripline loaded with cap_cmim, outside the drawn core. A SystemVerilog sequencer brings the macro up from a 40 MHz reference and raises `ready` once the output has settled, and a real-number model stands in for the macro in the chip's simulations.

Every figure below names its source:

- **extracted**: transistors, with the drawn core as Magic extracts it (capacitance) and the layout script's wiring estimate beside the line. These come from `.ci/run` on a clean clone of commit eb5b1ac, whose sign-off run is `signoff run signoff/vco.toml` (SIGNOFF PASS, every row met, the stretch row too).
- **model**: the real-number model, fitted at each corner by the model bench of the same run.
- **logic**: Icarus Verilog and the stock OpenROAD flow, in the same run.
- **estimate**: a hand estimate or a noise estimate, labelled as such where it stands.

Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Every oscillator bench feeds VDD through a 1 nH, 0.5 ohm package fixture and loads the outputs with the modelled mixer input.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | macro supply. The line's shorted end is the supply feed, decoupled by 12 pF inside the macro |
| VTUNE | analog input | 0.2 to 1.0 V, source at most 4 kOhm | tuning voltage, against VSS. The frequency falls as Vtune rises |
| B0, B1, B2 | logic input | vdd_logic | band code, binary-weighted, static while running |
| IBIAS | current input | 50 uA | bias reference from the chip, sunk into the macro |
| EN_BIAS, BIAS_FAST, EN_CORE, EN_BUF | logic input | vdd_logic | enables, driven by the sequencer |
| OUTP, OUTN | analog output | | differential output into the mixer |
| clk_ref | logic input (sequencer) | vdd_logic | 40 MHz reference |
| rst_n | logic input (sequencer) | vdd_logic | asynchronous reset, active low |
| wake | logic input (sequencer) | vdd_logic | synchronised in two flops |
| ready | logic output (sequencer) | vdd_logic | output settled |

The logic pins are driven from the chip's logic supply, vdd_logic. Every bench drives them so, and the runs cover vdd_logic from 1.08 V with VDD at 1.32 V to 1.32 V with VDD at 1.08 V. Each pin that reaches a PMOS gate enters the bias block through an inverter with a thick-oxide PMOS, which stays off with its input 0.24 V under VDD, and the band code reaches the core at VDD level. EN_BUF and EN_CORE also drive NMOS gates in the buffer and the core, whose drive follows the logic level.

VTUNE's source must be at most 4 kOhm. As the tank rings up at wake-up the varactors' mean charge moves, and VTUNE recovers through its source. At slow_cold, code 0, Vtune 0.6 V, the output settled 98, 109 and 127 ns after en_core behind 1, 4 and 6 kOhm (single wake-ups of the earlier bias, run while designing, whose outputs were not kept). The wake-up bench drives VTUNE through 4 kOhm, and at its point, code 0 at Vtune 0.3 V, the output settled 125.6 ns after en_core at slow_cold.

## Frequency and tuning (extracted)

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| bracket of the band by all codes (MHz) | at least 0 | 223.4 | 205.9 | 212.6 | 186.5 |
| band covered by one code, margin (MHz) | at least 0 | 99.7 | 118.2 | 96.8 | 64.1 |
| least overlap of adjacent codes (MHz) | at least 0 | 304.3 | 334.9 | 309.2 | 266.0 |
| supply pushing, 1.14 to 1.26 V (MHz/V) | at most 100 | 43.0 | 36.8 | 41.0 | 35.4 |

The band's tops are read settled: code 0 at Vtune 0.2 V runs to 30 ns, and the other codes' tops are lowered by its drift after the 8 ns read (5.1, 2.7, 2.4 and 9.3 MHz at tt, slow_cold, slow_hot and fast_hot). Over six mismatch samples at tt the band margin was at least 99.2 MHz. At tt the codes span 5.49 to 6.10 GHz, with 336 to 374 MHz of tuning per code. At the crossings that the specification's ranges allow (`signoff/vco_crossings.toml`, extracted), the top of the range (code 0, Vtune 0.2 V) was 5969.8 MHz at fast MOS with wcs passives, and its bottom (code 7, Vtune 1.0 V) 5657.0 MHz at slow MOS with bcs passives.

![Tuning curves](figures/tuning.png)

The curves are the model's, drawn from each corner's fitted parameters. The dots are the tuning bench's transistor points at the ends of the range, and the crosses the model bench's transistor points that the fit never used.

## Output and start-up (extracted)

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| least differential output swing (mVpp) | at least 400 | 1340 | 1199 | 1063 | 1411 |
| start-up margin, core over tank loss | at least 2 | 3.93 | 4.55 | 3.03 | 3.70 |
| peak thin-oxide device voltage (V) | at most 1.5 (own row) | 1.320 | 1.325 | 1.297 | 1.315 |
| lowest band-switch node (V) | at least -0.2 (own row) | 0.054 | 0.043 | 0.111 | 0.068 |
| 2f ripple at the supply feed (mV peak) | at most 20 (own row) | 4.9 | 5.9 | 4.8 | 4.3 |

The start-up margin is the least over every code at Vtune 0.2, 0.4, 0.6 and 1.0 V. Over 30 mismatch samples at tt it was at least 3.70. The core alone gives 9.03 mS of negative differential conductance at slow_hot (code 7, Vtune 1.0 V, `signoff/vco_core.toml`). The peak device voltage at fast_cold, the crossing with the largest swing, was 1.386 V, and 1.409 V over four mismatch samples there.

## Power

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| supply power while oscillating | at most 12 mW | 9.39 mW | tt | extracted |
| supply power while oscillating, largest over codes and Vtune ends | | 12.41 mW | fast_hot | extracted |
| supply current powered down, sequencer excluded | at most 1 uA | 0.478 uA | fast_hot | extracted |
| the same, logic pins from 1.08 V under VDD 1.32 V | | 0.484 uA | fast_hot | extracted, `signoff/vco_crossings.toml` |
| supply current, bias alone | | 0.61 mA | tt | model bench, extracted |
| supply current, bias and buffer | | 3.73 mA | tt | model bench, extracted |

The specification states the 12 mW limit at tt, 1.2 V and 27 C. At fast_hot, 1.32 V, the largest point draws 12.41 mW, 0.6 mW more than in the first release, from the bias's two OTAs. Powered down (every enable low), the bias opens its reference branch at the top, clamps TAILBIAS to 0 V and turns its OTAs' headers off, so the tail, the buffer sinks, the OTAs and the PTAT loop carry no current. A VDD-level inverter drives the headers, and over the 100 ns after en_bias falls the bias draws 3.8 to 5.0 % of its running current (own row bias_powerdown, at most 10 %).

## Wake-up and sequencer

The sequencer counts clk_ref cycles from the synchronised wake:

| Step | Cycles | Condition |
|---|---|---|
| en_bias and bias_fast rise | after the synchroniser | the bias filter is precharged from the reference |
| en_core rises | 6 after en_bias | TAILBIAS within 0.5 % of final, with a cycle to spare |
| en_buf rises | 2 after en_core | |
| bias_fast falls | 6 after en_buf | the filter holds the reference to 0.1 mV |
| ready rises | 8 after en_buf | 250 ns after en_core |
| power-down | one a cycle | ready, en_buf, en_core, en_bias fall in that order on wake low; rst_n clears all at once |

A wake that falls mid-sequence turns off what is on in reverse order, and a wake that rises during power-down resumes from the highest enable still on, with bias_fast raised again.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | Source |
|---|---|---|---|---|---|---|
| en_core to within 1 dB and 1 MHz of final, code 0, Vtune 0.3 V (ns) | at most 200 | 95.8 | 125.6 | 116.0 | 92.3 | extracted |
| ready after the output settled, code 0, Vtune 0.3 V (ns) | at least 0 | 153.7 | 123.9 | 133.3 | 157.3 | extracted |
| en_core to within 1 dB and 1 MHz of final, code 7, Vtune 1.0 V (ns) | at most 200 (own row) | | 103.4 | 106.8 | | extracted |
| ready after the output settled, code 7, Vtune 1.0 V (ns) | at least 0 (own row) | | 146.1 | 142.5 | | extracted |
| TAILBIAS within 0.5 % after en_bias (ns) | at most 125 (own row) | 105.9 | 117.8 | 113.0 | 96.4 | extracted |
| TAILBIAS's move after bias_fast falls (mV) | at most 0.2 (own row) | 0.047 | 0.043 | 0.020 | 0.032 | extracted |
| en_core to settled output (ns) | | 55.9 | 53.9 | 49.9 | 61.9 | model |

The wake-up bench runs one wake-up a run, with the sequencer's edges at the counts of `rtl/vco_sequencer.sv` (a test holds the two equal) through the kit's buffer extracted from its layout, VTUNE behind 4 kOhm and a kick of at most 1 mV. It runs code 0 at Vtune 0.3 V, the slowest point of a sweep over code and Vtune (`doc/wakeup_points.rst`), at every corner, and code 7 at Vtune 1.0 V at slow_cold and slow_hot. The model settles sooner than the transistors because it leaves out the millivolt kicks on TAILBIAS at en_core and the varactors' slow gates. Ready still follows the model's settling by about 190 ns.

![Wake-up](figures/wakeup.png)

## Model

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| model against transistors at held-out points (%) | at most 1 | 0.184 | 0.178 | 0.197 | 0.314 |
| fit residual at the calibration points (%) | | 0.115 | 0.084 | 0.065 | 0.206 |

The held-out points are Vtune 0.3, 0.5, 0.7 and 0.9 V at codes 0, 3, 4 and 7, and code 4 at 0.3 and 0.9 V with VDD 1.14 and 1.26 V. The model's equations, parameters and limits are in `doc/model.rst`, and its parameter files for the four corners in `model/params/`.

## Phase noise (estimate)

The stretch row asks for -100 dBc/Hz at 1 MHz, and the project's row phase_noise_target holds it at every corner. The estimate, from `.noise` at the operating point with Leeson's expression and the FM paths that `.noise` of the tail leaves out, meets it with 3.9 dB to spare, and misses the design's aim of -105 by 0.7 to 1.2 dB. It is an estimate: ngspice has no periodic noise analysis. The conversions of tail current to frequency are read from runs settled for 40 ns.

| Contribution at 1 MHz, code 4, Vtune 0.2 V (dBc/Hz) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Leeson, tank loss, pair and tail (estimate) | -116.7 | -118.2 | -114.4 | -115.7 |
| TAILBIAS noise through the tail (FM) | -106.3 | -106.3 | -108.3 | -106.7 |
| gate returns through Kv (FM) | -111.0 | -112.8 | -109.2 | -109.3 |
| VOFF and VON string and bank returns (FM) | -115.2 | -111.1 | -110.1 | -117.1 |
| tail's own low-frequency noise (FM) | -119.3 | -118.8 | -120.6 | -120.7 |
| total, worst of Vtune 0.2, 0.6 and 1.0 V (at 0.2 V everywhere) | -104.3 | -104.0 | -103.9 | -104.1 |

TAILBIAS carries 6.2 nV/rtHz at 1 MHz at tt (5.0 to 7.9 over the corners), against 116 in the first release, whose estimate was -80.8 dBc/Hz (`doc/failure_phase_noise_tailbias.rst`, `doc/quiet_bias.rst`). A 1 mV tone at 10 MHz in series with TAILBIAS at tt, code 4 (`make tone`), moved the frequency by 1.110, 0.379 and 0.893 MHz at Vtune 0.2, 0.6 and 1.0 V, within 0.4 dB of the static conversions that the estimate uses (1.098, 0.395 and 0.885 MHz/mV).

## Logic

| Figure | Limit | Value |
|---|---|---|
| sequencer testbench around the model: failures in 1349 checks | at most 0 | 0 |
| outputs unknown after reset in Icarus | at most 0 | 0 |
| routing violations, stock OpenROAD flow | at most 0 | 0 |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 13.83 ns |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.146 ns |

In the flow's run the sequencer synthesises to 88 cells (18 flip-flops), 106 after the clock tree, in a die of 11,438 um2 (about 107 x 107 um).

## Area

| Part | Area | Source |
|---|---|---|
| drawn core (`vco_core`) | 16,006 um2 (115.76 x 138.27 um) | extracted cell |
| tank line | about 0.1 mm2 | estimate: 0.94 nH of differential series inductance at an assumed 0.6 nH per mm is about 1.6 mm of line, at an assumed pitch of 60 um with its slow-wave strips, drawn straight |

The core was drawn with zero DRC errors in the kit's deck and LVS matched. Every N+ area lies within 10.3 um of a substrate tie, by the project's own check. The layout is described in `doc/layout.rst`.

![Drawn core](figures/core.png)

## Conditions of use

- Keep metal fill off the core. The core carries no fill marker, because the kit's extraction drops the tank's coupling capacitance under the nofill layers, so fill over it would add capacitance that no run has seen (listed in `signoff/pending`).
- The band code must be static while the chip relies on the frequency. After a step from code 7 to 0 while running, every band-switch node is back above -0.2 V within 30 ns (own row, -0.021 V at slow_cold). For part of those 30 ns the nodes of the switches that open are below -0.2 V, which forward-biases their junctions, and no row holds that dip. Every thin-oxide device stays under 1.5 V from the step on (own row, 1.225 V at fast_hot).
- Drive the enables from the sequencer, or keep its order and counts.
- Drive VTUNE from a source of at most 4 kOhm, and the logic pins from a supply within 0.24 V of VDD, the range that was run.
