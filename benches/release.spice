release of the tail bias's fast precharge and its power-down, bias alone with the core and buffer off
.include ../ip/vco_core.spice
.include ../ip/varactor_pair.spice
.include ../ip/band_bank.spice
.include ../ip/buffer.spice
.include ../ip/bias.spice
.include reference.spice
.include supply_feed.spice

.param period=25n t_bias=20n
.param t_core={t_bias + 6 * period} t_release={t_core + 8 * period} t_off=80u bit2=1

* SUPPLIES
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference

* CONTROL PINS
* The sequencer's timing: en_bias and bias_fast together, en_core six cycles
* later, and bias_fast low eight cycles after en_core. The bias block sees
* en_core, so its filter takes the fine precharge, but the core and the buffer
* stay off: the tank is still, and the run can span the filter's own time
* constant at a coarse step. en_core and en_bias fall at the end, a cycle
* apart, as in the sequencer's power-down.
Ven enable 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd_logic} {t_off} {vdd_logic} {t_off+100p} 0)
Ren enable en_bias 1k
Vfast fast 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd_logic} {t_release} {vdd_logic} {t_release+100p} 0)
Rfast fast bias_fast 1k
Vcore core 0 pwl(0 0 {t_core} 0 {t_core+100p} {vdd_logic} {t_off-period} {vdd_logic} {t_off-period+100p} 0)
Rcore core en_core 1k
Roff 0 off 1k
Vb2 drive2 0 {bit2*vdd_logic}
Rb2 drive2 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k
Vtune tune 0 0.6
Rtune tune vtune 1k

* SOLVER
* KLU, as in the oscillator benches
.option klu

* BLOCKS
Xbias ibias tailbias bufbias voff von en_bias bias_fast en_core b0 b1 b2 code0 code1 code2 vdd 0 bias
Xcore ta tb vtune code0 code1 code2 voff von tailbias off vdd 0 vco_core
Xbuf ta tb outp outn bufbias off vdd 0 buffer
Rta vdd ta 1k
Rtb vdd tb 1k

.nodeset v(xbias.n1)=0.6 v(xbias.n2)=0.6 v(xbias.pg)={vdd-0.55}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tailbias) v(en_bias) v(bias_fast) v(en_core) v(vdd) i(vsupply)
* The filter's time constant is 10 to 20 us over the corners, so the run spans
* four or more of them, at a coarse step once the precharge is over.
tran 0.1n 80.3u 0 20n
let tailbias = v(tailbias)
let en_bias = v(en_bias)
let bias_fast = v(bias_fast)
let en_core = v(en_core)
let vdd = v(vdd)
let idd = -i(vsupply)
wrdata release.txt tailbias en_bias bias_fast en_core vdd idd
.endc
