Tuning sweep read from a disturbed start
========================================

The first tuning sweeps at tt gave each code only 190 to 240 MHz of range
between Vtune 0.2 and 1.0 V. The design review asks for at least 300 MHz per
code at every corner, so the varactor was widened from 96 um to 160 um each
side, with 3 pF coupling caps in place of 1.9 pF and a smaller fixed cap.
That sweep then gave 330 to 360 MHz per code.

The first wake-up run then put code 7 at Vtune 1.0 V 70 MHz lower than the
tuning sweep did. These figures come from ngspice runs of the tuning and
wake-up decks at tt made while designing, whose outputs were not kept.

Cause
-----

The tuning bench started the tank with an initial condition of +-0.4 V on the
two varactor gates. Each gate returns to VSS through 50 kOhm and sits behind a
3 pF coupling cap, so the offset decays over about 150 ns, far beyond the
10 ns run. Every frequency was read with the two varactors held at opposite
bias points, which flattened the tuning curve. The wake-up run, which starts
from a 1 mV kick at the core enable, had no such offset.

Fix
---

The tuning and pushing benches now start the tank with a 240 fC charge into
one output, which reaches the tank through the follower, and leave every slow
node at its operating point. The oscillation is at full swing within 2 ns and
its frequency holds within 0.1 MHz from 4 ns on (code 7, Vtune 1.0 V, tt).

With a clean start the smaller varactor already gives 280 to 450 MHz per code
and the larger one about 600 MHz. We kept the larger varactor for the margin
that band coverage needs at the slow and fast corners, although its supply
pushing at tt is 74 MHz/V against 83 MHz/V for the smaller one, so neither
choice settles pushing. The numbers are from ``signoff sim signoff/vco.toml
tuning --corner tt`` and ``pushing --corner tt`` on the two netlists.
