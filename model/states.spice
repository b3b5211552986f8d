* The macro stepped through its quiet states for the model's currents and
* bias time constant: powered down, bias with bias_fast, bias released, and
* buffer on. The core stays off, so the tank is still and the step is long.
* A last 10 mV step of Vtune kicks the varactor gates, whose recovery gives
* the gate return's time constant.
.include ../ip/vco.spice
.include ../benches/mixer_load.spice
.include ../benches/reference.spice
.include ../benches/supply_feed.spice

.param t_bias=150n t_filter=350n t_buffer=500n t_tune=650n

* SUPPLIES
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference

* ENABLES
Vbias bias_pin 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd_logic})
Rbias bias_pin en_bias 1k
Vfast fast_pin 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd_logic} {t_filter} {vdd_logic} {t_filter+100p} 0)
Rfast fast_pin bias_fast 1k
Vbuf buf_pin 0 pwl(0 0 {t_buffer} 0 {t_buffer+100p} {vdd_logic})
Rbuf buf_pin en_buf 1k
Rcore 0 en_core 1k
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Vtune tune 0 pwl(0 0.6 {t_tune} 0.6 {t_tune+100p} 0.61)
Rtune tune vtune 1k

* SOLVER
* KLU, as in the oscillator benches, and Gear's rule, since the core is off
* and nothing here oscillates. The trapezoidal rule leaves the varactor gates
* ringing by about 40 uV from step to step at slow_cold, on the 2 mV decay whose
* time constant is read, and the fit's residual sat at 0.086 against its bound
* of 0.1; under Gear's rule it is 0.002.
.option klu
.option method=gear

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

.nodeset v(xdut.xbias.n1)=0.6 v(xdut.xbias.n2)=0.6 v(xdut.xbias.pg)={vdd-0.55}

Bidd idd 0 v=-i(vsupply)
Btailbias tailbias 0 v=v(xdut.tailbias)
* vco_core is simulated as extracted, whose inner nets are flat
Bgate gate 0 v=v(xdut.xcore.xvar_ga)
