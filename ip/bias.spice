.subckt bias IBIAS TAILBIAS BUFBIAS VOFF VON EN_BIAS BIAS_FAST EN_CORE B0 B1 B2 CODE0 CODE1 CODE2 VDD VSS
* LOGIC INPUTS
* The pins come from the chip's logic supply, which may sit 0.24 V under VDD.
* Each enters through an inverter with a thick-oxide PMOS, which stays off
* there (2 nA at ff and 85 C, against 0.6 uA for a thin-oxide one), and a
* second inverter gives the VDD-level signal that the rest of the macro uses.
XMi1p EN_BIAS_N EN_BIAS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ thick oxide, off at VSG 0.24 V
XMi1n EN_BIAS_N EN_BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum size
XMi2p FAST_N BIAS_FAST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as XMi1p
XMi2n FAST_N BIAS_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3p B0_N B0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as XMi1p
XMi3n B0_N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi4p B1_N B1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi4n B1_N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi5p B2_N B2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi5n B2_N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi6p CORE_N EN_CORE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi6n CORE_N EN_CORE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDD-LEVEL COPIES
XMo1p EN_BIAS_V EN_BIAS_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the PMOS power-down switches
XMo1n EN_BIAS_V EN_BIAS_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo0p EN_OFF EN_BIAS_V VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.2p ad=1.52p ps=11.4u pd=7.52u    $ drives the two wide headers; from the weak input stage they took 60 to 90 ns to turn off and let 3 to 6 mA through at power-down, from this the supply is under 70 uA 5 ns after EN_BIAS falls
XMo0n EN_OFF EN_BIAS_V VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ turns the headers on at wake-up
XMo2p FAST_V FAST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge phase logic
XMo2n FAST_V FAST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3p CODE0 B0_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ the core's band switch gates and return drivers, 0.4 pF at bit 2
XMo3n CODE0 B0_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo4p CODE1 B1_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4n CODE1 B1_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo5p CODE2 B2_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo5n CODE2 B2_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE BRANCH
* The branch is opened at the top so that the reference source runs into
* its own supply and stops, instead of into a clamp.
XMsn IBIAS EN_BIAS_V BUFBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ transmission gate, small for leakage at fast_hot
XMsp IBIAS EN_OFF BUFBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as XMsn
XMd BUFBIAS BUFBIAS DSRC VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit of the buffer sinks, 50 uA
XMr DSRC EN_BIAS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u    $ in series with the diode as the buffer enable is with the sinks, and driven from the logic pin as that one is

* START-UP CURRENT FROM IBIAS
XMhn PH BUFBIAS DSRC VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 1.6 uA, a thirty-second of the diode
XMhp PH PH VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ diode for the pull-up below
XMho PH EN_BIAS_V VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds the pull-up off in power-down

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
XMpo PG EN_BIAS_V VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ turns every PTAT copy off in power-down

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
* The copies of the PTAT current into the reference grow with the band code
* (23 units at code 0, 30 at code 7), because the lower codes run at lower
* frequency, where the line's loss is higher. The reference unit is not a
* diode: the helper OTA drives its gate REFG from its drain REF, so that REF
* sits one OTA offset away from REFG, and the tail's buffer, an OTA of the same
* densities and levels, adds that offset back. Neither the offset nor its
* supply dependence reaches TAILBIAS.
XMt0 REF PG VDD VDD sg13_lv_pmos w=46u l=1u ng=23 as=10p ad=10p ps=60u pd=60u    $ 23 units, 46 uA at tt
XMs1 S1 B0_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ code switch
XMt1 REF PG S1 VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 1 unit for B0
XMs2 S2 B1_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ code switch
XMt2 REF PG S2 VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 units for B1
XMs3 S3 B2_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ code switch
XMt3 REF PG S3 VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ 4 units for B2
XMtu REF REFG TM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ upper unit of the self-cascode tail
XMtl TM REFG TR VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ lower unit
XMtr TR EN_BIAS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u    $ replica of one finger of the core enable switch, driven from the logic pin as EN_CORE is

* HELPER OTA
* While the PTAT loop starts, its copies drive REF to VDD before the helper
* has REFG up. The clamp holds REF within one VGS of REFG and takes 5 ns off
* the bias's start-up at slow_cold. In operation REF sits 22 to 35 mV above
* REFG at slow corners, under the clamp's threshold.
XMdc REF REF REFG VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=4.4p ad=3.04p ps=22.8u pd=15.04u    $ start-up clamp
XMhs HELPS BUFBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u    $ four units of the bias diode, 200 uA, so that REFG charges the filter in tens of ns
XMh1 HELPL REF HELPS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb1, for the same offset
XMh2 REFG REFG HELPS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb2
XMh3 HELPL HELPL HELPV VDD sg13_lv_pmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb3
XMh4 REFG HELPL HELPV VDD sg13_lv_pmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb4
XMhh HELPV EN_OFF VDD VDD sg13_hv_pmos w=400u l=0.45u ng=40 as=108p ad=108p ps=680u pd=680u    $ as XMbh

* TAIL FILTER
* The filter feeds cap_cmim and the buffer's input alone, whose gate leakage
* drops microvolts across the resistor. The tail's own gates leak 17 nA at ff
* and 85 C, 35 mV across this resistor, which would appear only after the
* filter is released. While BIAS_FAST is high FILT is precharged, from REFG
* before en_core and from REF after it, so the release leaves no DC across
* the resistor.
XRf REF FILT VSS rhigh w=0.5u l=735u    $ 2 MOhm, a corner near 16 kHz with XCf
XCf FILT VSS cap_cmim w=57.7u l=57.7u    $ 5 pF; the resistor's noise at 1 MHz falls as 1/(C sqrt(R))
XMfn REF FINE FILT VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.2p ad=1.52p ps=11.4u pd=7.52u    $ fine precharge; small, so that its release leaves under 0.1 mV on FILT
XMfp REF FINE_N FILT VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.2p ad=1.52p ps=11.4u pd=7.52u    $ as XMfn
XMcn REFG COARSE FILT VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ coarse precharge, 1 kOhm with XMcp at slow_cold
XMcp REFG COARSE_N FILT VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ as XMcn

* PRECHARGE PHASES
* FINE = BIAS_FAST and EN_CORE, COARSE = BIAS_FAST and not EN_CORE
XMg1 FINE_N FAST_V G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2 G1 CORE_V VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg3 FINE_N FAST_V VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4 FINE_N CORE_V VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg5 FINE FINE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg6 FINE FINE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg7 COARSE_N FAST_V G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg8 G2 CORE_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg9 COARSE_N FAST_V VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg10 COARSE_N CORE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg11 COARSE COARSE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg12 COARSE COARSE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg13 CORE_V CORE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg14 CORE_V CORE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL BUFFER
* A unity-gain OTA drives the tail's gates, supplies their leakage and takes
* the en_core dip back in a few ns. Its noise reaches TAILBIAS unfiltered, so
* its input pair runs near weak inversion at 100 uA a side.
XMbs BUFS BUFBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u    $ four units of the bias diode, 200 uA
XMb1 BUFL FILT BUFS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ W/L 320 for gm near I/(n VT); its gate leakage on FILT is tens of pA
XMb2 TAILBIAS TAILBIAS BUFS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb1, the feedback side
XMb3 BUFL BUFL BUFV VDD sg13_lv_pmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ wide, so that XMb1 keeps 0.1 V of drain room at slow_hot
XMb4 TAILBIAS BUFL BUFV VDD sg13_lv_pmos w=160u l=0.5u ng=32 as=40p ad=40p ps=200u pd=200u    $ as XMb3
XMbh BUFV EN_OFF VDD VDD sg13_hv_pmos w=400u l=0.45u ng=40 as=108p ad=108p ps=680u pd=680u    $ power-down header; the wide loads leak 0.9 uA each at ff and 85 C without it, a thick-oxide one nothing, and 17 mV at slow_hot keeps the loads' drain room
XCt TAILBIAS VSS cap_cmim w=36.5u l=36.5u    $ 2 pF, with the tail's gates the buffer's dominant pole and the store against the 2f ripple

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
XMct TAILBIAS EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, holds the node at 0 V with no current
XMcr REF EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size; FILT follows through the filter
XMcg REFG EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size
XMcb BUFBIAS EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, also stops the buffer sinks
XMcv VOFF EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size, discharges the string
XMcbv BUFV EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum size; behind its off header the buffer's supply node had no DC path, and ngspice's two solvers put it at 0.96 V and 0.3 mV
XMchv HELPV EN_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as XMcbv, for the helper

* WIRING
XPd BUFBIAS VSS cparasitic c=10f    $ wire estimate
XPt TAILBIAS VSS cparasitic c=10f    $ wire estimate
.ends bias
