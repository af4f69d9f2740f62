* pa35_driver: impedance at the drain from 1 to 16 GHz at rest, loaded as the macro loads it

* signoff sets vdd, temp and freq; bias_iset and route_h come from the sizing's bench_params.spice.
* The post step (lipwend.driverbench pole) reads driver_pole.data and prints where the drain's 2f0 and
* 4f0 zeros and the pole between them lie, and abs Z at 3f0 against abs Z at f0.
.include $ROOT/design/pa35/interstage.spice
.param f_start = 1e9
.param f_stop = 16e9
.param points = 1501
.csparam f_run = {freq}
.csparam bias_iset_a = {bias_iset}

* RFIN ON A 50 OHM SOURCE, AC COUPLED
CBLOCK rfin port 100n
RSOURCE port 0 50

* SUPPLY ROUTE AND BIAS REFERENCE
VDD vdd_pin 0 dc {vdd}
LROUTE vdd_pin vdd {route_h}
IREF 0 ibias dc {bias_iset}

* MACRO CELLS
* The mirror of pa35_bias sets VB and its clamp holds the switch gate, as in the macro.
XDUT rfin vb d vdd 0 pa35_driver
XSTAGE d gate 0 interstage
XBIAS ibias vb gate vdd 0 pa35_bias
XOUT gate vdd rfout 0 pa35_output
RLOAD rfout 0 50

* 1 A AT THE DRAIN, SO V(D) IS Z
IPROBE 0 d dc 0 ac 1

.ac lin {points} {f_start} {f_stop}

.control
set numdgt=10

* STAND-IN
* IREF stands in for the reference current source ahead of IBIAS; at rest it delivers only DC
op
let iref_uw = 1e6 * v(ibias) * bias_iset_a
let freq_hz = f_run
print iref_uw freq_hz

run
let z_re = real(v(d))
let z_im = imag(v(d))
set wr_vecnames
set wr_singlescale
wrdata driver_pole.data z_re z_im
.endc
.end
