from lipwend.cells import BiasCell, BiasResistor

CELL = BiasCell(finger_w_um=2.0, l_um=0.13, unit_fingers=2, reference_units=4, clamp_units=40,
                cascode_finger_w_um=5.0, cascode_fingers=8, cascode_l_um=0.45,
                driver_r=BiasResistor(1.0, 20.0), clamp_r=BiasResistor(1.0, 40.0))

BIAS_ISET_A = 4e-6
BIAS_RATIO = 6.75  # 54 fingers of 2 um over 16 um of reference
