Swing window
============

The tank amplitude is now held by the tail current rather than left to the
tank loss. The tail current comes from a PTAT loop in ``bias`` and grows with
the band code, and the tail is a self-cascode. With these, every thin-oxide
device stays under 1.5 V and every band-switch node above -0.2 V at the four
corners and the four crossings, while start-up and output swing keep their
room at slow_hot and supply pushing drops under 75 MHz/V.

Design
------

- **Tail current.** ``bias`` makes I = n VT ln(8) / Rp in a loop of two PMOS
  branches, an amplifier and a 7 kOhm rppd. The current rises 1.47 times from
  -40 C to 85 C (the strips' loss rises 1.64 times), and it no longer follows
  the bench reference, which moves 15 %/V with VDD. IBIAS biases the amplifier
  and the start-up pull-up, and it still feeds the buffer sinks.
- **Code weighting.** Copies of the PTAT current into the tail's reference unit
  grow from 23 units at code 0 to 30 at code 7. The high codes run at lower
  frequency, where the line's loss is higher, and the stress peaks at code 0
  while the start-up margin is least at code 7, so levelling the amplitude
  across codes frees both ends.
- **Self-cascode tail.** A 140/1 um lower half under the 280/0.5 um tail cuts
  the current's change with the tail's VDS (which moves one for one with VDD)
  from 34 %/V to 11 %/V, with no cascode bias line.
- **Varactor coupling.** 1.35 pF in place of 3 pF lowers the gate swing and the
  gate-to-well stress, and leaves 400 to 480 MHz per code at tt.
- **Band switch levels.** VOFF and VON come from a PTAT copy into an rppd
  string (0.57 V and 0.14 V at tt) and carry no VDD. Off units return to VOFF,
  which centres their swing in the window, and on units to VON, because the 2f
  common-mode ripple reaches them (failure note on the on-node floor). The
  switches are 40 um, so their Ron, driven from VDD-level bits, moves the tank
  loss little with the supply.
- **Supply feed.** 12 pF at the line's short (``feed_decap``) keeps the 2f
  ripple at the pin under 11 mV behind the 1 nH, 0.5 ohm fixture.

Candidates
----------

Each candidate was tried on the tuning bench's netlist at one point, mostly
code 0 and Vtune 0.2 V at fast_cold (ff, 1.32 V, -40 C, bcs), where the first
circuit was most stressed, and on the start-up bench at slow_hot. These were
ngspice runs made while designing, whose outputs were not kept.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Candidate
     - Figures
     - Outcome
   * - First circuit with the feed decap
     - Amplitude 1.56 V, pair VDS 1.57 V, tank node peak 2.44 V with a 2f common-mode ripple of 0.36 V, off switch node 0.31 to 1.73 V.
     - The reference point. Without the decap the pin ripple was 181 mV.
   * - Smaller fixed tail
     - At fast_cold 0.7, 0.8 and 0.9 of 3.5 mA give amplitudes of 1.32, 1.42 and 1.51 V and pair VDS of 1.33, 1.43 and 1.53 V. At slow_hot, 0.9 to 1.2 of 3.5 mA give start-up margins of 2.28 to 2.59.
     - Rejected. fast_cold needs at most 0.85 and slow_hot at least 1.1.
   * - Wider pair (240 um)
     - Start-up margin 2.54 at slow_hot and 3.5 mA, with code 7 moved from 5.15 to 4.94 GHz.
     - Rejected. The capacitance has to come out of the tuning range.
   * - Grounded caps on the tank (0.29 pF a side)
     - Common-mode ripple 0.36 to 0.14 V and tank peak 2.44 to 2.16 V, with code 0 moved from 6288 to 5707 MHz.
     - Rejected for the same reason.
   * - VTUNE decoupling 0.9 to 3.75 pF
     - Common-mode ripple 0.36 to 0.27 V, no differential cost.
     - Taken.
   * - Smaller coupling cap (tt)
     - Conversion gain at Vtune 0.2 V -370, -335 and -307 MHz/V and range per code 600, 483 and 400 MHz for 3, 1.35 and 0.86 pF.
     - 1.35 pF taken for the gate stress. The conversion hardly changes, so it does not close pushing.
   * - Tail output resistance
     - Current change with VDS at 0.6 V: 34 %/V for L = 0.5 um, 21 to 23 %/V for L = 2 um, 11 to 14 %/V for the self-cascode, 4 to 6 %/V for a cascode with its own bias.
     - Self-cascode taken. The cascode needs another bias line and the compliance that slow_cold lacks.
   * - PTAT tail with code weighting
     - Amplitude 0.77 to 1.37 V over the corners and crossings, start-up margin 3.0 at slow_hot, worst pushing 81 MHz/V at slow_cold with 20 um band switches and 52 MHz/V with 40 um.
     - Taken.

Results
-------

Every figure below is from ``signoff run signoff/vco.toml`` on the schematic,
on the sources of the commit that last changed this note, except the
crossings, which come from ``make crossings`` and stand in
``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Peak device stress (V, at most 1.5)
     - 1.315
     - 1.323
     - 1.292
     - 1.318
   * - Lowest band-switch node (V, at least -0.2)
     - 0.005
     - 0.007
     - 0.079
     - 0.013
   * - Output swing (mVpp, at least 500 at slow_hot)
     - 1407
     - 1239
     - 1087
     - 1494
   * - Start-up margin (at least 2.5 at slow_hot)
     - 4.15
     - 4.48
     - 3.01
     - 4.06
   * - Ripple at the feed (mV, at most 20)
     - 7.3
     - 7.8
     - 6.0
     - 6.0
   * - Band margin (MHz)
     - 109
     - 116
     - 120
     - 97

Supply pushing
--------------

The pushing bench steps the source behind the package fixture and takes the
step at the pin. It splits each point into the conversion gain (frequency per
volt of tank amplitude, from a run with 2 uA more in the tail reference), the
amplitude's supply sensitivity, their product, and the rest, which does not
go through the amplitude. A run with IBIAS 5 % up moves the amplitude by
only 1.3 to 2.4 mV, because the tail no longer follows IBIAS. The worst point
of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst point
     - Pushing (MHz/V)
     - Conversion (MHz/V)
     - Amplitude (V/V)
     - Through the amplitude (MHz/V)
     - Rest (MHz/V)
   * - tt
     - code 0, 0.6 V
     - 52.4
     - -126.7
     - 0.129
     - -16.4
     - 68.7
   * - slow_cold
     - code 7, 0.2 V
     - 42.9
     - -291.2
     - 0.297
     - -86.5
     - 43.6
   * - slow_hot
     - code 0, 0.6 V
     - 52.0
     - -131.5
     - 0.125
     - -16.4
     - 68.4
   * - fast_hot
     - code 0, 0.6 V
     - 48.4
     - -188.6
     - 0.140
     - -26.4
     - 74.7

The first circuit, split the same way in runs made while designing (with the
fixture and the feed decap, outputs not kept), pushed 135 MHz/V at slow_cold,
code 0, Vtune 0.2 V: -199 MHz/V through the amplitude (a conversion of
-323 MHz/V times an amplitude sensitivity of 0.62 V/V) and +65 MHz/V of rest.
The amplitude
now moves 0.12 to 0.30 V/V, most at code 7, where the on switches' loss still
follows their VDD-level gate drive. The rest is now the larger part at
mid-Vtune. Of its 69 MHz/V at tt, code 0, only 15 MHz/V shows in the tank's
small-signal resonance against VDD (junctions whose bias follows VDD), and
the remainder comes from the large-signal waveform, whose common mode sits
at VDD.

The figures in this note are from the schematic. The drawn core later took
the fixed cap out and shrank the band caps (layout note), and the README's
results table gives the window's figures on the extracted core.
