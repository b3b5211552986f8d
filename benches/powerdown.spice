powered-down supply current at codes 0 and 7, Vtune 1.0 V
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
Vdis disable 0 0
Ren1 disable en_bias 1k
Ren2 disable en_core 1k
Ren3 disable en_buf 1k
Rfast disable bias_fast 1k
Vb0 drive0 0 {bit0*vdd_logic}
Vb1 drive1 0 {bit1*vdd_logic}
Vb2 drive2 0 {bit2*vdd_logic}
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 1.0
Rtune tune vtune 1k

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
save i(vsupply)
foreach code 0 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  tran 100p 200n 0 1n
  let idd = -i(vsupply)
  set name = powerdown_c{$code}.txt
  wrdata $name idd
end
.endc
