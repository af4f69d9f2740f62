* stand-in pa35_switch: 70 kohm from D, and 699 kohm from D into the gate
.subckt pa35_switch D G VSS
RD D VSS 70k
RGD D G 699k
.ends
