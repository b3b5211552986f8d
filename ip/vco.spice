.subckt vco VDD VSS VTUNE B0 B1 B2 IBIAS EN_BIAS BIAS_FAST EN_CORE EN_BUF OUTP OUTN
Xline LA LB VDD VSS tank_line
Xwiring LA LB TA TB core_wiring
Xdecap VDD VSS feed_decap
Xcore TA TB VTUNE CODE0 CODE1 CODE2 VOFF VON TAILBIAS EN_CORE VDD VSS vco_core
Xbuf TA TB OUTP OUTN BUFBIAS EN_BUF VDD VSS buffer
Xbias IBIAS TAILBIAS BUFBIAS VOFF VON EN_BIAS BIAS_FAST EN_CORE B0 B1 B2 CODE0 CODE1 CODE2 VDD VSS bias
.ends vco

.include tank_line.spice
.include feed_decap.spice
.include vco_core_wiring.spice
.include vco_core.spice
.include varactor_pair.spice
.include band_bank.spice
.include buffer.spice
.include bias.spice
