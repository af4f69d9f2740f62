* pa35_driver: class-F driver at f0 from a 50 ohm source, interstage load on the drain

* signoff sets vdd, temp, freq and pin_dbm; driver_vb and route_h come from the sizing's
* bench_params.spice. The post step (lipwend.driverbench tx) reads driver_tx.data and prints the
* drain's harmonics and the power into the load over the same window as the measures below.
.include $ROOT/design/pa35/driver_load.spice

* RUN LENGTH
* On the stand-in driver of the tests the drain's fundamental holds within 0.001 dB of its final value
* from period 12 at the slowest corner (ff_hot), so 60 periods leave a wide reserve. The post step
* refuses a run whose last two windows differ by more than 0.01 dB.
.param periods = 60
.param window_periods = 10
.param period = {1 / freq}
.param step_max = {period / 200}
.param t_stop = {periods * period}
.param pavs = {pin_dbm}
.param source_amp = {sqrt(8 * 50 * 1e-3 * pow(10, pavs / 10))}
.csparam t_from = {(periods - window_periods) * period}
.csparam t_to = {t_stop}
.csparam f_run = {freq}
.csparam supply = {vdd}
.csparam run_periods = {periods}
.csparam run_window = {window_periods}
.csparam run_pavs = {pavs}

* SOURCE WITH PIN_DBM AVAILABLE, AC COUPLED
* The cell has no blocking capacitor at RFIN, so an ideal 100 nF keeps the source off the gate bias.
VSRC src 0 dc 0 sin(0 {source_amp} {freq})
RSRC src port 50
CBLOCK port rfin 100n

* DRIVER AND BIAS
XDUT rfin vb d vdd_cell 0 pa35_driver
VBIAS vb 0 dc {driver_vb}

* SUPPLY ROUTE FROM THE REGULATOR
VDD vdd_pin 0 dc {vdd}
LROUTE vdd_pin vdd {route_h}
VCELL vdd vdd_cell 0  ; the driver's own supply current, the load's VDD pin is ahead of it

* INTERSTAGE LOAD
VLOAD d d_load 0
XLOAD d_load vdd 0 driver_load

.options method=gear
.tran {step_max} {t_stop} 0 {step_max}

.control
set numdgt=10
run

* WINDOW AT THE END OF THE RUN
let vdg = v(d) - v(xdut.g)
meas tran vds_peak_v max v(d) from=$&t_from to=$&t_to
meas tran vdg_peak_v max vdg from=$&t_from to=$&t_to
meas tran supply_a avg i(vcell) from=$&t_from to=$&t_to
let input_w = v(port) * (v(src) - v(port)) / 50
meas tran input_avg_w avg input_w from=$&t_from to=$&t_to
* STAND-INS
* VBIAS holds the driver's gate line in place of pa35_bias, and the load's own VBIAS holds the switch
* gate in place of the clamp; each delivers or absorbs power that no cell of the macro would
let driver_bias_w = -v(vb) * i(vbias)
meas tran driver_bias_avg_w avg driver_bias_w from=$&t_from to=$&t_to
let switch_bias_w = -v(xload.bias) * i(v.xload.vbias)
meas tran switch_bias_avg_w avg switch_bias_w from=$&t_from to=$&t_to
let driver_bias_mw = 1e3 * driver_bias_avg_w
let switch_bias_mw = 1e3 * switch_bias_avg_w

let pdc_mw = 1e3 * supply * supply_a
let pin_mw = 1e3 * input_avg_w
let freq_hz = f_run
let vdd_v = supply
let periods = run_periods
let window_periods = run_window
let pavs_dbm = run_pavs
print pdc_mw pin_mw driver_bias_mw switch_bias_mw freq_hz vdd_v pavs_dbm periods window_periods

set wr_vecnames
set wr_singlescale
let load_a = i(vload)
let drain_v = v(d)
wrdata driver_tx.data drain_v load_a
.endc
.end
