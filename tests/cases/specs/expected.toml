# Outcome of each case: sized = true, or refused = a word that the sizing's one-line refusal must contain.
# R_E of the stage alone lies above 50 ohm in band35_p2, wlan24_p3, wlan52_p4 and wlan58_p2 at low feed ratios, where the step-up match or a larger feed ratio sizes them.

[band35_p2]
sized = true

[band35_p5_v85]
refused = "rating"      # peak drain voltage at 0.8925 V against 3.0 V less its margin

[band35_p4_v75]
sized = true            # the highest supply that the 3.0 V rating allows at 3 % tolerance

[band35_p6]
sized = true

[band35_p8]
sized = true

[band45_p6]
sized = true

[wlan24_p3]
sized = true

[wlan24_p10]
refused = "coil_loss"   # about 5 ohm at 0.65 V: the match and the coils lose more than added power gains

[wlan52_p4]
sized = true

[wlan58_p2]
sized = true

[wlan58_p10]
refused = "coil_loss"   # at about 10 ohm the step-down match and the coils lose more than added power gains

