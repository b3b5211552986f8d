band code step from 7 to 0 while the oscillator runs
.include oscillator.spice

.control
set wr_singlescale
set wr_vecnames
* Every unit turns off at 10 ns, so its nodes must be pulled from VON to VOFF
* while the tank swings them.
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam next0 = 0
alterparam next1 = 0
alterparam next2 = 0
alterparam step_ns = 10
alterparam vtune_mv = 600
reset

* In 110 ns runs at tt and slow_cold the switch nodes were lowest where the
* floor's window opens, 30 ns after the step, and rose from there as their
* returns pulled them to VOFF, so the run stops 20 ns later.
tran 2p 60n 0 2p
wrdata codestep.txt outd tankd st_pair_gd st_pair_a st_pair_b st_tail_ds st_tail_gd st_var_a st_var_b st_sw0_ga st_sw0_gb st_sw0_ds st_sw1_ga st_sw1_gb st_sw1_ds st_sw2_ga st_sw2_gb st_sw2_ds st_buf_gs_p st_buf_gs_n st_buf_gd_p st_buf_gd_n st_buf_ds_p st_buf_ds_n st_sink_p st_sink_n fl_sw0_a fl_sw0_b fl_sw1_a fl_sw1_b fl_sw2_a fl_sw2_b
.endc
