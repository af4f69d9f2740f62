* divider whose control block divides by zero
V1 top 0 1
R1 top 0 1k
.control
op
let ratio = v(top)/0
echo "ratio = 1"
.endc
.end
