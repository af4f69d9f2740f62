* stub of pa35_output for the gate power: 2 ohm and 1 pF in series from G to VSS, a resistive drain path
.subckt pa35_output G VDD RFOUT VSS
RGATE G GI 2
CGATE GI VSS 1p
RLEAK GI RFOUT 1Meg
RFEED VDD D 100
RDRAIN D VSS 1k
RSERIES D RFOUT 100
.ends
