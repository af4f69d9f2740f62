* one job of a batch, the value is set by the test
V1 top 0 VALUE
R1 top 0 1k
.control
set numdgt=12
op
let v_top = v(top)
print v_top
.endc
.end
