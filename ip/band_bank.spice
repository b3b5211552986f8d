.subckt band_unit TA TB BIT RETURN VSS
* The switch floats between two MIM caps with VDS near zero, so it leaks
* almost nothing when off and can use the shortest channel for low Ron.
XCa TA A cap_cmim w=6.3u l=6.3u    $ 60 fF, 0.02 pF effective differential step after the off-state capacitance
XCb B TB cap_cmim w=6.3u l=6.3u    $ as XCa
XMs A BIT B VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ 31 Ohm on, switched-cap Q near 30
XRa A RETURN VSS rhigh w=0.5u l=34u    $ 100 kOhm, loads the tank by under 1 percent
XRb B RETURN VSS rhigh w=0.5u l=34u    $ as XRa
XPa A VSS cparasitic c=3f    $ switch and plate wiring
XPb B VSS cparasitic c=3f    $ switch and plate wiring
.ends band_unit

.subckt band_return BIT RETURN VOFF VDD VSS
* Off units return to VOFF (0.62 VDD), which keeps the peak VGD of the off
* switch under 1.5 V with its channel still off at the low end of the swing.
* On units return to 0 V.
XMp RETURN BIT VOFF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives only resistor-fed nodes
XMn RETURN BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ pulls the return to 0 V through 100 kOhm only
.ends band_return

.subckt band_bank TA TB B0 B1 B2 VOFF VDD VSS
* RETURN LEVELS
XR0 B0 RET0 VOFF VDD VSS band_return    $ one return driver per bit
XR1 B1 RET1 VOFF VDD VSS band_return
XR2 B2 RET2 VOFF VDD VSS band_return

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
