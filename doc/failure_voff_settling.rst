Slow VOFF after wake-up
=======================

The first wake-up run of the revised circuit at tt, code 0 and Vtune 0.6 V
settled to within 1 MHz only 299 ns after en_core, with the frequency 2.85 MHz
low at 200 ns and still creeping upward 300 ns later, while the amplitude and
the supply had long settled. The run was ``signoff sim signoff/vco.toml wakeup
--corner tt`` on the sources before this fix; its output was not kept.

Cause
-----

VOFF came from a 10 uA PTAT copy into 56 kOhm. Besides its own 0.3 pF, VOFF
charges the fourteen off nodes of the bank, about 1.1 pF behind their 100 kOhm
returns, so it settled with time constants near 100 ns instead of the 17 ns
that its own cap suggested. A scratch run without the sequencer showed VOFF
rising from 0.51 to 0.53 V between 230 and 420 ns, and the off units'
capacitance moves the frequency by about 0.2 MHz per mV of VOFF.

Fix
---

The string now takes 40 uA through 14 kOhm. In the same scratch run VOFF
settled within 1 mV by 140 ns after en_core and the frequency within 1 MHz
about 100 ns after en_core. The wake-up figures of the sign-off run are in the
README.
