* divider, 1 V over 1 kohm and 3 kohm
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
.control
set numdgt=12
op
let v_mid = v(mid)
let i_supply = -i(V1)
print v_mid
echo "i_supply = $&i_supply"
dc V1 0 1 0.5
meas dc v_mid_half find v(mid) at=0.5
.endc
.end
