long tuning transient at one band code and Vtune, read in successive windows
.include oscillator.spice

.param code=0
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

.control
set wr_singlescale
set wr_vecnames
* The tuning bench's circuit and step, run to 60 ns. The record starts where
* the tuning bench's does, so its first window is that bench's read.
tran 2p 60n 2.8n 2p
wrdata tuning_long.txt outd tankd
.endc
