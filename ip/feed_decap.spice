.subckt feed_decap VDD VSS
* STRAP FROM THE LINE'S SHORT
Lstrap VDD STRAP 20p    $ interconnect estimate, short TopMetal2 strap to the decap
Rstrap STRAP TOP 0.05    $ interconnect estimate for the same strap

* DECOUPLING
* The core's 2f common-mode current returns here instead of through the
* package: 12 pF is 1.1 Ohm at 11.6 GHz, and with the strap the path
* resonates in series near 10 GHz.
XC1 TOP VSS cap_cmim w=45u l=45u    $ 3 pF
XC2 TOP VSS cap_cmim w=45u l=45u
XC3 TOP VSS cap_cmim w=45u l=45u
XC4 TOP VSS cap_cmim w=45u l=45u
.ends feed_decap
