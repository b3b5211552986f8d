supply pushing at codes 0, 4 and 7 and three Vtune points
.include oscillator.spice

.param tail_ua=0

* TAIL STEP
* For the split only: 2 uA more into the tail reference, about 4 % of its
* current, moves the amplitude at a fixed supply and gives the conversion gain.
Itail 0 xdut.xbias.ref {tail_ua*1u}

.control
set wr_singlescale
set wr_vecnames
* The source behind the package is stepped at the corner's process and
* temperature; the figure takes the step that reaches the pin.
compose supplies values 1.14 1.26 1.14 1.14
compose scales values 1 1 1.05 1
compose steps values 0 0 0 2
foreach code 0 4 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  foreach mv 200 600 1000
    alterparam vtune_mv = $mv
    let run = 0
    foreach name s1140 s1260 s1140_ibias105 s1140_tailup
      let supply = supplies[run]
      let scale = scales[run]
      let step = steps[run]
      alterparam vsup = $&supply
      alterparam ibias_scale = $&scale
      alterparam tail_ua = $&step
      reset
      * Pushing and its split are differences between runs a few MHz apart, so
      * the 4 ps step's frequency error, common to both, cancels.
      tran 4p 8n 2.8n 4p
      let ibias = ibias_pin
      set file = pushing_c{$code}_v{$mv}_{$name}.txt
      wrdata $file outd tankd vdd ibias
      let run = run + 1
    end
  end
end
.endc
