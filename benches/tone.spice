dynamic conversion of TAILBIAS to frequency, a 1 mV tone at 10 MHz in series with the tail's gates
.include ../ip/tank_line.spice
.include ../ip/feed_decap.spice
.include ../ip/vco_core_wiring.spice
.include ../ip/vco_core.spice
.include ../ip/varactor_pair.spice
.include ../ip/band_bank.spice
.include ../ip/buffer.spice
.include ../ip/bias.spice
.include mixer_load.spice
.include reference.spice
.include supply_feed.spice

.param bit0=0 bit1=0 bit2=1 vtune_mv=200 tone_mv=1 tone_hz=10meg

* MACRO WITH THE TONE
* The macro's own netlist with a source between the bias block's TAILBIAS
* and the core's, which only this check has.
.subckt vco_tone VDD VSS VTUNE B0 B1 B2 IBIAS EN_BIAS BIAS_FAST EN_CORE EN_BUF OUTP OUTN
Xline LA LB VDD VSS tank_line
Xwiring LA LB TA TB core_wiring
Xdecap VDD VSS feed_decap
Xcore TA TB VTUNE CODE0 CODE1 CODE2 VOFF VON TAILCORE EN_CORE VDD VSS vco_core
Xbuf TA TB OUTP OUTN BUFBIAS EN_BUF VDD VSS buffer
Xbias IBIAS TAILBIAS BUFBIAS VOFF VON EN_BIAS BIAS_FAST EN_CORE B0 B1 B2 CODE0 CODE1 CODE2 VDD VSS bias
Vtone TAILCORE TAILBIAS sin(0 {tone_mv*1m} {tone_hz})
.ends vco_tone

* SUPPLIES AND PINS
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference
Ven enable 0 {vdd_logic}
Ren1 enable en_bias 1k
Ren2 enable en_core 1k
Ren3 enable en_buf 1k
Rfast 0 bias_fast 1k
Vb0 drive0 0 {bit0*vdd_logic}
Vb1 drive1 0 {bit1*vdd_logic}
Vb2 drive2 0 {bit2*vdd_logic}
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 {vtune_mv/1000}
Rtune tune vtune 1k

Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco_tone
Xload outp outn 0 mixer_load
.nodeset v(xdut.xbias.n1)=0.6 v(xdut.xbias.n2)=0.6 v(xdut.xbias.pg)={vdd-0.55}

* START
Ikick 0 outp pwl(0 0 20p 2m 120p 2m 140p 0)
Boutd outd 0 v=v(outp)-v(outn)
.save outd

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 4 ps step reads every frequency about 10 MHz low, which is common to the
* whole run, so the tone's deviation is unaffected. One Vtune a run, so that the
* points run side by side.
tran 4p 360n 60n 4p
wrdata tone.txt outd
.endc
