* pa35_output for the optimiser: sine gate drive between the planned peaks, the coils' K line, 50 ohm load

* The runner puts the corner's header, freq, periods, route_h, the gate's peaks gate_low and gate_high, the
* spiral models, the cell's schematic and the K line of its coils ahead of this deck.
.param f_drive = {freq}
.param period = {1 / f_drive}
.param step_max = {period / 200}
.param t_stop = {periods * period}
.csparam t_from = {(periods - 5) * period}
.csparam t_to = {periods * period}
.csparam omega = {2 * 3.14159265358979 * f_drive}
.csparam f_run = {f_drive}
.csparam supply = {vdd}

* BENCH DRIVE, A SINE BETWEEN THE PLANNED PEAKS UNTIL THE CLAMP GIVES ITS WAVEFORM
XDUT g vdd_cold out 0 pa35_output
VG g 0 dc 0 sin({(gate_high + gate_low) / 2} {(gate_high - gate_low) / 2} {f_drive})

* SUPPLY ROUTE FROM THE REGULATOR
VDD vdd_pin 0 dc {vdd}
LROUTE vdd_pin vdd_cold {route_h}

* LOAD
VOUT out load 0
RLOAD load 0 50

.options method=gear
.tran {step_max} {t_stop} 0 {step_max}

.control
set numdgt=10
run

* LAST FIVE PERIODS
meas tran supply_a avg i(vdd) from=$&t_from to=$&t_to
meas tran vds_peak_v max v(xdut.d) from=$&t_from to=$&t_to
meas tran gate_low_v min v(g) from=$&t_from to=$&t_to
let out_cos = v(out) * cos(omega * time)
let out_sin = v(out) * sin(omega * time)
meas tran out_cos_v avg out_cos from=$&t_from to=$&t_to
meas tran out_sin_v avg out_sin from=$&t_from to=$&t_to
let load_w = v(out) * i(vout)
meas tran load_avg_w avg load_w from=$&t_from to=$&t_to
let drive_w = -v(g) * i(vg)
meas tran gate_w avg drive_w from=$&t_from to=$&t_to

let idc_ma = -1e3 * supply_a
let pout_w = 2 * (out_cos_v^2 + out_sin_v^2) / 50
let pout_dbm = 10 * log10(pout_w / 1e-3)
let load_dbm = 10 * log10(load_avg_w / 1e-3)
let drain_eff_pct = 100 * pout_w / (supply * -supply_a)
let gate_mw = 1e3 * gate_w
let freq_hz = f_run
let vdd_v = supply
print pout_dbm drain_eff_pct gate_mw vds_peak_v gate_low_v idc_ma freq_hz vdd_v
.endc
.end
