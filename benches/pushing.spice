supply pushing at codes 0, 4 and 7 and three Vtune points
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice

.param bit0=0 bit1=0 bit2=0 vtune_mv=200 supply_mv=1140
.param vsup={supply_mv/1000}
.param vtune={vtune_mv/1000}

* SUPPLIES
* The supply is stepped here at the corner's process and temperature.
Vdd vdd 0 {vsup}
Vref vref 0 {vsup}
Xref ibias vdd vref reference

* CONTROL PINS
Ven enable 0 {vsup}
Ren1 enable en_bias 1k
Ren2 enable en_core 1k
Ren3 enable en_buf 1k
Vfast fast 0 0
Rfast fast bias_fast 1k
Vb0 code0 0 {bit0*vsup}
Vb1 code1 0 {bit1*vsup}
Vb2 code2 0 {bit2*vsup}
Rb0 code0 b0 1k
Rb1 code1 b1 1k
Rb2 code2 b2 1k
Vtune tune 0 {vtune}
Rtune tune vtune 1k

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

* START
* A short charge into one output reaches the tank through the follower and
* starts it. The slow nodes (varactor gates, band returns) are left at their
* operating point, since an initial condition there shifts the frequency for
* over 100 ns.
Ikick 0 outp pwl(0 0 20p 2m 120p 2m 140p 0)

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach code 0 4 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  foreach mv 200 600 1000
    alterparam vtune_mv = $mv
    foreach supply 1140 1260
      alterparam supply_mv = $supply
      reset
      tran 2p 10n 0 2p
      let outd = v(outp) - v(outn)
      set name = pushing_c{$code}_v{$mv}_s{$supply}.txt
      wrdata $name outd
    end
  end
end
.endc
