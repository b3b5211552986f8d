wake-up from power-down at one band code and Vtune, with the sequencer's edges
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice
.include supply_feed.spice

.param vdd_logic=1.2 kick_charge=16f vtune_ohm=4k
* Code 0 at Vtune 0.3 V settles slowest in a sweep over code and Vtune at the
* slow corners (note "Wake-up points"); the band's bottom runs by parameter.
.param code=0 vtune_mv=300
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SEQUENCER TIMING
* The sequencer's edges on its 40 MHz reference from en_bias, with the counts
* of rtl/vco_sequencer.sv (a test holds the two equal). With fixed edges the
* run takes two thirds of the CPU time of one with the sequencer in Icarus
* through d_cosim, and at slow_cold, code 0, Vtune 0.2 V it settled 1.2 ns
* later (124.6 against 123.4 ns). The run ends 300 ns after en_core.
.param core_cycles=6 buffer_cycles=2 fast_hold_cycles=6 ready_cycles=8
.param t_bias=20n period=25n edge=50p
* signoff sees only the first word after '=' when it checks that a swept
* parameter reaches the circuit, so these expressions have no spaces.
.param t_core={t_bias+core_cycles*period} t_buf={t_core+buffer_cycles*period}
.param t_fast={t_buf+fast_hold_cycles*period} t_ready={t_buf+ready_cycles*period}
.csparam t_stop={t_core+300n}

* SUPPLIES
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference
Vlogic vdd_logic 0 {vdd_logic}

* ENABLES
* The kit's buffers, extracted from its layout, give the enables their real
* edges, so en_core's edge puts its charge into the tank as on the chip.
Ven_bias en_bias_l 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd_logic})
Vbias_fast bias_fast_l 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd_logic} {t_fast} {vdd_logic} {t_fast+edge} 0)
Ven_core en_core_l 0 pwl(0 0 {t_core} 0 {t_core+edge} {vdd_logic})
Ven_buf en_buf_l 0 pwl(0 0 {t_buf} 0 {t_buf+edge} {vdd_logic})
Xdrive_en_bias en_bias en_bias_l vdd_logic 0 sg13g2_buf_2
Xdrive_bias_fast bias_fast bias_fast_l vdd_logic 0 sg13g2_buf_2
Xdrive_en_core en_core en_core_l vdd_logic 0 sg13g2_buf_2
Xdrive_en_buf en_buf en_buf_l vdd_logic 0 sg13g2_buf_2
Vready ready 0 pwl(0 0 {t_ready} 0 {t_ready+edge} {vdd_logic})

* STATIC PINS
Vb0 drive0 0 {bit0*vdd_logic}
Vb1 drive1 0 {bit1*vdd_logic}
Vb2 drive2 0 {bit2*vdd_logic}
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 {vtune_mv/1000}
* The varactors' mean charge moves as the tank rings up and pulls VTUNE
* through its source, so VTUNE is driven through the largest source resistance
* that the datasheet allows. At slow_cold, code 0 at 0.6 V settled in 98 ns
* behind 1 kOhm, 109 ns behind 4 kOhm and 127 ns behind 6 kOhm.
Rtune tune vtune {vtune_ohm}

* SOLVER
* KLU, as in the oscillator benches
.option klu

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

* KICK
* The core enable's rising edge puts a fixed charge into one output, so the
* kick lands on that edge at every corner, and the follower's gate
* capacitance passes a part of it to the tank. The charge follows a steep
* tanh of en_core rather than en_core itself, so the ripple that the
* running core leaves on the enable line injects nothing.
Bkick 0 kick i={kick_charge / 2} * ddt(tanh((v(en_core) - {vdd_logic / 2}) / 0.05))
Vkick kick outp 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.tailbias) v(en_core) v(en_buf) v(ready) i(vkick) v(vdd)
* A 4 ps step reads every frequency about 10 MHz low (four times the 2.6 MHz
* of a 2 ps step), alike at the end and during settling, so the offset cancels
* in the settling figures.
tran 2p $&t_stop 0 4p
let outd = v(outp) - v(outn)
let tankd = v(xdut.ta) - v(xdut.tb)
let tailbias = v(xdut.tailbias)
let en_core = v(en_core)
let en_buf = v(en_buf)
let ready = v(ready)
let ikick = i(vkick)
let vdd = v(vdd)
* The edges make the simulator take steps far below the printed precision,
* so the record is put on the 2 ps grid first.
linearize outd tankd tailbias en_core en_buf ready ikick vdd
wrdata wakeup.txt outd tankd tailbias en_core en_buf ready ikick vdd
.endc
