Phase noise from the tail bias
==============================

The model bench's phase-noise estimate at tt reads -80.9 dBc/Hz at 1 MHz,
19 dB above the stretch row's -100 dBc/Hz. Leeson's term alone is -116.9
dBc/Hz, and the gate returns (-111.1 dBc/Hz), the bank returns and the tail's
own noise each stay below -110 dBc/Hz. The whole excess comes from the noise on TAILBIAS
through the varactor's amplitude-to-frequency conversion at Vtune 0.2 V
(``signoff sim signoff/vco.toml model --corner tt``). The other three corners
read -80.8 to -82.5 dBc/Hz, the same way.

Cause
-----

TAILBIAS carries 116 nV/rtHz at 1 MHz at tt, of which 10 nV/rtHz is the 6.5
kOhm filter resistor (the bench prints both). The rest is the PTAT loop's own
devices, which the 40 ns filter passes, because its corner lies near 4 MHz.
Their shares of the power, read from the per-device vectors of the TAILBIAS
noise run that the model bench writes at tt, code 4, Vtune 0.2 V, are about 43
% for the amplifier, 31 % for the output mirror and 10 % for the PTAT resistor.
The wake-up needs that short filter (failure note on the frozen tail bias). The
tail turns each volt of TAILBIAS into gm / I of relative current, and at Vtune
0.2 V, where only one peak of the swing reaches the C-V edge, 1 % of tail
current moves the frequency by 2.6 MHz (0.8 MHz at 0.6 V, 2.2 MHz at 1.0 V,
code 4). That is the same conversion that sets the supply pushing.

The first estimate also read this path 20 times too low. It took the
conversion from a 5 % step of IBIAS, but the PTAT loop sets the tail, so that
step moved the tail current by only 0.24 %. The bench now steps the tail's
reference node, as the pushing bench does, and divides by the measured change
of the supply current.

Fix
---

The first release left the row missed and listed. The second filters the
tail's bias at 16 kHz, on a node that carries no DC, and drives the tail
through a buffer whose offset a matched helper cancels (note on the quiet tail
bias). Two things that the first release's list of ways out did not foresee
set the form. The tail's own gates leak 17.4 nA at fast_hot, so any filter
resistor in series with them leaves a drop that appears only once the bypass
opens, and a single OTA follower moves TAILBIAS by 44 to 77 mV/V with VDD.

TAILBIAS now carries 6.2 nV/rtHz at 1 MHz at tt (5.0 to 7.9 nV/rtHz over the
corners), and its FM path fell by 25 dB. The estimate is
-104.25, -104.03, -103.85 and -104.12 dBc/Hz at tt, slow_cold, slow_hot and
fast_hot (clean-clone ``.ci/run`` of commit eb5b1ac), so the stretch row and the
project's row phase_noise_target are met, 0.7 to 1.2 dB short of the aim of
-105.
