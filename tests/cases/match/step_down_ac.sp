* step-down L-match: impedance into the series L at f0, the shunt C across the load
* The test puts .param f0_hz l_match_h c_match_f r_load_ohm after this line.

VIN x 0 dc 0 ac 1
LMATCH x out {l_match_h}
CMATCH out 0 {c_match_f}
RLOAD out 0 {r_load_ohm}

.ac lin 1 {f0_hz} {f0_hz}

.control
set numdgt=10
run
let z = -v(x) / i(vin)
let z_real = real(z)
let z_imag = imag(z)
print z_real z_imag
.endc
.end
