Failure: the drawn core's wiring capacitance pulled the codes down
===================================================================

The first complete draft of ``layout/vco_core.py`` passed DRC and LVS, but its
extraction (``signoff extract signoff/vco_core.toml``) put 228 fF on TA and
251 fF on TB, against about 20 fF a side of estimated wire load in the
schematic. The largest parts were 103 fF from each drain net to TAIL, 45 fF
between TA and TB and 52 to 60 fF to VSS. The tuning bench at tt
(``signoff sim signoff/vco.toml tuning --corner tt``) then gave 5484 to
5824 MHz at code 0 and 5163 to 5463 MHz at code 7, against 5903 to 6359 MHz and
5424 to 5812 MHz on the schematic, so the codes no longer reached 5.875 GHz
(oscillates_typical missed by 51 MHz) and each code tuned about a quarter less.

Cause
-----

- Inside the pair row every drain and source column was a full-length stack of
  Metal1 to Metal3 under the TAIL strap. Neighbouring columns faced each other
  over 5 um on three levels, and the extraction counted 85 fF of it a side.
  Deleting one level at a time in a copy of the GDS showed this, because each
  level alone moved the figure by only 5 to 12 fF.
- The collector's Metal2 to Metal5 stack was 20 um wide over the substrate.
- The plan's fixed cap (XCfix) assumed the schematic's wire loads, so nothing
  was left to give back.

Fix
---

- The drains carry Metal2 and Metal3 only over the 1.2 um where they leave the
  row, the sources have short pads up to the TAIL strap, and the strap is 3 um
  wide. Drain-to-TAIL fell to 42 fF.
- The collector's lower stack is 8 um wide. TopMetal1 and TopMetal2 still span
  20 um and carry the current to the pins.
- XCfix is gone and each band unit's caps are 5 um instead of 6.3 um. The
  line was not touched, because the specification holds its electrical length
  at 40 to 45 degrees.
- After the fourth review the band switch lost its full-length Metal2 and Cb
  was drawn as a true mirror of Ca (design review, cases 31 to 34).

The remaining 39 fF between TA and TB sits mostly between the gate fingers and
the drain columns of the pair, which a smaller device would only trade for
start-up margin. The layout note gives the present figures.
