bias loop start-up from power-down and its step response, core and buffer off
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice
.include supply_feed.spice

.param bit0=0 bit1=0 bit2=0

* SUPPLIES
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference

* CONTROL PINS
* The sequencer raises en_bias and bias_fast together.
Ven enable 0 pwl(0 0 20n 0 20.1n {vdd_logic})
Ren1 enable en_bias 1k
Rfast enable bias_fast 1k
Voff disable 0 0
Ren2 disable en_core 1k
Ren3 disable en_buf 1k
Vb0 drive0 0 {bit0*vdd_logic}
Vb1 drive1 0 {bit1*vdd_logic}
Vb2 drive2 0 {bit2*vdd_logic}
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 0.6
Rtune tune vtune 1k

* SOLVER
* KLU, as in the oscillator benches
.option klu

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

* LOOP STEP
* A 0.5 uA step into the resistor branch at 300 ns shows the loop's damping.
Istep 0 xdut.xbias.n2 pwl(0 0 300n 0 300.2n 0.5u)

.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  tran 20p 500n 0 20p
  let tailbias = v(xdut.tailbias)
  let voff = v(xdut.voff)
  let pg = v(xdut.xbias.pg)
  let en_bias = v(en_bias)
  let vdd = v(vdd)
  linearize tailbias voff pg en_bias vdd
  set name = biasstart_c{$code}.txt
  wrdata $name tailbias voff pg en_bias vdd
end
.endc
