negative differential conductance of vco_core alone at 5.3 GHz, code 7, Vtune 1.0 V
.include ../ip/vco_core.spice
.include ../ip/varactor_pair.spice
.include ../ip/band_bank.spice

* SUPPLY
Vdd vdd 0 {vdd}

* TAIL BIAS
* The bias block's unit (self-cascode with its enable replica) at a fixed
* 50 uA, so the tail carries 3.5 mA at every corner and the figure is the
* core's own, not the PTAT reference's.
Ibias vdd tailbias 50u
XMtu tr tailbias tm 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtl tm tailbias dsrc 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtr dsrc vdd 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
Vshort tailbias tr 0

* SWITCH LEVELS
* VOFF 0.57 V and VON 0.14 V from a string on VDD, as the bias block sets them at tt.
XRv0 vdd voff 0 rppd w=1u l=57u
XRv1 voff von 0 rppd w=1u l=40.5u
XRv2 von 0 0 rppd w=1u l=13.5u

* CONTROLS THROUGH 1 KOHM OF RPPD
* The band pins take the bias block's code at VDD, and the enable comes
* straight from the chip's logic supply, as in the macro.
Vhigh high 0 {vdd}
Vlogic logic 0 {vdd_logic}
Vtune tune 0 1.0
XRb0 high b0 0 rppd w=0.5u l=1.7u
XRb1 high b1 0 rppd w=0.5u l=1.7u
XRb2 high b2 0 rppd w=0.5u l=1.7u
XRen logic en_core 0 rppd w=0.5u l=1.7u
XRtune tune vtune 0 rppd w=0.5u l=1.7u

* DIFFERENTIAL DRIVE
* Both pins sit at VDD, the tank's common mode, with half a volt of AC each in
* opposite phase, so the differential admittance is the current into TA.
Vta vdd ta dc 0 ac 0.5 180
Vtb vdd tb dc 0 ac 0.5

Xcore ta tb vtune b0 b1 b2 voff von tailbias en_core vdd 0 vco_core

.control
ac lin 1 5.3g 5.3g
let core_gm_ms = -1000 * real(i(vta))
print core_gm_ms
.endc
