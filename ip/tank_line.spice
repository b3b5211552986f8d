.subckt tank_segment A B NA NB
* The kit has no line model, so each strip is a lumped R L section. The
* strip resistance carries the TopMetal2 temperature coefficient.
Ra A XA r='rstrip' tc1=3.8e-3
La XA NA 59p
Rb B XB r='rstrip' tc1=3.8e-3
Lb XB NB 59p
* SLOW-WAVE LOADING
XCseg A B cap_cmim w=5.84u l=5.84u    $ 51 fF, 0.41 pF over eight segments
Rseg A B r='rshunt'
.ends tank_segment

.subckt tank_line TA TB VDD VSS
.param rstrip=0.16 rshunt=40k
X1 TA TB N1A N1B tank_segment    $ eight segments keep each under 6 degrees at 5.8 GHz
X2 N1A N1B N2A N2B tank_segment
X3 N2A N2B N3A N3B tank_segment
X4 N3A N3B N4A N4B tank_segment
X5 N4A N4B N5A N5B tank_segment
X6 N5A N5B N6A N6B tank_segment
X7 N6A N6B N7A N7B tank_segment
X8 N7A N7B VDD VDD tank_segment
.ends tank_line
