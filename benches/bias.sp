* pa35_bias: operating point with no RF, the driver and the switch at schematic level

* signoff sets vdd and temp; bias_iset and bias_ratio come from the sizing's bench_params.spice.
* The post step (lipwend.biasbench post) reads bias.data and prints the figures.
.include $ROOT/design/pa35/bias_load.spice
.csparam mirror_ratio = {bias_ratio}

* REFERENCE CURRENT
* IBIAS is fed from a PMOS mirror, not an ideal source, so a pin voltage that leaves the PMOS too little
* headroom shows as lost current. At 160/8 um it holds over 98 % of bias_iset with the pin at 0.5 V on 0.665 V.
IREF pref 0 dc {bias_iset}
XPREF pref pref vdd vdd sg13_lv_pmos w=160u l=8u ng=8
XPOUT ibias_src pref vdd vdd sg13_lv_pmos w=160u l=8u ng=8
VIBIAS ibias_src ibias 0

* MACRO SUPPLY AND BRANCH METERS
VDD vdd 0 dc {vdd}
VMACRO vdd vdd_macro 0  ; driver, switch and bias cell, the PMOS source is ahead of it
VCELL vdd_macro vdd_cell 0
VDRIVER vdd_macro vdd_driver 0
VSWITCH vdd_macro d_switch 0

* CELL UNDER TEST
XDUT ibias vb g vdd_cell 0 pa35_bias

* DRIVER, RFIN TERMINATED
* RFIN reaches the driver's gate through its input coil, so the 50 ohm source is coupled through an ideal
* 100 nF as in the driver benches. Tied straight to VSS it would take the bias current away from VB.
XDRIVER rfin vb d_driver vdd_driver 0 load_pa35_driver
CBLOCK rfin port 100n
RSOURCE port 0 50

* SWITCH, GATE ON THE CLAMP
XSWITCH d_switch g 0 load_pa35_switch

.control
op

let ibias_v = v(ibias)
let ibias_a = i(vibias)
let driver_a = i(vdriver)
let switch_a = i(vswitch)
let cell_a = i(vcell)
let macro_a = i(vmacro)
let gate_v = v(g)
let vb_v = v(vb)
let ratio = mirror_ratio

set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata bias.data ibias_v ibias_a driver_a switch_a cell_a macro_a gate_v vb_v ratio
.endc
.end
