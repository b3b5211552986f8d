Band-switch node above the gate rating
======================================

In the first tuning sweep at tt (code 0, Vtune 0.2 V) the off nodes of the
band switches peaked at 1.53 V with the switch gate at 0 V, above the 1.5 V
allowed for thin-oxide devices.

Cause
-----

The off nodes were returned to VOFF = 0.9 V, as planned. The tank swing came
out at 2.3 Vpp differential instead of the planned 1.5 Vpp, because the tank's
parallel resistance is well above the planned 338 ohm. The line alone gives
444 ohm at 5.8 GHz, and the buffer's input conductance is slightly negative
(-0.15 mS in the startup bench at tt). Each off node follows
its tank pin through the MIM divider (60 fF against about 16 fF), so it swings
about +-0.6 V around VOFF.

Fix
---

VOFF was lowered to 0.62 VDD (0.75 V at 1.2 V) by the divider in ``bias``.
At tt the off node then swings between about 0.15 V and 1.46 V, so its
junctions stay reverse-biased and the switch stays off. The tuning bench then printed the
peak as ``switch_node_peak_v``. In ``signoff run signoff/vco.toml`` on the
schematic it was 1.46 V at tt, 1.49 V at slow_cold, 1.19 V at slow_hot and
1.43 V at fast_hot, under the 1.5 V rating but with little room at
slow_cold, where the swing is largest. The varactor was enlarged after this
fix, which raised the swing at code 0.

The swing window later replaced this fix. VOFF now comes from a PTAT string
with no VDD in it, the tail current holds the amplitude, and the tuning bench
prints the voltage across every band switch and the lowest switch node (see
the swing window note).
