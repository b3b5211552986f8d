* The oscillating macro with its load, bias reference, pins and kick, shared
* by the benches that read its frequency. The supply goes through the
* package fixture, and the device voltages that the stress figures read are
* formed here as probe nodes.
.include ../ip/vco.spice
.include mixer_load.spice
.include reference.spice
.include supply_feed.spice

.param bit0=0 bit1=0 bit2=0 vtune_mv=200 vsup={vdd} ibias_scale=1
.param step_ns=1e6 next0={bit0} next1={bit1} next2={bit2}
* The logic level steps with the supply when a bench moves vsup, as the chip's
* logic supply tracks the macro's at the corners.
.param vlogic={vdd_logic + vsup - vdd}

* SUPPLIES
Vsupply supply 0 {vsup}
Xfeed supply vdd supply_feed
Vref vref 0 {vsup}
Xref ibias_out vdd vref reference iref={50u*ibias_scale}
Vibias ibias_out ibias 0

* CONTROL PINS
Ven enable 0 {vlogic}
Ren1 enable en_bias 1k
Ren2 enable en_core 1k
Ren3 enable en_buf 1k
Vfast fast 0 0
Rfast fast bias_fast 1k
* The code may step to next0..next2 at step_ns; by default it never does.
Vb0 drive0 0 pwl(0 {bit0*vlogic} {step_ns*1n} {bit0*vlogic} {step_ns*1n+100p} {next0*vlogic})
Vb1 drive1 0 pwl(0 {bit1*vlogic} {step_ns*1n} {bit1*vlogic} {step_ns*1n+100p} {next1*vlogic})
Vb2 drive2 0 pwl(0 {bit2*vlogic} {step_ns*1n} {bit2*vlogic} {step_ns*1n+100p} {next2*vlogic})
Rb0 drive0 b0 1k
Rb1 drive1 b1 1k
Rb2 drive2 b2 1k
Vtune tune 0 {vtune_mv/1000}
Rtune tune vtune 1k

* MACRO AND LOAD
Xdut vdd 0 vtune b0 b1 b2 ibias en_bias bias_fast en_core en_buf outp outn vco
Xload outp outn 0 mixer_load

* SOLVER
* KLU takes a fifth off each transient and gives the same frequencies as
* Sparse 1.3. It slows the AC and noise runs, whose decks keep Sparse.
.option klu

* OPERATING POINT
* ngspice's DC homotopies can miss the PTAT loop's point (pushing at
* slow_cold fell back to a transient operating point that left TAILBIAS 11 mV
* short behind its filter), so the loop's nodes start near their own values.
.nodeset v(xdut.xbias.n1)=0.6 v(xdut.xbias.n2)=0.6 v(xdut.xbias.pg)={vsup-0.55}

* START
* A short charge into one output reaches the tank through the follower and
* starts it. The slow nodes (varactor gates, band returns) are left at their
* operating point, since an initial condition there shifts the frequency.
Ikick 0 outp pwl(0 0 20p 2m 120p 2m 140p 0)

* PROBES
Boutd outd 0 v=v(outp)-v(outn)
Btankd tankd 0 v=v(xdut.ta)-v(xdut.tb)
Bidd idd 0 v=-i(vsupply)
Bibias ibias_pin 0 v=i(vibias)

* DEVICE STRESS
* vco_core is simulated as extracted, whose inner nets are flat (xvar_ga for
* xvar.ga), so the probes use those names. The probed band units carry their
* names as labels in the layout. The switch gates are the bias block's
* VDD-level copies of the code (CODE0 to CODE2), not the logic pins.
Bst_pair_gd st_pair_gd 0 v=v(xdut.ta)-v(xdut.tb)
Bst_pair_a st_pair_a 0 v=v(xdut.ta)-v(xdut.xcore.tail)
Bst_pair_b st_pair_b 0 v=v(xdut.tb)-v(xdut.xcore.tail)
Bst_tail_ds st_tail_ds 0 v=v(xdut.xcore.tail)-v(xdut.xcore.tsrc)
Bst_tail_gd st_tail_gd 0 v=v(xdut.xcore.tail)-v(xdut.tailbias)
Bst_var_a st_var_a 0 v=v(xdut.xcore.xvar_ga)-v(vtune)
Bst_var_b st_var_b 0 v=v(xdut.xcore.xvar_gb)-v(vtune)
Bst_sw0_ga st_sw0_ga 0 v=v(xdut.xcore.xbank_xu0_a)-v(xdut.code0)
Bst_sw0_gb st_sw0_gb 0 v=v(xdut.xcore.xbank_xu0_b)-v(xdut.code0)
Bst_sw0_ds st_sw0_ds 0 v=v(xdut.xcore.xbank_xu0_a)-v(xdut.xcore.xbank_xu0_b)
Bst_sw1_ga st_sw1_ga 0 v=v(xdut.xcore.xbank_xu1a_a)-v(xdut.code1)
Bst_sw1_gb st_sw1_gb 0 v=v(xdut.xcore.xbank_xu1a_b)-v(xdut.code1)
Bst_sw1_ds st_sw1_ds 0 v=v(xdut.xcore.xbank_xu1a_a)-v(xdut.xcore.xbank_xu1a_b)
Bst_sw2_ga st_sw2_ga 0 v=v(xdut.xcore.xbank_xu2a_a)-v(xdut.code2)
Bst_sw2_gb st_sw2_gb 0 v=v(xdut.xcore.xbank_xu2a_b)-v(xdut.code2)
Bst_sw2_ds st_sw2_ds 0 v=v(xdut.xcore.xbank_xu2a_a)-v(xdut.xcore.xbank_xu2a_b)
Bst_buf_gs_p st_buf_gs_p 0 v=v(xdut.ta)-v(outp)
Bst_buf_gs_n st_buf_gs_n 0 v=v(xdut.tb)-v(outn)
Bst_buf_gd_p st_buf_gd_p 0 v=v(xdut.ta)-v(vdd)
Bst_buf_gd_n st_buf_gd_n 0 v=v(xdut.tb)-v(vdd)
Bst_buf_ds_p st_buf_ds_p 0 v=v(vdd)-v(outp)
Bst_buf_ds_n st_buf_ds_n 0 v=v(vdd)-v(outn)
Bst_sink_p st_sink_p 0 v=v(outp)-v(xdut.xbuf.sp)
Bst_sink_n st_sink_n 0 v=v(outn)-v(xdut.xbuf.sn)

* JUNCTION FLOORS
Bfl_sw0_a fl_sw0_a 0 v=v(xdut.xcore.xbank_xu0_a)
Bfl_sw0_b fl_sw0_b 0 v=v(xdut.xcore.xbank_xu0_b)
Bfl_sw1_a fl_sw1_a 0 v=v(xdut.xcore.xbank_xu1a_a)
Bfl_sw1_b fl_sw1_b 0 v=v(xdut.xcore.xbank_xu1a_b)
Bfl_sw2_a fl_sw2_a 0 v=v(xdut.xcore.xbank_xu2a_a)
Bfl_sw2_b fl_sw2_b 0 v=v(xdut.xcore.xbank_xu2a_b)

.save outd tankd idd vdd ibias_pin st_pair_gd st_pair_a st_pair_b st_tail_ds st_tail_gd st_var_a st_var_b
.save st_sw0_ga st_sw0_gb st_sw0_ds st_sw1_ga st_sw1_gb st_sw1_ds st_sw2_ga st_sw2_gb st_sw2_ds
.save st_buf_gs_p st_buf_gs_n st_buf_gd_p st_buf_gd_n st_buf_ds_p st_buf_ds_n st_sink_p st_sink_n
.save fl_sw0_a fl_sw0_b fl_sw1_a fl_sw1_b fl_sw2_a fl_sw2_b
