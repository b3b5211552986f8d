.subckt reference IBIAS VDD VREF iref=50u
* The diode runs from its own supply (VREF), so the VDD source carries only
* the mirror output, whose current stops when the macro opens its branch.
Iref NREF 0 {iref}
XMr1 NREF NREF VREF VREF sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMr2 IBIAS NREF VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends reference
