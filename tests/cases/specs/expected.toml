# Outcome of each case: sized = true, or refused = a word that the sizing's one-line refusal must contain.
# R_E lies above 50 ohm in band35_p2, wlan24_p3, wlan52_p4 and wlan58_p2, which only the step-up match sizes.

[band35_p2]
sized = true

[band35_p5_v85]
refused = "rating"      # peak drain voltage at 0.8925 V against 3.0 V less its margin

[band35_p6]
sized = true

[band35_p8]
sized = true

[band45_p6]
sized = true

[wlan24_p3]
sized = true

[wlan24_p10]
sized = true

[wlan52_p4]
sized = true

[wlan58_p2]
sized = true

[wlan58_p10]
sized = true

[wlan58_p15]
refused = "reaches Q"   # the 0.24 nH feed coil reaches Q 11.16 at ss_hot, under the floor of 12
