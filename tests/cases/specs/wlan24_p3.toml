# wlan24_p3: class-E output stage, 2.4 to 2.5 GHz WLAN band, 3 dBm at 0.70 V
name = "wlan24_p3"
kit = "ihp-sg13g2"

[band]
f_low_hz = 2.4e9
f_high_hz = 2.5e9
f0_hz = 2.45e9

[drive]
pin_dbm = -3
pout_dbm = 3

[supply]
vdd_v = 0.700
tolerance_pct = 5

[ports]
source_ohm = 50
load_ohm = 50

[design]
loss_margin_db = 2.0    # bench and extraction allowance over the predicted worst-corner loss (doc/derivations.rst)
knee_v = 0.15
q_loaded = 2.0
feed_ratio = 2          # used with an optimiser point only; the sizing chooses its own
vds_max_v = 3.0         # sg13_hv_nmos rating (model SOA VDS_MAX)
route_nh = 1.0          # VDD route from the regulator to the feed decap
ron_ratio = 0.1         # switch on-resistance over R_E at tt
gate_high_v = 2.5       # switch gate swings 0 to this
gate_bias_v = 1.25
switch_l_um = 0.45
finger_w_um = 10
mim_unit_max_um = 20
coil_q_min = 12        # highest Q floor that the sizing tries, at f0 and the most resistive corner
coil_w_max_um = 16
