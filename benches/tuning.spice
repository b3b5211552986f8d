tuning sweep of every band code at both Vtune ends
.include oscillator.spice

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
  foreach mv 200 1000
    alterparam vtune_mv = $mv
    reset
    * Only the run from 2.8 ns is kept; every measure uses the final 5 ns.
    * The varactor gates settle to the swing with about 10 ns, which moves the
    * frequency at Vtune 0.2 V by up to 11 MHz after 8 ns. Code 0 at 0.2 V
    * runs to 30 ns, and its drift after 8 ns corrects the other codes' tops.
    if (code = 0) & ($mv = 200)
      tran 2p 30n 2.8n 2p
    else
      tran 2p 8n 2.8n 2p
    end
    set name = tuning_c{$&code}_v{$mv}.txt
    wrdata $name outd tankd idd vdd st_pair_gd st_pair_a st_pair_b st_tail_ds st_tail_gd st_var_a st_var_b st_sw0_ga st_sw0_gb st_sw0_ds st_sw1_ga st_sw1_gb st_sw1_ds st_sw2_ga st_sw2_gb st_sw2_ds st_buf_gs_p st_buf_gs_n st_buf_gd_p st_buf_gd_n st_buf_ds_p st_buf_ds_n st_sink_p st_sink_n fl_sw0_a fl_sw0_b fl_sw1_a fl_sw1_b fl_sw2_a fl_sw2_b
  end
  let code = code + 1
end
.endc
