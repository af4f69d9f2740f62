* stand-in pa35_driver: 7 kohm from VDD, 30 kohm on VB, and RFIN tied to VB as the input coil ties it to the gate
.subckt pa35_driver RFIN VB D VDD VSS
RQ VDD VSS 7k
RVB VB VSS 30k
RIN RFIN VB 1k
RD D VDD 1
.ends
