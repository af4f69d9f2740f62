# PA35: class-F driver, LC interstage and class-E switch, 3.3 to 3.8 GHz
name = "pa35"
kit = "nokit"

[band]
f_low_hz = 3.3e9
f_high_hz = 3.8e9
f0_hz = 3.5e9

[drive]
pin_dbm = -3            # available from the source
pout_dbm = 5            # least output power at that drive, every corner

[supply]
vdd_v = 0.700
tolerance_pct = 5

[ports]
source_ohm = 50
load_ohm = 50

[design]
loss_margin_db = 3.5    # corner and extraction allowance on top of pout_dbm
knee_v = 0.15
q_loaded = 5
ron_ratio = 0.1         # switch on-resistance over R_E at tt
gate_high_v = 2.5       # switch gate swings 0 to this
gate_bias_v = 1.25
switch_l_um = 0.45
finger_w_um = 10
mim_unit_max_um = 20
