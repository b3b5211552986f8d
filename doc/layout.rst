Drawn core
==========

``vco_core`` is drawn by ``layout/vco_core.py``, a klayout.db script that
places the kit's PCells one at a time and wires them with plain rectangles.
``make layout`` writes ``build/layout/vco_core.gds`` (never committed) and the
wiring estimate ``build/layout/vco_core_wiring.spice``, which must equal the
committed copy in ``ip/``. The cell is 115.76 x 138.27 um, and
``signoff run signoff/vco_core.toml`` reports 16,006 um2 with zero DRC errors
and a matched LVS.

Floor plan
----------

The cell is mirrored about the vertical axis between TA (left) and TB (right).

- **Pair.** One row of 66 fingers of 5 um along the axis at the top, in
  two-finger ABBA units with a dummy at each end. XM1's drains leave the row
  to the left into the TA collector and XM2's to the right. Each gate finger
  is contacted at both ends, and the far bars cross around the row's ends. A
  substrate tie runs along each side of the row.
- **Tank pins.** TA and TB are TopMetal2 at the top edge, over collectors of
  TopMetal1 and TopMetal2 that reach 20 um out from the row. Metal2 to Metal5
  fill only the first 8 um of them.
- **Varactors and coupling caps.** The 30 x 30 um coupling caps sit in the
  upper corners, each with its varactor under the lower part and its 7 kOhm
  gate return beside it. VTUNE runs on a 16 um TopMetal1 and Metal5 link
  under the pair from edge to edge.
- **Tail.** XMt, XMtl and XMen sit on the axis under the link, with a VSS tie
  across the cell below and another under the TAIL strap.
- **Band bank.** Seven units stacked on the axis (bits 2, 1, 2, 0, 2, 1, 2 from
  the bottom), each a 40 um switch turned across the axis between its two
  5 um caps, with its return legs under the caps and a tie above it. Both caps
  have the tank on the top plate, so the two sides are mirror images. The
  switch carries Metal2 only where its columns leave the row, which keeps
  the open switch's A-to-B capacitance at 6.2 fF. TA and TB reach the units on
  TopMetal2 stripes over the cap columns. The two halves of the 3.75 pF
  VTUNE decap stand beside the bank, and the three return drivers sit on the
  bottom ring with the B0 to B2, VON, VOFF and VDD lines.
- **Ring.** A ptap ring of 1.5 um surrounds the cell.

The A and B nets of units U0, U1A and U2A carry net labels, so that the
benches can probe them in the extracted netlist, where the other units' nets
are unnamed.

Own rule checks
---------------

``layout/rules.py`` measures LU.b and the wide-line spacing rules on the GDS
(``make rules``). On the present core every N+ area lies within 10.3 um of a
substrate tie (the rule allows 20 um), and no wide-line space is short. The
planted fault ``tests/faults/band_tie_left_out.patch`` drops the tie of every
band unit, and the check then finds four switches beyond 20 um, the farthest
34.4 um from a tie (``layout/rules.py`` on a copy with the patch applied).

Wiring resistance
-----------------

Extraction is capacitance only, so the script adds up the series resistance
of the tank nets from its own rectangles and the kit's typical sheet and via
values (from the kit's Magic extraction rules). The collector is solved as a
resistance mesh at 0.25 um from the drain exits to the pin. The figures below
are printed by ``python3 layout/vco_core.py``.

.. list-table::
   :header-rows: 1

   * - Path
     - Estimate (mOhm)
   * - TA or TB pin to the drain exits (collector and bus)
     - 43
   * - Drain exits to the drain fingers, 16 columns
     - 215
   * - TAIL, source fingers to the XMt drains
     - 469
   * - TA or TB to the cross-coupled gate bars
     - 171
   * - Coupling-cap plate to the varactor gate contacts
     - 125
   * - VTUNE, varactor to the middle of the link
     - 226

The decks add one resistor beside the line on each side (``ip/vco_core_wiring.spice``,
labelled as an interconnect estimate). A wire that carries only part of a
side's current counts with the square of that part, taken as the share of the
side's capacitance behind it: 0.25 pF for the drains, 0.3 pF for the pair's
gates and 0.5 pF for the varactor branch (its gate wiring and its VTUNE
return). The side is taken as 1.47 pF, its value at the lowest resonance
(slow_hot, code 7), where the weights are largest. The bus counts in full.
This gives 0.097 ohm a side at 27 C, with the metals' 3800 ppm/K.
The start-up bench puts the same resistor in series with both copies of the
core.

Extracted capacitance
---------------------

``signoff extract signoff/vco_core.toml`` gives, per side:

.. list-table::
   :header-rows: 1

   * - Net pair
     - TA (fF)
     - TB (fF)
   * - to VSS
     - 43.8
     - 44.9
   * - to TAIL
     - 42.3
     - 40.6
   * - TA to TB
     - 37.3
     - 37.3
   * - to VTUNE
     - 8.2
     - 8.2
   * - to the varactor gate
     - 4.5
     - 4.5
   * - all
     - 142.5
     - 141.6

The first draft carried 228 and 251 fF, which moved the codes down by up to
535 MHz (failure note on the wiring capacitance). Most of the remaining TA to
TB capacitance lies between the pair's gate fingers and its drain columns.

Two things in the extraction err on the pessimistic side and are left as they
are. Magic puts the whole TAIL junction on a dummy finger as well as on the
pair's fingers (190 um2 against 117 um2 in the schematic), about 70 fF more on
a common-mode node. A merged device (below) draws its W and L mismatch once
rather than once a finger, which widens the mismatch runs' spread.

The core carries no nofill marker. With the kit's metal nofill layers over the
cell, Magic's extraction gave TA 34 fF instead of 142 fF, so the marker would
void the extraction. Fill must be kept off the core at chip level.

Netlist for the whole-VCO benches
---------------------------------

Magic writes each finger as its own device, 379 MOS in all. ``layout/merge.py``
merges identical parallel fingers into one kit device with m and keeps every
capacitance (66 MOS). ``signoff sim --samples 0 signoff/vco.toml startup
--corner tt`` prints the same resonances and margins, to the last digit, on
this netlist and on Magic's own (the same configuration without its
``extracted`` key). A tuning run at tt takes 208 s on it, where the same run on
Magic's netlist took about 15 minutes. ``signoff/vco.toml`` and
``signoff/vco_crossings.toml`` name this netlist as the core's extraction, and
``signoff/vco_core.toml`` judges Magic's own.
