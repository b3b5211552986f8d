Quiet tail bias
===============

The tail's bias is filtered at 16 kHz, on a node that only cap_cmim and the
input of a buffer load, and the buffer drives the tail's gates. The noise on
TAILBIAS at 1 MHz fell from 116 to 6.2 nV/rtHz at tt, and the phase-noise
estimate at 1 MHz from -80.9 to about -104 dBc/Hz at every corner. The wake-up
and the swing window hold, with the core enabled one cycle later than before.

Design
------

- **Reference.** The code-weighted copies of the PTAT current (23 to 30 units)
  feed one tail unit, as before, but the unit is no longer a diode. A helper
  OTA drives its gate REFG from its drain REF, so REFG is the tail unit's VGS
  at the reference current and REF sits one OTA offset away from it.
- **Filter.** REF reaches the filtered node FILT through 2 MOhm of rhigh, with
  5 pF of cap_cmim. FILT carries nothing but the cap and the buffer's input,
  whose gate leaks tens of pA, so the resistor carries no DC. The tail's own
  gates leak 17.4 nA at fast_hot, which across a filter resistor of even
  50 kOhm would leave about 1 mV, and 35 mV across this one.
- **Buffer.** An OTA of the helper's densities and levels drives TAILBIAS from
  FILT as a unity-gain follower. It supplies the tail's gate leakage and takes
  the en_core dip back in a few ns. It adds the helper's offset back, so
  TAILBIAS equals REFG to within 0.2 mV at every corner, and neither OTA's
  offset nor its movement with VDD reaches the tail.
- **Precharge.** While bias_fast is high and en_core low, FILT is charged from
  REFG through a 20 um transmission gate, which brings TAILBIAS up with the
  reference. Once en_core is high, FILT is joined to REF instead, and the
  helper loop pulls it to REF's level within about 35 ns. bias_fast falls eight
  cycles after en_core (six after en_buf, two before ready), when FILT is
  within 0.1 mV of REF, so the release leaves no DC across the resistor. The
  fine switch is 8 um: at 20 um its charge injection moved TAILBIAS by 0.65 mV
  at fast_hot.
- **Sequencer.** The bias takes up to 117.8 ns to settle at slow_cold
  (row bias_start), against 118.7 ns at slow_hot before, within five cycles
  only by 7 ns, so en_core now follows en_bias by six cycles instead of five.
  Ready rises ten cycles after en_core, as before.
- **Power-down.** Both OTAs' PMOS loads sit under a thick-oxide header. The
  loads are wide for drain room at slow_hot, and without the headers they leak
  3.4 uA at fast_hot. The headers' gates are wide, so a VDD-level inverter
  (EN_OFF) drives them and the clamps. Driven from the input stage instead,
  they turned off over 60 to 90 ns while the clamps already pulled the OTAs'
  nodes down, and the bias drew 3 to 6 mA through that time. Two more clamps
  hold the OTAs' supply nodes behind the headers at 0 V, which otherwise had
  no DC path in power-down (failure note on the quiet-state fit).
- **Inputs.** Every logic pin that reaches a PMOS gate enters through an
  inverter with a thick-oxide PMOS, which draws 2 nA at VSG 0.24 V where a
  thin-oxide one draws 0.6 uA (ff, 85 C). A second inverter gives the
  VDD-level signal, and the band code reaches the core as CODE0 to CODE2 at
  VDD level, so the band switches' gate drive does not follow the logic supply.

The bias draws 0.44 mA more than before at tt (two OTAs at 200 uA each and the
phase logic).

Candidates
----------

Each candidate was built in the bias block and run with the drawn core's
extraction, mostly at the operating point of code 4, Vtune 0.2 V, where the
phase noise is worst. TAILBIAS noise is the `.noise` output at 1 MHz. These
were ngspice runs made while designing, whose outputs were not kept.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Candidate
     - Figures
     - Outcome
   * - Release one: 6.5 kOhm and 2 pF, bypassed while bias_fast is high
     - 116, 94 and 144 nV/rtHz at tt, slow_cold and fast_hot. Of it, the PTAT loop's amplifier 43 %, its mirror 31 %, its resistor 10 %.
     - The reference point.
   * - Reference of seven tail units at seven times the current, 16 pF and 133 kOhm (60 kHz), bypass across the resistor
     - 7.3, 4.0 and 14.2 nV/rtHz. The tail's gates leak 17.4 nA at fast_hot and 2.5 nA at tt, 1.8 mV and 0.36 mV across the resistor, which appear only after the release: about 2 MHz of drift over tens of us at fast_hot. The seven-fold copies on the PTAT loop's output slowed it: TAILBIAS was 28 mV short 100 ns after en_bias.
     - Rejected. A 30 pF, 53 kOhm filter leaves 0.9 mV by the same leakage.
   * - Extra reference units switched in only while bias_fast is high
     - Not run. The extra units would match the reference to a few mV, and that offset would be left on the filter at the release.
     - Rejected by estimate.
   * - Four-unit reference, 470 kOhm and 10 pF, one OTA follower to the tail
     - 9.4 nV/rtHz with 100 uA in the OTA, 6.0 with 200 uA. Systematic offset -8.8 to +3.3 mV over the corners, and TAILBIAS moved 44 to 77 mV/V with VDD (release one: -7 to +0.4 mV/V), about 25 to 40 MHz/V of pushing.
     - Rejected. The helper below cancels both.
   * - Thick-oxide PMOS mirror whose gate line is filtered
     - The thick-oxide PMOS needs 0.83 to 0.99 V of VSG at 100 uA even at W/L 200 to 400; its diode node fell to 0.08 V at 1.2 V.
     - Rejected.
   * - PMOS source follower to the tail, a matched follower in the reference
     - The reference unit's drain sat one VSG under its gate, 0.23 to 0.46 V, and the tail current rose by 11 %.
     - Rejected.
   * - Helper OTA, filter on the drain, matched OTA buffer (chosen)
     - 6.2, 5.0, 7.9 and 7.0 nV/rtHz at tt, slow_cold, fast_hot and slow_hot. TAILBIAS equals REFG to 0.2 mV. With IBIAS's source on the same supply, TAILBIAS moves 7.7 to 30.2 mV/V with VDD, against 5.7 to 22.9 mV/V in release one by the same decks.
     - Taken.

Costs and limits
----------------

These come from decks of the bias with the drawn core at the corners, at slow
MOS with bcs passives and over mismatch, run while the design was reviewed.
Their outputs were not kept.

- **Coarse precharge.** FILT is charged from REFG, so at en_core TAILBIAS is
  one helper offset from its final value, up to 26 mV at slow MOS with bcs
  passives and code 7 (13 to 19 mV at slow_hot, 10 to 14 mV at fast_hot). The
  fine phase removes it with 30 to 45 ns. At slow_hot this costs about 10 ns of
  wake-up, against a deck with the offset taken out (114.6 against 104.0 ns).
  Precharging from REF instead left TAILBIAS no closer 20 ns after en_core,
  where the en_core dip dominates.
- **Offsets.** The helper's offset is 14 to 35 mV at 1.08 V, and REF sits 22 to
  35 mV above REFG at the slow corners. At slow MOS with bcs passives and code
  7 the helper's DC loop gain is -0.8 dB and the tail current is 3.3 % low.
  Mismatch gives the two OTAs together a random offset of 0.81 to 0.89 mV
  (sigma) on TAILBIAS, about 1 MHz at Vtune 0.2 V.
- **Supply.** TAILBIAS moves 7.7 to 30.2 mV/V with VDD when IBIAS's source
  shares the supply, against 5.7 to 22.9 mV/V in release one. The pushing rows
  hold it.
- **Stability.** The helper loop's phase margin is at least 44 degrees in the
  coarse phase, 96 to 117 degrees in the fine phase and 78 degrees once
  released. The buffer's is 77 to 90 degrees.

Results
-------

Every figure below is from ``signoff run signoff/vco.toml`` on the extracted
core, within ``.ci/run`` on a clean clone of commit eb5b1ac. The phase noise
is the estimate at 1 MHz, at Vtune 0.2 V, which is the worst of 0.2, 0.6 and
1.0 V at every corner. The wake-up is code 0 at Vtune 0.3 V behind a 4 kOhm
VTUNE source (note "Wake-up points"). ``make check`` of commit 062a80c, before
the wake-up moved to 0.3 V and before the clamps of the design review's case
62, gave the phase noise within 0.01 dB, the bias's start-up within 0.02 ns
and its release within 0.005 mV of these; it ran the wake-up at 0.2 V (124.6
ns at slow_cold), and the bias's current after power-down was 3.2 to 4.6 %,
which the clamps raise.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - phase noise at 1 MHz (dBc/Hz)
     - at most -100
     - -104.25
     - -104.03
     - -103.85
     - -104.12
   * - TAILBIAS's FM path (dBc/Hz)
     -
     - -106.34
     - -106.25
     - -108.25
     - -106.69
   * - TAILBIAS noise at 1 MHz (nV/rtHz)
     -
     - 6.21
     - 5.02
     - 7.04
     - 7.87
   * - settled conversion of TAILBIAS at 0.2 V (MHz/mV)
     -
     - -1.098
     - -1.372
     - -0.776
     - -0.832
   * - en_core to settled output (ns)
     - at most 200
     - 95.8
     - 125.6
     - 116.0
     - 92.3
   * - ready after the output settled (ns)
     - at least 0
     - 153.7
     - 123.9
     - 133.3
     - 157.3
   * - TAILBIAS within 0.5 % after en_bias (ns)
     - at most 125
     - 105.9
     - 117.8
     - 113.0
     - 96.4
   * - TAILBIAS's move after bias_fast falls (mV)
     - at most 0.2
     - 0.047
     - 0.043
     - 0.020
     - 0.032
   * - bias current over 100 ns after en_bias falls (% of running)
     - at most 10
     - 4.0
     - 5.0
     - 4.8
     - 3.8
   * - start-up margin
     - at least 2.5
     - 3.93
     - 4.55
     - 3.03
     - 3.70
   * - least output swing (mVpp)
     - at least 500
     - 1340
     - 1199
     - 1063
     - 1411
   * - supply pushing (MHz/V)
     - at most 75
     - 43.0
     - 36.8
     - 41.0
     - 35.4

Code 7 at Vtune 1.0 V settled in 103.4 and 106.8 ns at slow_cold and
slow_hot, with ready 146.1 and 142.5 ns later. The supply power at tt is
9.39 mW (aim 9.5 mW), 0.47 mW over the first release's 8.92 mW. Powered down,
the supply draws 0.478 uA at fast_hot, and 0.484 uA with the logic pins driven
from 1.08 V under VDD 1.32 V (``signoff/vco_crossings.toml``); the first
release drew 0.331 uA from VDD-level pins, and the design review measured
3.97 uA from 1.08 V ones. The estimate stays 0.7 to 1.2 dB short of the
-105 dBc/Hz aim, with TAILBIAS's FM path still the largest at every corner and
the gate returns or the bank returns next.

The wake-up bench prints ``tailbias_dip_mv``, the deepest fall of TAILBIAS
after en_core averaged over whole tank periods, and ``tailbias_ripple_mvpp``,
the 2f ripple that the running tank puts on TAILBIAS through the tail's
gate-drain capacitance, read apart once the tank has settled. In the first
release a crossing at logic_high read 148 to 171 mV of "dip" against 23 to 27
mV at logic_low: that was the ripple, read with the dip. Now the two crossings
read 143.6 and 144.7 mV, and the corners and the sweep's points 100 to 203 mV.
The dip is real and short: en_core's edge forms the tail's channel, whose
charge the buffer gives back within about 5 ns (TAILBIAS 9 mV under its level
before en_core 5 ns after it at tt, 20 mV at fast_hot, in the runs at code 0
and Vtune 0.3 V). The settled ripple is 3.3 to 8.3 mVpp.

The dynamic check (``make tone`` on commit 062a80c) puts a 1 mV tone at 10 MHz
in series with TAILBIAS at tt, code 4, and reads the frequency deviation from
300 ns of oscillation after 60 ns of settling. The static conversions are the
model bench's at tt in ``make check`` of the same commit, and their sign, which
says only that more tail current lowers the frequency, is left out. The two
agree within 0.4 dB at every Vtune, inside the 3 dB that the estimate needs.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Vtune
     - dynamic, 1 mV at 10 MHz (MHz/mV)
     - static, settled runs of the model bench (MHz/mV)
     - dynamic over static (dB)
   * - 0.2 V
     - 1.1102
     - 1.0982
     - +0.09
   * - 0.6 V
     - 0.3787
     - 0.3947
     - -0.36
   * - 1.0 V
     - 0.8934
     - 0.8854
     - +0.08

