* stub of another specification's output cell, with the cell's ports: resistors only
.subckt other_output G VDD RFOUT VSS
RFEED VDD D 20
RGATE G VSS 100
RSERIES D RFOUT 30
.ends
