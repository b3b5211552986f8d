.subckt bias IBIAS TAILBIAS BUFBIAS VOFF VON EN_BIAS BIAS_FAST B0 B1 B2 VDD VSS
* ENABLE AND CODE INVERTERS
XMi1p EN_BIAS_N EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives switch gates only
XMi1n EN_BIAS_N EN_BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum size
XMi2p FAST_N BIAS_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the bypass PMOS gate only
XMi2n FAST_N BIAS_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum size
XMi3p B0_N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ code bit to the tail weighting
XMi3n B0_N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi4p B1_N B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi4n B1_N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi5p B2_N B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi5n B2_N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* REFERENCE BRANCH
* The branch is opened at the top so that the reference source runs into
* its own supply and stops, instead of into a clamp.
XMsn IBIAS EN_BIAS BUFBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ transmission gate, small for leakage at fast_hot
XMsp IBIAS EN_BIAS_N BUFBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as XMsn
XMd BUFBIAS BUFBIAS DSRC VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit of the buffer sinks, 50 uA
XMr DSRC EN_BIAS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u    $ in series with the diode as the buffer enable is with the sinks

* START-UP CURRENT FROM IBIAS
XMhn PH BUFBIAS DSRC VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 1.6 uA, a thirty-second of the diode
XMhp PH PH VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ diode for the pull-up below
XMho PH EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds the pull-up off in power-down

* PTAT CORE
* Two branches of equal current meet the amplifier at N1 and N2, which holds
* VGS(Mq1) = VGS(Mq2) + I Rp. Mq2 is eight times wider, so I = n VT ln(8) / Rp,
* 1.47 times larger at 85 C than at -40 C: the strips' loss rises 1.64 times.
* Rc lifts both diodes by about 0.3 V for the amplifier's NMOS inputs.
XMp1 N1 PG VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=3p ad=3p ps=15u pd=15u    $ 5 units, 10 uA at tt
XMp2 N2 PG VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=3p ad=3p ps=15u pd=15u    $ as XMp1
XMq1 N1 N1 NC VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=3p ad=3p ps=15u pd=15u    $ near weak inversion at 10 uA
XRp N2 N3 VSS rppd w=1u l=27u    $ 7 kOhm, sets the current; rppd for its flat temperature coefficient
XMq2 N3 N3 NC VSS sg13_lv_nmos w=160u l=0.5u ng=16 as=20p ad=20p ps=100u pd=100u    $ 8 units of XMq1
XRc NC VSS VSS rppd w=1u l=60u    $ 15.5 kOhm, common to both branches
XMpo PG EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ turns every PTAT copy off in power-down

* LOOP AMPLIFIER
XMa1 OTAL N2 OTAS VSS sg13_lv_nmos w=16u l=2u ng=2 as=2p ad=2p ps=10u pd=10u    $ N2 drives the mirror side, so the loop through Rp is the negative one
XMa2 PG N1 OTAS VSS sg13_lv_nmos w=16u l=2u ng=2 as=2p ad=2p ps=10u pd=10u    $ as XMa1
XMa3 OTAL OTAL VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ L 2 um for gain
XMa4 PG OTAL VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ as XMa3
XMat OTAS BUFBIAS DSRC VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 12.5 uA from IBIAS
XCpg PG VDD cap_cmim w=10u l=10u    $ 150 fF, dominant pole of the loop

* START-UP
* With no current both diodes are off and the loop can rest there. The
* pull-up turns Msu1 on, which pulls PG down until N1 rises and Msu3 turns it off.
XMsu1 PG SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsu2 SU PH VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 0.8 uA pull-up
XMsu3 SU N1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ outruns the pull-up once N1 is near its final 0.6 V

* TAIL REFERENCE
* The copies of the PTAT current into the tail unit grow with the band code
* (23 units at code 0, 30 at code 7), because the lower codes run at lower
* frequency, where the line's loss is higher.
XMt0 TAILREF PG VDD VDD sg13_lv_pmos w=46u l=1u ng=23 as=10p ad=10p ps=60u pd=60u    $ 23 units, 46 uA at tt
XMs1 S1 B0_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ code switch
XMt1 TAILREF PG S1 VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 1 unit for B0
XMs2 S2 B1_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ code switch
XMt2 TAILREF PG S2 VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 units for B1
XMs3 S3 B2_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ code switch
XMt3 TAILREF PG S3 VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ 4 units for B2
XMtu TAILREF TAILREF TM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ upper unit of the self-cascode tail
XMtl TM TAILREF TR VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ lower unit
XMtr TR EN_BIAS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u    $ replica of one finger of the core enable switch

* TAIL FILTER
* The filter is short on purpose. A microsecond filter freezes the few mV
* that the en_core dip and the bypass release leave on TAILBIAS, and each mV
* moves the frequency by 1 to 4 MHz through the varactor's conversion gain,
* long after ready. So the reference's noise is filtered only above 4 MHz.
XRf TAILREF TAILBIAS VSS rppd w=1u l=25u    $ 6.5 kOhm; 40 ns with the cap and the tail's gates
XCf TAILBIAS VSS cap_cmim w=36.5u l=36.5u    $ 2 pF, holds the en_core dip near 0.1 V at tt
XMfn TAILREF BIAS_FAST TAILBIAS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ bypass, a transmission gate because the node sits near 0.7 V
XMfp TAILREF FAST_N TAILBIAS VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ as XMfn, conducts where the NMOS runs out of overdrive at 1.08 V

* BAND SWITCH LEVELS
* A PTAT copy into rppd gives VOFF = 0.57 V and VON = 0.14 V at tt, with no
* VDD in them, so the off nodes do not move the tank with the supply. The
* string is stiff because VOFF also charges the fourteen off nodes of the bank
* (1.1 pF behind 100 kOhm each), and a slow VOFF drags the frequency after
* wake-up at about 0.2 MHz per mV.
XMv VOFF PG VDD VDD sg13_lv_pmos w=40u l=1u ng=20 as=12p ad=12p ps=60u pd=60u    $ 20 units, 40 uA at tt
XRv1 VOFF VON VSS rppd w=1u l=40.5u    $ 10.5 kOhm
XRv2 VON VSS VSS rppd w=1u l=13.5u    $ 3.5 kOhm; 20 ns with the bank
XCv VOFF VSS cap_cmim w=14u l=14u    $ 0.3 pF against the 2f ripple through the returns
XCon VON VSS cap_cmim w=14u l=14u    $ 0.3 pF

* POWER-DOWN CLAMPS
XMct TAILBIAS EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, holds the node at 0 V with no current
XMcr TAILREF EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size
XMcb BUFBIAS EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, also stops the buffer sinks
XMcv VOFF EN_BIAS_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, discharges the string

* WIRING
XPd BUFBIAS VSS cparasitic c=10f    $ wire estimate
XPt TAILBIAS VSS cparasitic c=10f    $ wire estimate
.ends bias
