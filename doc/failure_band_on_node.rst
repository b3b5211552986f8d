Band switch on-node below the junction floor
============================================

At code 7 and Vtune 0.2 V the nodes of the switched-on band units swung down
to -0.23 V at fast_cold (ff, 1.32 V, -40 C, bcs), below the -0.2 V that keeps
the switch junctions off. The figure is from a run of the tuning points at the
crossings, made while designing, whose output was not kept.

Cause
-----

The tank carries a common-mode ripple at twice the oscillation frequency
(up to 0.25 V peak there). An on unit's two nodes are tied by its switch, so
they see no differential swing, but the common-mode ripple reaches them
through the two 60 fF caps almost undivided. With the nodes returned to 0 V,
the ripple's low peaks went below the floor.

Fix
---

On units now return to VON, a tap of the PTAT string in ``bias`` (0.14 V at
tt), instead of 0 V. The lowest on-node voltage at that point became -0.12 V.
The switch loses some overdrive, so its width was doubled to 40 um, which the
supply pushing needed as well (see the swing window note).
