# PA35 at 0.72 V +/- 5 %, for the limits file of a supply other than the locked one
name = "pa35_v72"
kit = "ihp-sg13g2"

[band]
f_low_hz = 3.3e9
f_high_hz = 3.8e9
f0_hz = 3.5e9

[drive]
pin_dbm = -3            # available from the source
pout_dbm = 5            # least output power at that drive, every corner

[supply]
vdd_v = 0.720
tolerance_pct = 5

[ports]
source_ohm = 50
load_ohm = 50

[design]
loss_margin_db = 3.5    # allowance over pout_dbm and the predicted worst-corner loss; unused with the optimiser's point
knee_v = 0.15
q_loaded = 2.0
feed_ratio = 2          # omega L_feed / R_E; the optimiser's point or the sizing's choice replaces it
vds_max_v = 3.0         # sg13_hv_nmos rating (model SOA VDS_MAX)
route_nh = 1.0          # VDD route from the regulator to the feed decap
ron_ratio = 0.1         # switch on-resistance over R_E at tt
gate_high_v = 2.5       # switch gate swings 0 to this
gate_bias_v = 1.25
switch_l_um = 0.45
finger_w_um = 10
mim_unit_max_um = 20
coil_q_min = 12         # the interstage coil's floor and the highest the output sizing tries; at f0 and the most resistive corner
coil_w_max_um = 16      # Q 12 at ss_hot needs 14 um for the output coils once crowding is modelled

[driver]
bias_v = 0.5            # near threshold, class B
finger_w_um = 2
trap_l_nh = 1.0         # 2f0 trap coil; the 4f0 coil and the feed follow from the trap rule
rppd_w_um = 1.0

[bias]
pin_max_v = 0.5         # IBIAS at ss_cold, so a PMOS source on 0.665 V stays in saturation
reference_units = 6     # 24 um of reference against the driver's 108 um
clamp_units = 200       # 800 um of clamp at the reference density, from the clamp study (doc/pa35_bias.rst)
rows = 4
cascode_fingers = 96    # 480 um of sg13_hv_nmos, gate on VDD; sets the bleed at ss_cold
clamp_c_pf = 2.0        # holds the clamp's gate against the kick from X
