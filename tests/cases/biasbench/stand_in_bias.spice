* stand-in pa35_bias: IBIAS held at pin_v, VB fed from it through 10 kohm, G on VSS through 1 kohm
.subckt pa35_bias IBIAS VB G VDD VSS
VPIN IBIAS VSS dc {pin_v}
RB IBIAS VB 10k
RG G VSS 1k
RCELL VDD VSS 1meg
.ends
