# tayline-vco

tayline-vco is a 5.8 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2. It is the transmitter and LO source of a duty-cycled Doppler radar, and it sits beside that chip's digital logic. Its tank inductor is a shorted slow-wave coplanar stripline, modelled as an eight-segment R L C G ladder loaded with cap_cmim, whose shorted end is the supply feed. One of eight band codes, with Vtune between 0.2 and 1.0 V, must cover 5.725 to 5.875 GHz at every corner.

Every block is a hand-written ngspice subcircuit on the kit's devices. A SystemVerilog sequencer brings the macro up and down from a 40 MHz reference.

## Block diagram

```
         VDD (line short = supply feed)
          |
   +------+------------------------------ tank_line (8-segment R L C G ladder, cap_cmim loading)
   |TA                              TB|
   +--+--------+---------+---------+--+
      |        |         |         |
   vco_core: cross pair  varactor  band bank         buffer (source followers) --> OUTP/OUTN --> mixer load
      |   NMOS tail      pair      B2 B1 B0 VOFF      ^ BUFBIAS, EN_BUF
      |   EN_CORE        VTUNE                         |
   TAILBIAS, VOFF <------ bias (RC-filtered mirror, bypass, power-down switches) <-- IBIAS, EN_BIAS, BIAS_FAST
                                                   ^
   CLK_REF, WAKE --> vco_sequencer (SystemVerilog) --> EN_BIAS, BIAS_FAST, EN_CORE, EN_BUF, READY
```

| Block | File | Contents |
|---|---|---|
| `vco` | `ip/vco.spice` | top level with the pins VDD VSS VTUNE B0 B1 B2 IBIAS EN_BIAS BIAS_FAST EN_CORE EN_BUF OUTP OUTN |
| `tank_line` | `ip/tank_line.spice` | eight segments, each a series R and L in both strips, 51 fF of cap_cmim and a shunt loss across them |
| `vco_core` | `ip/vco_core.spice` | NMOS cross pair (2 x 160 um), 3.5 mA tail, core enable switch below the tail, fixed cap |
| `varactor_pair` | `ip/varactor_pair.spice` | PMOS inversion-mode varactors, AC-coupled through 3 pF, gates returned to VSS through 50 kOhm |
| `band_bank` | `ip/band_bank.spice` | binary units (1, 2, 4) of a floating 20 um switch between two 60 fF caps, returned to 0 V or VOFF |
| `buffer` | `ip/buffer.spice` | NMOS source followers with 1.5 mA switched sinks |
| `bias` | `ip/bias.spice` | 50 uA diode with an EN_BIAS branch switch, 500 kOhm / 2 pF tail filter with a BIAS_FAST bypass, VOFF divider, power-down clamps |
| `vco_sequencer` | `rtl/vco_sequencer.sv` | wake-up and power-down sequencer |

## Results

Every figure below comes from one run of `signoff run signoff/vco.toml` on the sources of the commit that last changed this table, on the transistor schematic (nothing is drawn yet). Each is the worst over the corners that its row names. These are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), and the Where column gives the corner of the worst value. The verdict of that run is SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| oscillates_typical: the codes bracket 5.725 to 5.875 GHz, tt | at least 0 MHz | 463.1 MHz | tt | met |
| oscillates: the same at every corner | at least 0 MHz | 364.8 MHz | fast_hot | met |
| band_coverage: one code covers the band | at least 0 MHz | 180.2 MHz | fast_hot | met |
| code_overlap: adjacent codes overlap | at least 0 MHz | 477.3 MHz | slow_hot | met |
| output_swing into the mixer load | at least 400 mVpp | 837 mVpp | slow_hot | met |
| startup_margin | at least 2 | 2.40 | slow_hot | met |
| supply_pushing, 1.14 to 1.26 V | at most 100 MHz/V | 134.7 MHz/V | slow_cold | missed (74.3 at tt) |
| wakeup_time from a 0.12 to 0.79 mV kick | at most 200 ns | 101.0 ns | fast_hot | met |
| ready_after_settle | at least 0 ns | 148.8 ns | fast_hot | met |
| powerdown_current | at most 1 uA | 0.293 uA | fast_hot | met |
| supply_power | at most 12 mW | 8.45 mW | tt | met |
| band_coverage_mismatch, 6 samples | at least 0 MHz | 192.6 MHz | tt | met |
| startup_margin_mismatch, 30 samples | at least 2 | 3.42 | tt | met |
| phase_noise (stretch) | at most -100 dBc/Hz | not measured | | model not built |

At tt the line alone gives 1.198 nH, Q = 10.08, Rp = 444 ohm and 44.1 degrees at 5.8 GHz (`signoff sim signoff/vco.toml line --corner tt`). At tt the codes span 5.26 to 6.34 GHz, with about 600 MHz of tuning per code and steps near 70 MHz.

Supply pushing is missed at slow_cold (134.7 MHz/V) and slow_hot (108.6 MHz/V), at codes 0 and 4. The rows of the model, the sequencer testbench around the model and the OpenROAD flow are not built yet. These rows stand in `signoff/pending` with every other open item, and CI prints that list.

## Usage

The project needs ngspice 45 with the d_cosim Icarus shim, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # tuning sweep at tt, prints the table
make check    # the test command: RTL testbench, measurement tests, signoff run, pending list
```

`make line` prints the line's effective inductance, Q and electrical length at tt. `.ci/run` installs what the build uses and runs `make check` from a clean tree.

## CPU time

The times below are user CPU time of `signoff sim signoff/vco.toml BENCH --corner tt`, divided by the number of ngspice runs where the command also ran mismatch samples. The line and powerdown decks were timed as single ngspice runs at tt. Each ngspice run uses one thread. The plan's figure is its estimate for one run of the bench at one corner.

| Bench | One run | Measured | Plan |
|---|---|---|---|
| `line` | one AC sweep | 0.1 s | not estimated |
| `tuning` | 16 transients of 10 ns | 67 s | 3 min |
| `startup` | 16 AC sweeps | 4 s | 0.5 min |
| `pushing` | 18 transients of 10 ns | 75 s | 1 min (6 transients) |
| `wakeup` | one 530 ns transient with the sequencer in d_cosim | 231 s | 8 min |
| `powerdown` | two 200 ns transients | 0.9 s | within 20 min shared with the model, sequencer and flow |

The transients cost about 0.45 s of CPU per ns of `vco` at a 2 ps step, against the plan's 1 s. That whole `signoff run signoff/vco.toml` took 32.7 CPU-minutes, or 5.2 minutes on 8 cores.
