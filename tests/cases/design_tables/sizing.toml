# two corners in round figures; Ron wiring at tt 2.3 - 2.0 = 0.3 ohm; the engine's swing is 0.5 V
[point]
switch_w_um = 98.5
r_e_ohm = 20.0

[network]
f0_hz = 3.5e9
vdd_v = 0.7
knee_v = 0.2
pout_w = 0.01
q_loaded = 2.0
route_h = 1e-9
r_e_ohm = 20.0
idc_a = 0.02
c_shunt_f = 500e-15
l0_h = 2e-9
l_match_h = 1e-9
l_series_h = 3e-9
c0_f = 1e-12
c_match_f = 800e-15
l_feed_h = 4e-9
c_decap_f = 3e-12
vds_peak_v = 1.9
ron_loss = 2.0
excess = 0.5
match_q = 1.2
match_form = "down"
vds_peak_vdd_max_v = 2.5

[switch]
l_um = 0.45
finger_w_um = 10
fingers = 10
mim_unit_um = 9.5
mim_units = 2
w_um = 100
device_cd_ff = 40.0
wiring_ff = 20.0
coil_ff = 30.0
mim_ff = 250.0
mim_trim = false
gate_high_v = 2.5
gate_bias_v = 1.25

[limits]
ron_max_ohm = 3.5
cdvdd_min_ff = 395.0
cdvdd_max_ff = 545.0
cd0_max_ff = 620.0

[predicted.tt]
ron_ohm = 2.0
cd0_ff = 330.0
cdvdd_ff = 300.0

[predicted.ss_hot]
ron_ohm = 3.0
cd0_ff = 340.0
cdvdd_ff = 310.0

[output]
feed_w_um = 10
feed_s_um = 2
feed_d_um = 100
feed_turns = 4
feed_outer_um = 180
feed_l_nh = 4.0
feed_cox_ff = 150.0
series_w_um = 12
series_s_um = 2
series_d_um = 90
series_turns = 3
series_outer_um = 170
series_l_nh = 3.0
series_cox_ff = 140.0
c0_ff = 900.0
c_match_ff = 700.0
decap_units = 4
decap_side_um = 18
c0_units = 2
c0_side_um = 15
c_match_units = 1
c_match_side_um = 19
