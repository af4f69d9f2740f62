# two corners; Ron wiring allowance 0.1 * 3.5 = 0.35 ohm
[network]
f0_hz = 3.5e9

[limits]
ron_max_ohm = 3.5

[predicted.tt]
ron_ohm = 2.0
cd0_ff = 330.0
cdvdd_ff = 300.0

[predicted.ss_hot]
ron_ohm = 3.0
cd0_ff = 340.0
cdvdd_ff = 310.0
