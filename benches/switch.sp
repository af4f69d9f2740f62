* pa35_switch: on-resistance and drain capacitance

* signoff sets vdd, temp and freq; gate_high comes from the sizing's bench_params.spice. The switch's idle
* current is measured by the bias bench, with the gate on the clamp of pa35_bias.
.param f_ac = {freq}
.csparam f_run = {f_ac}

* ON-RESISTANCE
XRON d1 g1 0 pa35_switch
VD1 d1 0 dc 0
VG1 g1 0 dc {gate_high}

* DRAIN CAPACITANCE, SWITCH OFF
XC0 d2 g2 0 pa35_switch
VD2 d2 0 dc 0 ac 1
VG2 g2 0 dc 0
XCV d3 g3 0 pa35_switch
VD3 d3 0 dc {vdd} ac 1
VG3 g3 0 dc 0

.control
dc VD1 -0.01 0.01 0.01
let ron_ohm = 0.02 / (i(vd1)[0] - i(vd1)[2])
print ron_ohm
ac lin 1 $&f_run $&f_run
let cd0_ff = 1e15 * imag(-i(vd2)) / (2 * pi * f_run)
let cdvdd_ff = 1e15 * imag(-i(vd3)) / (2 * pi * f_run)
let freq_hz = f_run
print cd0_ff cdvdd_ff freq_hz
.endc
.end
