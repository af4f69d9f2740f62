* class-E stage with a step-up L-match: ideal switch, solved shunt, C0 and L0, shunt C at M, match coil
* The test puts .param f0_hz supply periods c_shunt_f l_feed_h c_decap_f l_series_h c0_f c_match_f
* l_match_h r_load_ohm after this line.

.param period = {1 / f0_hz}
.param edge = 2p
.param step_max = {period / 400}
.csparam t_from = {(periods - 5) * period}
.csparam t_to = {periods * period}
.csparam t_on = {(periods - 1) * period + edge / 2}
.csparam omega = {2 * 3.14159265358979 * f0_hz}
.csparam r_load = {r_load_ohm}

* SWITCH, 50 % DUTY
S1 d 0 g 0 ideal_sw
CSHUNT d 0 {c_shunt_f}
VG g 0 pulse(0 1 0 {edge} {edge} {period / 2 - edge} {period})
.model ideal_sw sw vt=0.5 vh=0 ron=1m roff=1e12

* SUPPLY, DECAP AND FEED
VDD vdd 0 dc {supply}
CDECAP vdd 0 {c_decap_f}
LFEED vdd d {l_feed_h}

* C0 AND L0, THEN THE STEP-UP MATCH
C0 d x {c0_f}
LSERIES x m {l_series_h}
CMATCH m 0 {c_match_f}
LMATCH m out {l_match_h}
VOUT out load 0
RLOAD load 0 {r_load_ohm}

.options method=gear
.tran {step_max} {periods * period} 0 {step_max}

.control
set numdgt=10
run

* LAST FIVE PERIODS
meas tran vds_peak_v max v(d) from=$&t_from to=$&t_to
let out_cos = v(out) * cos(omega * time)
let out_sin = v(out) * sin(omega * time)
meas tran out_cos_v avg out_cos from=$&t_from to=$&t_to
meas tran out_sin_v avg out_sin from=$&t_from to=$&t_to
meas tran v_on_v find v(d) at=$&t_on

let pout_w = 2 * (out_cos_v^2 + out_sin_v^2) / r_load
print pout_w vds_peak_v v_on_v
.endc
.end
