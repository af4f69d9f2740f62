* pa35 class-E stage: a switch in the sized load network at f0, ideal passives and drive

* The runner puts the corner's models, the network values and the switch's subcircuit ahead of this
* deck: .param f0_hz vdd gate_high periods route_h l_feed_h c_decap_f l_series_h c0_f c_match_f
* c_shunt_f r_load_ohm c_coil_f, and .subckt stage_switch d g s.

.param period = {1 / f0_hz}
.param edge = 20p
.param step_max = {period / 200}
.param t_stop = {periods * period}
.csparam t_from = {(periods - 5) * period}
.csparam t_to = {periods * period}
.csparam t_on = {(periods - 1) * period + edge / 2}
.csparam t_before = {(periods - 1) * period + edge / 2 - period / 100}
.csparam period_s = {period}
.csparam omega = {2 * 3.14159265358979 * f0_hz}
.csparam r_load = {r_load_ohm}
.csparam supply = {vdd}

* SWITCH, 50 % DUTY AT MID-SWING
XSW d g 0 stage_switch
* the feed coil's oxide capacitance at the drain, which the switch's MIM leaves out
CCOIL d 0 {c_coil_f}
VG g 0 pulse(0 {gate_high} 0 {edge} {edge} {period / 2 - edge} {period})

* SUPPLY ROUTE, DECAP AND FINITE FEED
VDD vdd_pin 0 dc {vdd}
LROUTE vdd_pin vdd_cold {route_h}
CDECAP vdd_cold 0 {c_decap_f}
LFEED vdd_cold d {l_feed_h}

* SERIES COIL, C0 AND L-MATCH INTO THE LOAD
LSERIES d mid {l_series_h}
C0 mid out {c0_f}
CMATCH out 0 {c_match_f}
VOUT out load 0
RLOAD load 0 {r_load_ohm}

.options method=gear
.tran {step_max} {t_stop} 0 {step_max}

.control
set numdgt=10
run

* LAST FIVE PERIODS
meas tran supply_a avg i(vdd) from=$&t_from to=$&t_to
meas tran vds_peak_v max v(d) from=$&t_from to=$&t_to
let load_w = v(out) * i(vout)
meas tran ptotal_w avg load_w from=$&t_from to=$&t_to
let drive_w = -v(g) * i(vg)
meas tran gate_w avg drive_w from=$&t_from to=$&t_to
let out_cos = v(out) * cos(omega * time)
let out_sin = v(out) * sin(omega * time)
meas tran out_cos_v avg out_cos from=$&t_from to=$&t_to
meas tran out_sin_v avg out_sin from=$&t_from to=$&t_to

* DRAIN AT TURN-ON AND JUST BEFORE
meas tran v_on_v find v(d) at=$&t_on
meas tran v_before_v find v(d) at=$&t_before

let idc_a = -supply_a
let pout_w = 2 * (out_cos_v^2 + out_sin_v^2) / r_load
let pout_dbm = 10 * log10(pout_w / 1e-3)
let drain_eff_pct = 100 * pout_w / (supply * idc_a)
let slope_v_per_period = (v_on_v - v_before_v) * 100
print idc_a pout_w pout_dbm ptotal_w gate_w drain_eff_pct vds_peak_v v_on_v slope_v_per_period
.endc
.end
