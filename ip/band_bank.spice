.subckt band_unit TA TB BIT RETURN VSS
* The switch floats between two MIM caps with VDS near zero, so it leaks
* almost nothing when off and can use the shortest channel for low Ron.
XCa TA A cap_cmim w=5u l=5u    $ 38 fF, 33 to 39 MHz a unit at tt after the off-state capacitance; small because the drawn core's wiring took the room of fixed capacitance
XCb TB B cap_cmim w=5u l=5u    $ as XCa, its top plate on the tank too
XMs A BIT B VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=8.8p ad=7.6p ps=53.5u pd=43u    $ 20 Ohm on; its loss moves with the VDD-level gate drive, so a low Ron keeps the pushing down
XRa A RETURN VSS rhigh w=0.5u l=34u    $ 100 kOhm, loads the tank by under 1 percent
XRb B RETURN VSS rhigh w=0.5u l=34u    $ as XRa
.ends band_unit

.subckt band_return BIT RETURN VOFF VON VDD VSS
* Off units return to VOFF, which centres the off node's swing between
* -0.2 V and 1.5 V. On units return to VON (about 0.15 V) rather than 0 V,
* because the tank's 2f common-mode ripple reaches the on node too.
* VOFF is passed by a transmission gate: at -40 C the PMOS alone sees only
* VOFF (0.44 V) of gate drive under 0.7 V of body bias, and after a switch
* opens while the tank runs its nodes pump RETURN below 0 V.
XMi BIT_N BIT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bit inverter
XMin BIT_N BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as XMi
XMp RETURN BIT VOFF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives only resistor-fed nodes
XMpn RETURN BIT_N VOFF VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ long channel for its lower threshold; 0.6 V of overdrive at 1.08 V
XMn RETURN BIT VON VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as XMp
.ends band_return

.subckt band_bank TA TB B0 B1 B2 VOFF VON VDD VSS
* RETURN LEVELS
XR0 B0 RET0 VOFF VON VDD VSS band_return    $ one return driver per bit
XR1 B1 RET1 VOFF VON VDD VSS band_return
XR2 B2 RET2 VOFF VON VDD VSS band_return

* BIT 0
XU0 TA TB B0 RET0 VSS band_unit

* BIT 1
XU1A TA TB B1 RET1 VSS band_unit
XU1B TA TB B1 RET1 VSS band_unit

* BIT 2
XU2A TA TB B2 RET2 VSS band_unit
XU2B TA TB B2 RET2 VSS band_unit
XU2C TA TB B2 RET2 VSS band_unit
XU2D TA TB B2 RET2 VSS band_unit
.ends band_bank
