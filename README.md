# tayline-vco

tayline-vco is a 5.8 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2. It is the transmitter and LO source of a duty-cycled Doppler radar, and it sits beside that chip's digital logic. Its tank inductor is a shorted slow-wave coplanar stripline, modelled as an eight-segment R L C G ladder loaded with cap_cmim, whose shorted end is the supply feed. One of eight band codes, with Vtune between 0.2 and 1.0 V, must cover 5.725 to 5.875 GHz at every corner.

Every block is a hand-written ngspice subcircuit on the kit's devices. A SystemVerilog sequencer brings the macro up and down from a 40 MHz reference.

## Block diagram

```
         VDD (line short = supply feed) --- feed_decap (12 pF)
          |
   +------+------------------------------ tank_line (8-segment R L C G ladder, cap_cmim loading)
   |TA                              TB|
   +--+--------+---------+---------+--+
      |        |         |         |
   vco_core: cross pair  varactor  band bank         buffer (source followers) --> OUTP/OUTN --> mixer load
      |   self-cascode   pair      B2 B1 B0           ^ BUFBIAS, EN_BUF
      |   tail, EN_CORE  VTUNE     VOFF VON            |
   TAILBIAS, VOFF, VON <-- bias (PTAT loop, code weighting, filter, bypass, power-down switches)
                                 ^ IBIAS, EN_BIAS, BIAS_FAST, B2 B1 B0
   CLK_REF, WAKE --> vco_sequencer (SystemVerilog) --> EN_BIAS, BIAS_FAST, EN_CORE, EN_BUF, READY
```

| Block | File | Contents |
|---|---|---|
| `vco` | `ip/vco.spice` | top level with the pins VDD VSS VTUNE B0 B1 B2 IBIAS EN_BIAS BIAS_FAST EN_CORE EN_BUF OUTP OUTN |
| `tank_line` | `ip/tank_line.spice` | eight segments, each a series R and L in both strips, 51 fF of cap_cmim and a shunt loss across them |
| `feed_decap` | `ip/feed_decap.spice` | 12 pF of cap_cmim at the line's short, behind an estimated strap |
| `vco_core` | `ip/vco_core.spice` | NMOS cross pair (2 x 160 um), self-cascode tail (280/0.5 um over 140/1 um), core enable switch below the tail, 3.75 pF on VTUNE |
| `varactor_pair` | `ip/varactor_pair.spice` | PMOS inversion-mode varactors, AC-coupled through 1.35 pF, gates returned to VSS through 7 kOhm of rppd |
| `band_bank` | `ip/band_bank.spice` | binary units (1, 2, 4) of a floating 40 um switch between two 60 fF caps, returned to VON when on and to VOFF when off |
| `buffer` | `ip/buffer.spice` | NMOS source followers with 1.5 mA switched sinks |
| `bias` | `ip/bias.spice` | PTAT tail reference (a loop biased and started from IBIAS) weighted by the band code, VOFF and VON from a PTAT string, 6.5 kOhm and 2 pF tail filter with a BIAS_FAST bypass, power-down clamps |
| `vco_sequencer` | `rtl/vco_sequencer.sv` | wake-up and power-down sequencer |

The tank amplitude is held by the tail current. The current rises with temperature as the strips' loss does and with the band code as the line's loss at lower frequency does, and it does not follow VDD, so every thin-oxide device stays under 1.5 V at every corner and crossing. The choice and its figures are in `doc/swing_window.rst`.

## Results

Every figure below comes from one run of `signoff run signoff/vco.toml` on the transistor schematic (nothing is drawn yet), on the sources of the commit that last changed this table. Each is the worst over the corners that its row names. These are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), and the Where column gives the corner of the worst value. The verdict of that run is SIGNOFF OPEN. Every bench that runs the oscillator feeds VDD through a 1 nH, 0.5 ohm package fixture.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| oscillates_typical: the codes bracket 5.725 to 5.875 GHz, tt | at least 0 MHz | 301.4 MHz | tt | schematic | met |
| oscillates: the same at every corner | at least 0 MHz | 230.3 MHz | fast_hot | schematic | met |
| band_coverage: one code covers the band | at least 0 MHz | 96.9 MHz | fast_hot | schematic | met |
| code_overlap: adjacent codes overlap | at least 0 MHz | 287.6 MHz | fast_hot | schematic | met |
| output_swing into the mixer load | at least 400 mVpp | 1087 mVpp | slow_hot | schematic | met |
| startup_margin | at least 2 | 3.01 | slow_hot | schematic | met |
| supply_pushing, 1.14 to 1.26 V | at most 100 MHz/V | 52.4 MHz/V | tt | schematic | met |
| wakeup_time, code 0 at 0.6 V and code 7 at 1.0 V | at most 200 ns | 146.2 ns | slow_cold | schematic | met |
| ready_after_settle | at least 0 ns | 103.5 ns | slow_cold | schematic | met |
| powerdown_current | at most 1 uA | 0.332 uA | fast_hot | schematic | met |
| supply_power | at most 12 mW | 8.90 mW | tt | schematic | met |
| band_coverage_mismatch, 6 samples | at least 0 MHz | 96.9 MHz | tt | schematic | met |
| startup_margin_mismatch, 30 samples | at least 2 | 3.89 | tt | schematic | met |
| phase_noise (stretch) | at most -100 dBc/Hz | not measured | | | model not built |

The project's own rows in the same run hold the swing window, the supply feed and the PTAT loop's start-up and damping.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| device_stress: peak VGS, VGD, gate-to-well and pair VDS | at most 1.5 V | 1.323 V | slow_cold | schematic | met |
| switch_node_floor: lowest band-switch node | at least -0.2 V | 0.005 V | tt | schematic | met |
| feed_ripple: 2f ripple at the feed | at most 20 mV | 7.8 mV | slow_cold | schematic | met |
| pushing_target | at most 75 MHz/V | 52.4 MHz/V | tt | schematic | met |
| pushing_split: points without a conversion gain | at most 0 | 0 | | schematic | met |
| startup_target at slow_hot | at least 2.5 | 3.01 | slow_hot | schematic | met |
| output_swing_target at slow_hot | at least 500 mVpp | 1087 mVpp | slow_hot | schematic | met |
| code_step_floor: switch nodes 30 ns after a code step from 7 to 0 | at least -0.2 V | -0.125 V | slow_cold | schematic | met |
| bias_start: TAILBIAS within 0.5 % after en_bias | at most 125 ns | 117.6 ns | slow_hot | schematic | met |
| bias_loop_damping: overshoot of the PTAT loop's step response | at most 20 % | 4.3 % | slow_cold | schematic | met |

The rows of the model, the sequencer testbench around the model and the OpenROAD flow are not built yet. They stand in `signoff/pending` with every other open item, and CI prints that list. At tt the line alone gives 1.198 nH, Q = 10.08, Rp = 444 ohm and 44.1 degrees at 5.8 GHz (`signoff sim signoff/vco.toml line --corner tt`). At tt the codes span 5.43 to 6.45 GHz, with 400 to 480 MHz of tuning per code.

The crossings that the specification's ranges allow (fast_cold, fast and hot at 1.08 V, slow MOS with bcs passives, fast MOS with wcs passives, and the logic supply 10 % away from VDD) are held by `signoff/vco_crossings.toml`, whose rows on the short `stress` bench CI runs. `make crossings` runs the full benches there and writes `doc/crossings.rst`.

## Usage

The project needs ngspice 45 with the d_cosim Icarus shim, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # tuning sweep at tt, prints the table
make check      # the test command: RTL testbench, measurement tests, signoff run, pending list
make crossings  # the full benches at the crossings, outside CI, into doc/crossings.rst
```

`make line` prints the line's effective inductance, Q and electrical length at tt. `.ci/run` installs what the build uses and runs `make check` from a clean tree.

## CPU time

The times below are user CPU time of `signoff sim --samples 0 signoff/vco.toml BENCH --corner tt` on the schematic, one ngspice run each, made on the sources of the commit that last changed this table. Each ngspice run uses one thread. `stress` was timed at fast_cold in `signoff/vco_crossings.toml`, and `codestep` is the mean of its four corners. The plan's figure is its estimate for one run of the bench at one corner.

| Bench | One run | Measured | Plan |
|---|---|---|---|
| `line` | one AC sweep | 0.1 s | not estimated |
| `tuning` | 16 transients of 5.2 ns kept out of 10 ns | 98 s | 3 min |
| `startup` | 16 AC sweeps | 6 s | 0.5 min |
| `pushing` | 36 transients of 10 ns | 276 s | 1 min (6 transients) |
| `wakeup` | one 1.14 us transient with two wake-ups and the sequencer in d_cosim | 937 s | 8 min |
| `powerdown` | two 200 ns transients | 2 s | within 20 min shared with the model, sequencer and flow |
| `biasstart` | two 500 ns transients at a 20 ps step, core off | 69 s | not estimated |
| `codestep` | one 110 ns transient | 84 s | not estimated |
| `stress` | 4 transients of 10 ns | 25 s | not estimated |

The wake-up dominates: its whole run is kept at a 2 ps step, although the tank runs for only about 580 ns of it. That whole `signoff run signoff/vco.toml` took 121.6 CPU-minutes, or 19.5 minutes on 8 cores.
