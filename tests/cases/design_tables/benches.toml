# stage runs at tt and ss_hot, ss_hot above 100 % drain efficiency; output runs with and without K lines
[stage.tt]
idc_a = 0.015
pout_w = 0.0095
pout_dbm = 9.777
ptotal_w = 0.0098
gate_w = 0.012
drain_eff_pct = 90.476
vds_peak_v = 2.1
v_on_v = 0.55
slope_v_per_period = 0.0
knee_v = 0.08
drive_eff_pct = 42.22

[stage.ss_hot]
idc_a = 0.012
pout_w = 0.0083
pout_dbm = 9.191
ptotal_w = 0.0085
gate_w = 0.011
drain_eff_pct = 104.0
vds_peak_v = 1.9
v_on_v = 0.65
slope_v_per_period = 0.0
knee_v = 0.1
drive_eff_pct = 43.7
failure = "drain efficiency at ss_hot 104.0 % is above 100 %"

[output.tt_plain]
pout_dbm = 7.0
drain_eff_pct = 65.1
gate_mw = 23.0
vds_peak_v = 1.9
idc_ma = 11.0
freq_hz = 3.5e9
vdd_v = 0.7
drive_eff_pct = 16.3

[output.tt_coupled]
pout_dbm = 6.9
drain_eff_pct = 64.2
gate_mw = 23.1
vds_peak_v = 1.905
idc_ma = 10.9
freq_hz = 3.5e9
vdd_v = 0.7
drive_eff_pct = 15.9

[output.ss_hot_plain]
pout_dbm = 5.5
drain_eff_pct = 59.9
gate_mw = 25.0
vds_peak_v = 1.7
idc_ma = 8.9
freq_hz = 3.5e9
vdd_v = 0.665
drive_eff_pct = 11.5

[output.ss_hot_coupled]
pout_dbm = 5.4
drain_eff_pct = 59.2
gate_mw = 25.1
vds_peak_v = 1.71
idc_ma = 8.8
freq_hz = 3.5e9
vdd_v = 0.665
drive_eff_pct = 11.2
