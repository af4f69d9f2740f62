* pa35 class-E stage: pa35_switch in an ideal load network at 3.5 GHz

.include stage_cells.spice

.param period = {1 / f0_hz}
.param gate_high = 2.5
.param edge = 20p
.param step_max = {period / 200}
.param t_stop = {40 * period}
.csparam t_from = {35 * period}
.csparam t_to = {40 * period}

* SWITCH
XSW d g 0 pa35_switch

* GATE DRIVE, 50 % DUTY
VG g 0 pulse(0 {gate_high} 0 {edge} {edge} {period / 2 - edge} {period})

* SUPPLY AND DC FEED
VDD vdd 0 dc {vdd_v}
LFEED vdd d 50n

* SERIES RESONATOR AND LOAD
L0 d mid {l0_h}
C0 mid out {c0_f}
VOUT out load 0
RE load 0 {r_e_ohm}

.options method=gear
.tran {step_max} {t_stop} 0 {step_max}

.control
run

* LAST 5 PERIODS
meas tran supply_a avg i(vdd) from=$&t_from to=$&t_to
let load_w = v(out) * i(vout)
meas tran load_avg_w avg load_w from=$&t_from to=$&t_to

let idc_ma = -1e3 * supply_a
let pout_dbm = 10 * log10(load_avg_w / 1e-3)
print idc_ma
print pout_dbm
.endc
.end
