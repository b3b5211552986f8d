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
Sparse solver it was 0.085, just inside.

The two solvers differed because the powered-down bias had two nodes with no
DC path: the supply nodes of the buffer and the helper, BUFV and HELPV, behind
their off headers. At the powered-down operating point KLU put them at 0.96 V
and Sparse 1.3 at 0.3 mV, and the bias then started from different states
(3.0 against 0.29 nA of supply current, and a 14 % longer settling of
TAILBIAS with KLU). Every other node of the macro agreed within 0.2 mV once
those two were held. These are ngspice runs of the deck that the failed run
wrote, with and without the clamps below, made while finding the cause, whose
outputs were not kept.

Fix
---

The first fix changed only the deck: Gear's rule, which damps the ringing,
since the core is off and nothing in the deck oscillates, and Sparse 1.3
instead of KLU. That hid the undefined nodes rather than defining them. Two
minimum-size clamps (XMcbv, XMchv) now hold BUFV and HELPV at 0 V in
power-down, from the same EN_OFF as the other clamps. With them both solvers
give the same powered-down point and the same figures of the deck (0.29 nA,
31.35 ns), and the bias's start-up bench at slow_cold and slow_hot moved by
0.04 ns at most. The deck keeps Gear's rule for the ringing, whose residual
under the trapezoidal rule is 0.086 with either solver, and KLU as the other
transient decks. Under Gear's rule the residual is 0.002 and the gate time
constant reads 17.5 ns at slow_cold. The bound of 0.1 on the fit was not
changed. The clean-clone ``.ci/run`` of commit eb5b1ac passed at every
corner, with the gate time constant 17.5 ns at slow_cold.
