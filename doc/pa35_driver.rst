pa35_driver
===========

pa35_driver is the class-F driver of PA35. The 50 ohm input reaches the gate of a common-source sg13_lv_nmos through a series coil, with a shunt MIM at the gate and the gate bias fed from VB through an rppd resistor. The drain is fed from VDD by a coil with its decap and carries two series traps to VSS, one at 2f0 and one at 4f0, with a pole between them that the trap rule places at 3f0 on the drain's own capacitance and feed. The drain drives the interstage (C5, L6, C6 of the predistortion study) and the switch gate behind it.

``lipwend driver`` (lipwend.driver, run by ``make size``) sizes the cell into design/pa35/driver.toml, design/pa35/pa35_driver.spice and design/pa35/driver_load.spice, and lipwend.layout.driver draws it into build/gds/pa35_driver.gds. The cell measures 760.5 um by 361.5 um (274,940 um2, signoff figure pa35_driver.area_um2 of the signoff run of commit 5df1e1c).

Ports
-----

=====  =========  ==============================================================
Port   Layer      Description
=====  =========  ==============================================================
RFIN   TopMetal2  input from the 50 ohm source, on the input coil's lead
VB     TopMetal1  gate bias from the bias mirror, on the riser to the VB decap
D      TopMetal2  driver drain, to C5 of the interstage, on the drain bar
VDD    TopMetal2  supply, on the riser from the feed coil to its decap
VSS    Metal5     ground, the rail along the bottom of the device band
=====  =========  ==============================================================

The gate G and the trap nodes TA and TB carry text labels, and the tx bench probes G. RFIN needs a DC block ahead of it. The benches place an ideal 100 nF there, and the macro must draw one (see Open points).

Elements
--------

Values of design/pa35/driver.toml (run of ``make size`` at commit 5df1e1c).

==========  ============  ===========  ==========================================  ==========================
Instance    Device        Nets         Drawn                                       Value
==========  ============  ===========  ==========================================  ==========================
XM1-54      sg13_lv_nmos  D G VSS      54 fingers of 2 um, L 0.13 um               108 um, bias 0.5 V
XLIN        inductor2     RFIN G       15.5/2/115.06 um, 4 turns, outer 251.1 um   3.572 nH
XCIN1       cap_cmim      G VSS        1 plate of 9.08 um                          125.2 fF
XRB         rppd          VB G         w 2 um, l 0.985 um                          162.3 ohm
XCB1-5      cap_cmim      VB VSS       5 plates of 19.29 um                        2.81 pF
XLFEED      inductor2     VDD D        15.5/2/238.08 um, 2 turns, outer 304.1 um   2.141 nH
XCD1-17     cap_cmim      VDD VSS      17 plates of 19.41 um                       9.66 pF
XLTA        inductor2     D TA         10/2/116.34 um, 2 turns, outer 160.3 um     1.000 nH
XCTA1       cap_cmim      TA VSS       1 plate of 17.89 um                         482.8 fF
XLTB        inductor2     D TB         6.5/2/75.57 um, 2 turns, outer 105.6 um     0.645 nH
XCTB1       cap_cmim      TB VSS       1 plate of 10.95 um                         181.5 fF
==========  ============  ===========  ==========================================  ==========================

Sizing
------

The sizing takes the drive that the interstage needs from design/pa35/interstage.toml: 9.01 mW into 26.76 + j3.50 ohm at f0 (for the switch gate fitted inside the sizing's ideal passives; behind the drawn pa35_output at the same bias the gate is larger and lossier, and the interstage does not lift the drain swing), which asks a drain amplitude of 0.700 V, the class-F limit 4/pi (VDD - knee) at 0.7 V. A class-F half sine of current then peaks at 51.5 mA.

- Width. Drain current per um at Vgs = bias + gate amplitude and Vds = knee is swept at the five corners. The width ladder runs from 20 fingers up in 12 % steps. At each width the gate admittance is simulated over the band at all five corners with driver_load on the drain, and the input match is solved for S11 at or below the specification's -10 dB less a 2 dB margin. A wider driver loads the match with more gate capacitance, so the band allows a smaller bias resistor and the gate amplitude falls. The narrowest width that reaches the peak current at its weakest corner is taken, or failing that the width that delivers the most. For PA35 none reaches it, and 54 fingers deliver 8.6 mA at ss_hot.
- Traps. L1 is 1 nH (specs/pa35.toml, [driver]). The trap rule of lipwend.classf places the 3f0 pole on the whole drain, with the device's drain capacitance and the feed across the pair, which sets L2 and the feed. It leaves out the coils' oxide, the drawn wiring and the load on D (Open points). Each trap coil is the least coil that reaches the Q floor at its own harmonic, and its MIM is solved from the drawn coil's L less half its oxide capacitance.
- Match. The closed-form L-match (shunt C at the gate for a parallel resistance above 50 ohm, at RFIN for a series resistance below it) starts a Newton solution that holds the coil's loss and oxide capacitance. The coil is drawn and the solution repeated until they agree. The match is then solved again on the gate admittance of the schematic cell as drawn, and the cell's input impedance is simulated at all five corners as the last check.
- Refusals. A trap rule with coincident or inverted harmonics, a bias outside the sg13_lv_nmos model's 0 to 1.6 V, a gate peak above VGS_MAX and a match that cannot hold the band are refused with the quantity named, and nothing is written (tests/test_driver.py).

The bias was tried at 0.6 V and 0.7 V as well. At 0.6 V no input coil of the width range reaches the Q floor at the solved L, and at 0.7 V no drawn match holds the band. The committed bias is 0.5 V, near threshold.

Benches
-------

Both benches load D with driver_load (design/pa35/driver_load.spice): the interstage with ideal C5 and C6, L6 as its spiral, the switch gate, and pa35_output's schematic with its 50 ohm load. An ideal source holds the switch gate at 1.25 V through 10 kohm. pa35_bias does not clamp it here. This load is at schematic level.

- driver_sp (benches/driver_sp.sp): S11 at RFIN over 101 points from 3.3 to 3.8 GHz at the quiescent point, VB and VDD ideal.
- driver_tx (benches/driver_tx.sp): a 50 ohm source with -3 dBm available, VDD through the sizing's 1 nH route, 60 periods, figures over the last 10. The post step (lipwend.driverbench) takes the drain's harmonics over whole periods and refuses a run whose last two windows differ by more than 0.01 dB. The bench also prints switch_bias_mw and driver_bias_mw, the mean power of the two held sources that stand in for pa35_bias: the one that holds the switch gate and the one on VB.
- driver_pole (benches/driver_pole.sp): the impedance at D from 1 to 16 GHz at rest, with the drain loaded as the macro loads it. The extracted pa35_driver drives design/pa35/interstage.spice (C5 and C6 as cap_cmim plates, L6 as its spiral), the extracted pa35_output sits behind it with 50 ohm at RFOUT, and pa35_bias sets VB from 8.44 uA into IBIAS and clamps the switch gate. RFIN sees 50 ohm behind 100 nF and VDD comes through the 1 nH route. The post step finds the least abs Z near 2f0 and 4f0 and the greatest between them, each refined on a parabola, and abs Z at 3f0 against f0.

Results
-------

Signoff run of commit 5df1e1c on our extracted netlist (build/own/pa35_driver.spice). drc, lvs and pex pass for pa35_driver, and the verdict is SIGNOFF OPEN.

=================  ======  ======  =======  =======  ======  ===========
Row                tt      ss_hot  ff_cold  ss_cold  ff_hot  Limit
=================  ======  ======  =======  =======  ======  ===========
S11 worst (dB)     -16.80  -18.55  -13.56   -19.70   -11.80  -10 max
Peak Vds (V)       0.886   0.803   0.999    0.830    0.948   1.6 max
Peak Vdg (V)       0.782   0.676   0.890    0.735    0.829   1.6 max
2f0 (dBc)          -23.72  -20.38  -21.62   -20.98   -22.31  -20 max
4f0 (dBc)          -44.12  -42.28  -43.79   -41.95   -44.12  -20 max
DC power (mW)      2.636   2.100   3.374    1.632    4.086   6.6 max
Power at f0 (mW)   0.596   0.323   0.929    0.364    0.893   9.01 min
Drain eff. (%)     22.6    15.4    27.5     22.3     21.9
=================  ======  ======  =======  =======  ======  ===========

Drain efficiency is the power at f0 into the interstage over the driver's DC power. The power row stands in signoff/pending. The driver delivers 4 to 10 % of the drive that the interstage was sized for, so the switch gate will swing far less than the 2.5 V peak to peak that the output stage's figures assume.

No PAE follows from these figures. The output stage's Pout and DC power (doc/pa35_output.rst) come from an ideal 0 to 2.5 V gate pulse that puts 23 to 26 mW into the switch gate, and no driver here delivers that drive. A PAE from the output stage's figures and this driver's DC power would leave the gate drive out. PAE waits for the tx bench, which drives the switch gate from the driver and counts the drive.

Second methods (tools/driver_second_method.py --root /tmp/drv/second, on the same extracted netlist):

- S11 from an .ac input impedance at the .sp bench's worst frequency of each corner agrees with the bench to 1e-4 dB at all five corners.
- The drain's 2f0 and 4f0 over the last 20 periods agree with the bench's 10 periods to 0.002 dB.

Open points
-----------

- The drive. The interstage asks 9.01 mW at f0 from a driver that -3 dBm must drive through a match that holds S11 over 3.3 to 3.8 GHz. Either the interstage must present a higher impedance (the predistortion issue's lift of 1.785 into the 2.8 pF switch gate sets it) or the driver needs gain that one stage with this match cannot give.
- Area. The cell takes 274,940 um2 against a 400,000 um2 box for the whole macro, with the output stage at 186,240 um2. The four coils set it. The driver was not sized for area.
- The RFIN DC block is not drawn.
- The 2f0 row holds by 0.38 dB at ss_hot.
- The loaded drain's pole. On driver_pole the pole lies at 2.47 f0 (ss_hot) to 2.64 f0 (ff_hot) and abs Z(3f0) / abs Z(f0) is 0.65 to 0.99 (signoff sim of driver_pole at commit 3cf45cb), against rows of 2.85 to 3.15 f0 and at least 2. Both rows stand in signoff/pending. Placing the pole needs L1 below 0.715 nH (doc/derivations.rst, Load and wiring on the drain). The sizings that did so cost at least 20 % of the power into the interstage at their worst corner, so the traps are unchanged.
