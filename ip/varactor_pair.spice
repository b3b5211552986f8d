.subckt varactor_pair TA TB VTUNE VSS
* The gates sit on the tank side at a DC level of VSS, so the C-V curve
* follows Vtune against ground and never VDD.

* SIDE A
XCca TA GA cap_cmim w=45u l=45u    $ 3 pF, about four times the largest varactor value, so little swing is lost in series
XMva VTUNE GA VTUNE VTUNE sg13_lv_pmos w=160u l=0.4u ng=16 as=33.3p ad=30.4p ps=189u pd=166u    $ well over the 0.11 pF differential swing, for coverage at the slow and fast corners; L 0.4 um keeps the channel Q high
XRga GA VSS VSS rhigh w=0.5u l=17u    $ 50 kOhm, under 1 percent of the tank loss
XPga GA VSS cparasitic c=8f    $ bottom plate and gate wiring

* SIDE B
XCcb TB GB cap_cmim w=45u l=45u    $ as side A
XMvb VTUNE GB VTUNE VTUNE sg13_lv_pmos w=160u l=0.4u ng=16 as=33.3p ad=30.4p ps=189u pd=166u    $ as side A
XRgb GB VSS VSS rhigh w=0.5u l=17u    $ as side A
XPgb GB VSS cparasitic c=8f    $ as side A
.ends varactor_pair
