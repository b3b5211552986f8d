.subckt vco_core TA TB VTUNE B0 B1 B2 VOFF TAILBIAS EN_CORE VDD VSS
* CROSS PAIR
XM1 TA TB TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u    $ 22 mS at 1.8 mA, for a start-up margin above 2 at the lowest code, slow_hot
XM2 TB TA TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u    $ as XM1

* TAIL AND ENABLE
XMt TAIL TAILBIAS TSRC VSS sg13_lv_nmos w=280u l=0.5u ng=70 as=54.4p ad=53.2p ps=315u pd=307u    $ 70 units of the 4 um bias diode, 3.5 mA
XMen TSRC EN_CORE VSS VSS sg13_lv_nmos w=196u l=0.13u ng=70 as=38.1p ad=37.2p ps=229u pd=223u    $ 3.4 Ohm, 12 mV drop matched by the replica switch in the bias diode

* TUNING
Xvar TA TB VTUNE VSS varactor_pair
Xbank TA TB B0 B1 B2 VOFF VDD VSS band_bank
XCfix TA TB cap_cmim w=5u l=5u    $ fixed part of the tank budget, sets the centre code
XCvt VTUNE VSS cap_cmim w=25u l=25u    $ 0.9 pF, holds the varactor's 2f current off the tuning line

* WIRING
XPa TA VSS cparasitic c=15f    $ tank wiring across the core
XPb TB VSS cparasitic c=15f    $ tank wiring across the core
XPt TAIL VSS cparasitic c=10f    $ tail wiring
.ends vco_core
