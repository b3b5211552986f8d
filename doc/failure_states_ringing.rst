Quiet-state fit failed at slow_cold
===================================

In the first ``make check`` after the oscillating decks moved to the KLU
solver, the model bench stopped at slow_cold with "the tail after 650 ns is
not an exponential decay", so the model's rows and the phase-noise rows had no
value there. The other three corners passed.

Cause
-----

The quiet-state deck (``model/states.spice``) steps Vtune by 10 mV with the
core off and fits the 2 mV decay of the varactor gates for their time
constant. Under the trapezoidal rule the gates rang by about 40 uV from one
step to the next, before and after the step. The fit reads the decay from 40 %
down to 5 % of its peak, where that ringing is a tenth of the signal, and the
residual of the log fit was 0.12 against the bench's bound of 0.1. With the
Sparse solver it was 0.085, just inside. KLU also settled the powered-down
bias at another point (3.0 against 0.29 nA of supply current at slow_cold),
from which the bias took 14 % longer to settle. These are ngspice runs of the
deck that the failed run wrote, made while finding the cause, whose outputs
were not kept.

Fix
---

The quiet-state deck takes Gear's rule, which damps the ringing, since the
core is off and nothing in the deck oscillates, and it keeps the Sparse solver.
The residual fell to 0.002 at slow_cold, and the gate time constant read
17.5 ns. The bound of 0.1 on the fit was not changed. The rerun of the whole
configuration passed at every corner (``make check`` of commit 062a80c).
