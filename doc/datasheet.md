# tayline-vco datasheet

tayline-vco is a 5.8 GHz LC VCO hard macro on IHP SG13G2, the transmitter and LO source of a duty-cycled Doppler radar. One of eight band codes, with Vtune between 0.2 and 1.0 V, covers 5.725 to 5.875 GHz at every corner from 1.08 to 1.32 V and -40 to 85 C. The tank is a shorted slow-wave coplanar stripline loaded with cap_cmim, outside the drawn core. A SystemVerilog sequencer brings the macro up from a 40 MHz reference and raises `ready` once the output has settled, and a real-number model stands in for the macro in the chip's simulations.

Every figure below names its source:

- **extracted**: transistors, with the drawn core as Magic extracts it (capacitance) and the layout script's wiring estimate beside the line. These come from `make check` on a clean clone of the commit that last changed this datasheet, whose sign-off run is `signoff run signoff/vco.toml` (SIGNOFF PASS, with the stretch row missed and printed).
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

VTUNE's source must be at most 4 kOhm. As the tank rings up at wake-up the varactors' mean charge moves, and VTUNE recovers through its source. At slow_cold, code 0, Vtune 0.6 V, the output settled 98, 109 and 127 ns after en_core behind 1, 4 and 6 kOhm (single wake-ups, run while designing). The wake-up bench drives VTUNE through 4 kOhm.

## Frequency and tuning (extracted)

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| bracket of the band by all codes (MHz) | at least 0 | 223.4 | 199.7 | 209.9 | 187.6 |
| band covered by one code, margin (MHz) | at least 0 | 100.6 | 112.7 | 100.4 | 68.6 |
| least overlap of adjacent codes (MHz) | at least 0 | 309.5 | 336.3 | 309.5 | 275.8 |
| supply pushing, 1.14 to 1.26 V (MHz/V) | at most 100 | 45.1 | 37.4 | 43.8 | 38.7 |

Over six mismatch samples at tt the band margin was at least 92.6 MHz. At tt the codes span 5.49 to 6.10 GHz, with 340 to 380 MHz of tuning per code. At the crossings that the specification's ranges allow (`signoff/vco_crossings.toml`, extracted), the top of the range (code 0, Vtune 0.2 V) was 5963.5 MHz at fast MOS with wcs passives, and its bottom (code 7, Vtune 1.0 V) 5642.2 MHz at slow MOS with bcs passives.

![Tuning curves](figures/tuning.png)

The curves are the model's, drawn from each corner's fitted parameters. The dots are the tuning bench's transistor points at the ends of the range, and the crosses the model bench's transistor points that the fit never used.

## Output and start-up (extracted)

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| least differential output swing (mVpp) | at least 400 | 1355 | 1219 | 1075 | 1418 |
| start-up margin, core over tank loss | at least 2 | 3.93 | 4.55 | 3.04 | 3.70 |
| peak thin-oxide device voltage (V) | at most 1.5 (own row) | 1.323 | 1.330 | 1.302 | 1.317 |
| lowest band-switch node (V) | at least -0.2 (own row) | 0.052 | 0.038 | 0.108 | 0.066 |
| 2f ripple at the supply feed (mV peak) | at most 20 (own row) | 6.3 | 7.3 | 5.5 | 5.9 |

Over 30 mismatch samples at tt the start-up margin was at least 3.68. The core alone gives 9.03 mS of negative differential conductance at slow_hot (code 7, Vtune 1.0 V, `signoff/vco_core.toml`). The peak device voltage at fast_cold, the crossing with the largest swing, was 1.396 V.

## Power

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| supply power while oscillating | at most 12 mW | 8.92 mW | tt | extracted |
| supply power while oscillating, code 7 | | 11.81 mW | fast_hot | extracted |
| supply current powered down, sequencer excluded | at most 1 uA | 0.331 uA | fast_hot | extracted |
| supply current, bias alone | | 0.17 mA | tt | model bench, extracted |
| supply current, bias and buffer | | 3.29 mA | tt | model bench, extracted |

Powered down (every enable low), the bias opens its reference branch at the top and clamps TAILBIAS to 0 V, so the tail, the buffer sinks and the PTAT loop carry no current.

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
| en_core to within 1 dB and 1 MHz of final (ns) | at most 200 | 92.9 | 129.5 | 112.0 | 92.9 | extracted |
| ready after the output settled (ns) | at least 0 | 156.7 | 120.1 | 137.4 | 156.8 | extracted |
| TAILBIAS within 0.5 % after en_bias (ns) | at most 125 (own row) | 84.0 | 94.7 | 118.7 | 80.5 | extracted |
| en_core to settled output (ns) | | 57.4 | 56.9 | 49.9 | 61.9 | model |

The wake-up bench runs the sequencer in Icarus through d_cosim, with the enables through the kit's buffer extracted from its layout, at code 0, Vtune 0.6 V and then code 7, Vtune 1.0 V, from a kick of at most 1 mV. The model settles sooner than the transistors because it leaves out the millivolt kicks on TAILBIAS at en_core and at the release of bias_fast. Ready still follows the model's settling by about 190 ns.

![Wake-up](figures/wakeup.png)

## Model

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| model against transistors at held-out points (%) | at most 1 | 0.179 | 0.193 | 0.198 | 0.315 |
| fit residual at the calibration points (%) | | 0.122 | 0.092 | 0.070 | 0.211 |

The held-out points are Vtune 0.3, 0.5, 0.7 and 0.9 V at codes 0, 3, 4 and 7, and code 4 at 0.3 and 0.9 V with VDD 1.14 and 1.26 V. The model's equations, parameters and limits are in `doc/model.rst`, and its parameter files for the four corners in `model/params/`.

## Phase noise (estimate)

The stretch row asks for -100 dBc/Hz at 1 MHz. The estimate, from `.noise` at the operating point with Leeson's expression and the FM paths that `.noise` of the tail leaves out, misses it by about 19 dB. It is an estimate: ngspice has no periodic noise analysis.

| Contribution at 1 MHz, code 4 (dBc/Hz) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Leeson, tank loss, pair and tail (estimate) | -116.9 | -118.5 | -114.7 | -115.8 |
| TAILBIAS noise through the tail (FM) | -80.9 | -80.8 | -82.5 | -81.4 |
| gate returns through Kv (FM) | -111.1 | -113.1 | -109.4 | -109.3 |
| VOFF and VON string and bank returns (FM) | -115.3 | -111.3 | -110.2 | -117.2 |
| tail's own low-frequency noise (FM) | -119.2 | -118.8 | -120.5 | -119.8 |
| total, worst of Vtune 0.2, 0.6 and 1.0 V (at 0.2 V everywhere) | -80.9 | -80.8 | -82.5 | -81.4 |

The excess is the PTAT loop's noise on TAILBIAS, which the short bias filter passes and the varactor turns into frequency at the ends of the Vtune range (`doc/failure_phase_noise_tailbias.rst`).

## Logic

| Figure | Limit | Value |
|---|---|---|
| sequencer testbench around the model: failures in 1369 checks | at most 0 | 0 |
| outputs unknown after reset in Icarus | at most 0 | 0 |
| routing violations, stock OpenROAD flow | at most 0 | 0 |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 13.84 ns |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.139 ns |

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
- The band code must be static while the chip relies on the frequency. A step from code 7 to 0 while running keeps every band-switch node above -0.2 V (own row, -0.004 V at slow_cold).
- Drive the enables from the sequencer, or keep its order and counts.
