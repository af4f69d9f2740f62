* driver_load stand-in: 27 + j3.5 ohm at 3.5 GHz behind a 10 pF block, VDD left open, and the held
* switch gate's 1.25 V source through 10 kohm that the bench meters
.subckt driver_load D VDD VSS
CBLOCK D N1 10p
LLOAD N1 N2 365.93p
RLOAD N2 VSS 27
RBIAS N2 BIAS 10k
VBIAS BIAS VSS dc 1.25
.ends
