* measurement that never crosses
V1 top 0 1
R1 top 0 1k
.control
dc V1 0 1 0.5
meas dc v_cross when v(top)=5
.endc
.end
