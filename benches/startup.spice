start-up margin at the tank's resonance, every band code at four Vtune points
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice

.param bit0=0 bit1=0 bit2=0 vtune_mv=200
.param vtune={vtune_mv/1000}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xref ibias vdd vref reference
Ven enable 0 {vdd_logic}
Rbias enable en_bias 1k
Ron enable en_on 1k
Rbuf enable en_buf 1k
Voff disable 0 0
Roff disable en_off 1k
Rfast disable bias_fast 1k
Xbias ibias tailbias bufbias voff von en_bias bias_fast en_on b0 b1 b2 code0 code1 code2 vdd 0 bias
Vb0 drive0 0 {bit0*vdd_logic}
Vb1 drive1 0 {bit1*vdd_logic}
Vb2 drive2 0 {bit2*vdd_logic}
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 {vtune}
Rtune tune vtune 1k

* OPERATING POINT
* The PTAT loop's nodes start near their own values, as in the oscillator benches.
.nodeset v(xbias.n1)=0.6 v(xbias.n2)=0.6 v(xbias.pg)={vdd-0.55}

* DIFFERENTIAL DRIVE
* Each block sits at the tank's common mode (VDD) with half a volt of AC
* on each pin in opposite phase, so its differential admittance is the
* current into its A pin.
Vlinea vdd la dc 0 ac 0.5 180
Vlineb vdd lb dc 0 ac 0.5
Vbufa vdd ba dc 0 ac 0.5 180
Vbufb vdd bb dc 0 ac 0.5
Vona vdd ona dc 0 ac 0.5 180
Vonb vdd onb dc 0 ac 0.5
Voffa vdd offa dc 0 ac 0.5 180
Voffb vdd offb dc 0 ac 0.5

* BLOCKS
Xline la lb vdd 0 tank_line
Xbuf ba bb outp outn bufbias en_buf vdd 0 buffer
Xload outp outn 0 mixer_load
* Each core sits behind the wiring estimate that the layout script writes,
* so its series resistance counts against the margin.
Xwireon ona onb onta ontb core_wiring
Xcoreon onta ontb vtune code0 code1 code2 voff von tailbias en_on vdd 0 vco_core
Xwireoff offa offb offta offtb core_wiring
Xcoreoff offta offtb vtune code0 code1 code2 voff von tailbias en_off vdd 0 vco_core

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset

  * An inversion-mode varactor's loss peaks near its threshold, so Vtune 0.4
  * and 0.6 V are read beside the ends. Vtune moves by alter, which needs no
  * reset, because the operating point's gmin stepping takes most of a sweep's
  * time. 101 points read each resonance within 0.04 MHz of 401.
  foreach mv 200 400 600 1000
    let volts = $mv / 1000
    alter vtune dc = $&volts
    ac lin 101 4g 8g
    let yline_re = real(i(vlinea))
    let yline_im = imag(i(vlinea))
    let ybuf_re = real(i(vbufa))
    let ybuf_im = imag(i(vbufa))
    let yon_re = real(i(vona))
    let yon_im = imag(i(vona))
    let yoff_re = real(i(voffa))
    let yoff_im = imag(i(voffa))
    set name = startup_c{$&code}_v{$mv}.txt
    wrdata $name yline_re yline_im ybuf_re ybuf_im yon_re yon_im yoff_re yoff_im
  end
  let code = code + 1
end
.endc
