* sg13_hv_nmos W 100 um on 10 fingers, simulated directly against the fitted figures
* the corner header with vdd goes above this body; the test puts the drawn fingers in place of the X lines
.param vgs_on=2.5 dv=0.02

* ON-RESISTANCE
Vg_on g_on 0 {vgs_on}
Vd_on d_on 0 0
Xon d_on g_on

* DRAIN CHARGE, OFF, RAMP AROUND VDD
Vg_off g_off 0 0
Vd_off d_off 0 pwl(0 {vdd-dv/2} 1n {vdd-dv/2} 2n {vdd+dv/2} 3n {vdd+dv/2})
Xoff d_off g_off

* GATE CHARGE, ON, RAMP AROUND VGS_ON
Vg_gate g_gate 0 pwl(0 {vgs_on-dv/2} 1n {vgs_on-dv/2} 2n {vgs_on+dv/2} 3n {vgs_on+dv/2})
Xgate 0 g_gate

.control
set numdgt=12
dc Vd_on -0.01 0.01 0.02
let id = -i(Vd_on)
let id_minus = id[0]
let id_plus = id[1]
print id_minus
print id_plus

tran 5p 3n 0 5p
meas tran q_drain integ i(Vd_off) from=0.5n to=2.5n
meas tran q_gate integ i(Vg_gate) from=0.5n to=2.5n
.endc
.end
