* pa35_switch: on-resistance, drain capacitance and idle current

.param vg_on = 2.5
.param vg_bias = 1.25

* ON-RESISTANCE
XRON d1 g1 0 pa35_switch
VD1 d1 0 dc 0
VG1 g1 0 dc {vg_on}

* DRAIN CAPACITANCE, SWITCH OFF
XC0 d2 g2 0 pa35_switch
VD2 d2 0 dc 0 ac 1
VG2 g2 0 dc 0
XCV d3 g3 0 pa35_switch
VD3 d3 0 dc {vdd} ac 1
VG3 g3 0 dc 0

* IDLE, GATE AT BIAS AND NO RF
XIDL d4 g4 0 pa35_switch
VD4 d4 0 dc {vdd}
VG4 g4 0 dc {vg_bias}

.control
dc VD1 -0.01 0.01 0.01
let ron_ohm = 0.02 / (i(vd1)[0] - i(vd1)[2])
print ron_ohm
op
let idle_ma = -1e3 * i(vd4)
print idle_ma
ac lin 1 3.5e9 3.5e9
let cd0_ff = 1e15 * imag(-i(vd2)) / (2 * pi * 3.5e9)
let cdvdd_ff = 1e15 * imag(-i(vd3)) / (2 * pi * 3.5e9)
print cd0_ff cdvdd_ff
.endc
.end
