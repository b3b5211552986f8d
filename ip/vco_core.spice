.subckt vco_core TA TB VTUNE B0 B1 B2 VOFF VON TAILBIAS EN_CORE VDD VSS
* CROSS PAIR
XM1 TA TB TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u    $ 22 mS at 1.8 mA; start-up margin 3.04 at slow_hot on the extracted core
XM2 TB TA TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u    $ as XM1

* TAIL AND ENABLE
* The tail is a self-cascode: the long lower half takes the VDS change of the tail node, so the
* current moves 11 %/V with VDD instead of 34 %/V, with no cascode bias line.
XMt TAIL TAILBIAS TM VSS sg13_lv_nmos w=280u l=0.5u ng=70 as=54.4p ad=53.2p ps=315u pd=307u    $ 70 upper units of the reference unit in bias
XMtl TM TAILBIAS TSRC VSS sg13_lv_nmos w=140u l=1u ng=70 as=27.4p ad=26.6p ps=171u pd=167u    $ 70 lower units; quarter the upper W/L for 0.35 V of compliance
XMen TSRC EN_CORE VSS VSS sg13_lv_nmos w=196u l=0.13u ng=70 as=38.1p ad=37.2p ps=229u pd=223u    $ 3.4 Ohm, drop matched by the replica switch in the bias unit

* TUNING
Xvar TA TB VTUNE VSS varactor_pair
Xbank TA TB B0 B1 B2 VOFF VON VDD VSS band_bank
XCvt VTUNE VSS cap_cmim w=50u l=50u    $ 3.75 pF; grounds the wells, so the varactors add common-mode capacitance at 2f
.ends vco_core
