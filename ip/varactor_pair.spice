.subckt varactor_pair TA TB VTUNE VSS
* The gates sit on the tank side at a DC level of VSS, so the C-V curve
* follows Vtune against ground and never VDD.

* SIDE A
XCca TA GA cap_cmim w=30u l=30u    $ 1.35 pF, 1.6 times the inverted varactor: less gate swing and gate-to-well stress; 340 to 380 MHz per code at tt on the extracted core
XMva VTUNE GA VTUNE VTUNE sg13_lv_pmos w=160u l=0.4u ng=16 as=33.3p ad=30.4p ps=189u pd=166u    $ over the 0.11 pF differential swing; L 0.4 um keeps the channel Q high
XRga GA VSS VSS rppd w=1u l=27u    $ 7 kOhm, 13 ns with the gate node, so the gate DC settles within the wake-up; rppd for low noise

* SIDE B
XCcb TB GB cap_cmim w=30u l=30u    $ as side A
XMvb VTUNE GB VTUNE VTUNE sg13_lv_pmos w=160u l=0.4u ng=16 as=33.3p ad=30.4p ps=189u pd=166u    $ as side A
XRgb GB VSS VSS rppd w=1u l=27u    $ as side A
.ends varactor_pair
