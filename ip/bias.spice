.subckt bias IBIAS TAILBIAS BUFBIAS VOFF EN_BIAS BIAS_FAST VDD VSS
* ENABLE INVERTERS
XMi1p EN_BIAS_N EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives switch gates only
XMi1n EN_BIAS_N EN_BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum size
XMi2p FAST_N BIAS_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the bypass PMOS gate only
XMi2n FAST_N BIAS_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum size

* REFERENCE BRANCH
* The branch is opened at the top so that the reference source runs into
* its own supply and stops, instead of into a clamp.
XMsn IBIAS EN_BIAS BUFBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ transmission gate, small for leakage at fast_hot
XMsp IBIAS EN_BIAS_N BUFBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as XMsn
XMd BUFBIAS BUFBIAS DSRC VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit of the tail and sink mirrors, 50 uA
XMr DSRC EN_BIAS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u    $ replica of one finger of the core enable switch

* TAIL FILTER
* The buffer sinks take the unfiltered diode voltage, since their noise
* does not reach the tank.
XRf BUFBIAS TAILBIAS VSS rhigh w=0.5u l=170u    $ 500 kOhm with 2 pF, 1 us, well below the 1 MHz offset
XCf TAILBIAS VSS cap_cmim w=36.5u l=36.5u    $ 2 pF, small enough to charge through the bypass in 50 ns
XMfn BUFBIAS BIAS_FAST TAILBIAS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ bypass, a transmission gate because the node sits near 0.5 V
XMfp BUFBIAS FAST_N TAILBIAS VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ as XMfn, conducts where the NMOS runs out of overdrive at 1.08 V

* OFF LEVEL FOR THE BAND SWITCHES
XMvs VTOP EN_BIAS_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ opens the divider in power-down
XRvt VTOP VOFF VSS rhigh w=0.5u l=76.5u    $ 225 kOhm over 375 kOhm, 0.75 V at 1.2 V and 2 uA
XRvb VOFF VSS VSS rhigh w=0.5u l=127.5u    $ 375 kOhm
XCv VOFF VSS cap_cmim w=14u l=14u    $ 0.3 pF, 42 ns with the divider

* POWER-DOWN CLAMPS
XMct TAILBIAS EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, holds the node at 0 V with no current
XMcb BUFBIAS EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, also stops the buffer sinks
XMcv VOFF EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, discharges the VOFF decoupling

* WIRING
XPd BUFBIAS VSS cparasitic c=10f    $ wire estimate
XPt TAILBIAS VSS cparasitic c=10f    $ wire estimate
.ends bias
