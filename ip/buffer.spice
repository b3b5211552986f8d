.subckt buffer TA TB OUTP OUTN BUFBIAS EN_BUF VDD VSS
* FOLLOWERS
XMfp VDD TA OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u    $ gm 12 mS drives the mixer gates past 20 GHz, 25 fF on the tank
XMfn VDD TB OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u    $ as XMfp

* SINKS
XMsp OUTP BUFBIAS SP VSS sg13_lv_nmos w=120u l=0.5u ng=30 as=24p ad=22.8p ps=140u pd=131u    $ 30 units of the bias diode, 1.5 mA
XMsn OUTN BUFBIAS SN VSS sg13_lv_nmos w=120u l=0.5u ng=30 as=24p ad=22.8p ps=140u pd=131u    $ as XMsp
XMep SP EN_BUF VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u    $ 6 Ohm, keeps the sink in saturation at the lowest swing
XMen SN EN_BUF VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u    $ as XMep

* WIRING
XPp OUTP VSS cparasitic c=10f    $ wire estimate to the mixer
XPn OUTN VSS cparasitic c=10f    $ wire estimate to the mixer
.ends buffer
