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
tran 2p 110n 0 2p
wrdata codestep.txt outd tankd fl_sw0_a fl_sw0_b fl_sw1_a fl_sw1_b fl_sw2_a fl_sw2_b
.endc
