Frozen tail bias after wake-up
==============================

After the wake-up bench passed at every corner, ngspice runs without the
sequencer (enables timed as it times them, outputs not kept) compared each
wake-up with the same run with the bypass held closed to the end. At 300 ns
after en_core the two differed by 2.06 MHz at slow_cold, code 0, Vtune 0.6 V,
and by 1.45 MHz at slow_hot. The difference relaxes over microseconds, so the
output was not within 1 MHz of its final frequency at ready, while the bench,
which ends 250 ns after en_core, took the drifting value as final.

Cause
-----

When en_core rises, the tail's channel draws charge from TAILBIAS, and when
bias_fast falls, the bypass switch injects charge into it. Between them they
left 1.4 to 3.1 mV on TAILBIAS, which the 500 kOhm filter held with a time
constant of 2.4 us (3.5 us at slow_cold). Each mV of TAILBIAS moves the tail
current by about 1 %, and the varactor's conversion gain (up to 460 MHz per
volt of tank amplitude) turns that into 1 to 4 MHz.

Fix
---

We tried three changes in the same runs:

- a smaller bypass switch with half-size dummies: 6.8 MHz at slow_cold, worse;
- the core enable moved to the drain side of the tail, as the review
  proposed: the dip shrank, but the release left 2.4 to 5.4 mV and the held
  case settled in 133 to 141 ns instead of 95 to 109 ns;
- a 6.5 kOhm rppd filter resistor in place of 500 kOhm, with the bypass kept
  for the dip: 0.16 MHz or less between the released and held runs at
  slow_cold, slow_hot, fast_cold and tt, settling in 84 to 136 ns.

The last is in the circuit. The reference's noise now reaches the tail above
4 MHz instead of 160 kHz, which the phase-noise estimate must count.
