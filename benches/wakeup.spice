wake-up from power-down with the sequencer in the loop, at mid and low Vtune
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice
.include supply_feed.spice

.param vdd_logic=1.2 period=25n kick_charge=16f vtune_ohm=1k

* SUPPLIES
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vref vref 0 {vdd}
Xref ibias vdd vref reference
Vlogic vdd_logic 0 {vdd_logic}

* CLOCK, RESET AND WAKE
* Two wake-ups in one run, because the sequencer's co-simulation does not
* survive a reset between runs. The code and Vtune change while every
* enable is low.
Vclock clk_ref 0 pulse(0 {vdd_logic} 0 100p 100p {period/2-100p} {period})
Vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd_logic})
Vwake wake 0 pwl(0 0 60n 0 60.1n {vdd_logic} 540n {vdd_logic} 540.1n 0 665n 0 665.1n {vdd_logic})

* SEQUENCER
* The bridges and d_cosim default to 1 ns delays and edges, so they are
* set here. The kit's buffers, extracted from its layout, give the enables
* their real edges.
Abridge_in [clk_ref rst_n wake] [clk_ref_d rst_n_d wake_d] to_digital
Asequencer [clk_ref_d rst_n_d wake_d] [en_bias_d bias_fast_d en_core_d en_buf_d ready_d] sequencer
Abridge_out [en_bias_d bias_fast_d en_core_d en_buf_d ready_d] [en_bias_l bias_fast_l en_core_l en_buf_l ready_l] to_analog
.model to_digital adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=50p fall_delay=50p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_sequencer.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p
Xdrive_en_bias en_bias en_bias_l vdd_logic 0 sg13g2_buf_2
Xdrive_bias_fast bias_fast bias_fast_l vdd_logic 0 sg13g2_buf_2
Xdrive_en_core en_core en_core_l vdd_logic 0 sg13g2_buf_2
Xdrive_en_buf en_buf en_buf_l vdd_logic 0 sg13g2_buf_2
Xdrive_ready ready ready_l vdd_logic 0 sg13g2_buf_2
XPready ready 0 cparasitic c=20f

* STATIC PINS
* Code 0 at mid Vtune settles slowest (its varactor gates move most), code 7
* at the bottom has the least start-up margin. The pins step while the core is
* off, halfway between clock edges. A 2 ps run of this bench whose pins stepped
* on en_core's falling edge (650.6 ns) stopped there with a time step too small.
Vb0 drive0 0 pwl(0 0 662n 0 663n {vdd_logic})
Vb1 drive1 0 pwl(0 0 662n 0 663n {vdd_logic})
Vb2 drive2 0 pwl(0 0 662n 0 663n {vdd_logic})
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 pwl(0 0.6 662n 0.6 663n 1.0)
* The varactors' mean charge moves as the tank rings up and pulls VTUNE
* through its source. In single wake-ups without the sequencer at slow_cold,
* code 0 at 0.6 V settled 21 ns later behind 5 kOhm than behind 1 kOhm, and
* 56 ns later behind 10 kOhm.
Rtune tune vtune {vtune_ohm}

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

* KICK
* The core enable's rising edge puts a fixed charge into one output, so the
* kick lands on that edge at every corner, and the follower's gate
* capacitance passes a part of it to the tank. The charge follows a steep
* tanh of en_core rather than en_core itself, so the ripple that the
* running core leaves on the enable line injects nothing.
Bkick 0 kick i={kick_charge / 2} * ddt(tanh((v(en_core) - {vdd_logic / 2}) / 0.05))
Vkick kick outp 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.tailbias) v(en_core) v(en_buf) v(ready) i(vkick) v(vdd)
* A 4 ps step reads every frequency about 10 MHz low (four times the 2.6 MHz
* of a 2 ps step), alike at the end and during settling, so the offset cancels
* in the settling figures. A 2 ps run takes over the 25-minute time-out.
tran 2p 1165n 0 4p
let outd = v(outp) - v(outn)
let tankd = v(xdut.ta) - v(xdut.tb)
let tailbias = v(xdut.tailbias)
let en_core = v(en_core)
let en_buf = v(en_buf)
let ready = v(ready)
let ikick = i(vkick)
let vdd = v(vdd)
* The co-simulation's clock edges make the simulator take steps far below
* the printed precision, so the record is put on the 2 ps grid first.
linearize outd tankd tailbias en_core en_buf ready ikick vdd
wrdata wakeup.txt outd tankd tailbias en_core en_buf ready ikick vdd
.endc
