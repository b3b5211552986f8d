PTAT loop out of regulation at 1.08 V
=====================================

The first PTAT loop of ``bias`` moved the tail current with the supply at
slow_hot. The tail current read 3.66, 3.80, 3.43 and 3.40 mA at 1.08, 1.14,
1.20 and 1.26 V, and supply pushing reached 361 MHz/V at code 0, Vtune 0.2 V,
because the amplitude fell as VDD rose (-0.67 V per volt). These numbers come
from ngspice runs of the bias block alone and of the pushing points, made
while designing, whose outputs were not kept.

Cause
-----

The two PTAT diodes were lifted 0.5 V on their shared resistor (24.7 kOhm) to
suit the amplifier's NMOS inputs, which put the amplifier's tail node near
0.52 V. At 1.08 V the PMOS sources need their gate (PG) near 0.55 V, so the
amplifier's output device was left with 30 mV across it and worked in triode.
The loop gain collapsed, N1 and N2 differed by 4 to 12 mV against the 65 mV
that sets the current, and that error moved with VDD.

Fix
---

The shared resistor was cut to 15.5 kOhm (a 0.3 V lift, N1 near 0.6 V) and the
amplifier's devices were lengthened to 2 um for gain. N1 and N2 now agree
within 1.1 mV at every corner and crossing from 1.08 to 1.32 V. The tail's
reference current moves 8 %/V with the supply at tt, where the first
circuit's, a mirror of IBIAS, moved 15 %/V with the bench reference.
