pa35_bias
=========

pa35_bias holds the bias of PA35: a common-centroid sg13_lv_nmos mirror that takes the reference current at IBIAS, and the clamp that DC-restores the switch gate. The reference units are diode-connected at IBIAS. The mirror's gate line reaches the driver's VB through an rppd, so the 108 um driver is the mirror's 1:4.5 output. The clamp's thin-oxide units are the mirror's second output, with their gate on VC through a second rppd and a MIM to VSS. They sink the switch gate G through an sg13_hv_nmos cascode whose gate is on VDD, so the thin-oxide drain X stays near VSS while G swings to 2 V.

With no RF, G sits at VSS through the clamp and the switch draws only leakage. With RF, the clamp conducts hard only when G falls below VSS, so the gate's negative peak sits a few hundred millivolts under VSS and the mean gate level follows the drive. While G is high, the clamp sinks its mirrored current, which is the bleed that lets the gate level fall when the drive falls.

``lipwend bias`` (lipwend.bias, run by ``make size`` after the driver) sizes the cell into design/pa35/bias.toml, design/pa35/pa35_bias.spice and the bench load design/pa35/bias_load.spice, and writes bias_iset and bias_ratio into bench_params.spice. lipwend.layout.bias draws it with the mirror of lipwend.layout.mirror into build/gds/pa35_bias.gds. The cell measures 9,416 um2 (signoff figure pa35_bias.area_um2, signoff run of commit b7ab531).

Ports
-----

=====  =========  ===============================================================================
Port   Layer      Description
=====  =========  ===============================================================================
IBIAS  TopMetal1  reference current into the diode-connected reference units, 8.44 uA
VB     TopMetal1  driver gate bias, to pa35_driver's VB (decoupled by the driver's own MIMs)
G      TopMetal2  switch gate, the cascode's drain
VDD    TopMetal2  cascode gate
VSS    Metal5     ground, guard rings and MIM bottom plates
=====  =========  ===============================================================================

X (thin-oxide drain) and VC (clamp gate) carry text labels for probes.

Elements
--------

Values of design/pa35/bias.toml.

==========  ============  ============  =============================================  ======================
Instance    Device        Nets          Drawn                                          Value
==========  ============  ============  =============================================  ======================
XR1-6       sg13_lv_nmos  IBIAS IBIAS   6 units of 2 fingers of 2 um, L 0.13 um        24 um
XC1-200     sg13_lv_nmos  X VC          200 units of 2 fingers of 2 um, L 0.13 um      800 um
XK1-96      sg13_hv_nmos  G VDD X       96 fingers of 5 um, L 0.45 um                  480 um
XRB         rppd          IBIAS VB      w 1 um, l 20 um                                5.21 kohm
XRC         rppd          IBIAS VC      w 1 um, l 20 um                                5.21 kohm
XCC1-4      cap_cmim      VC VSS        4 plates of 18.2 um                            2.00 pF
==========  ============  ============  =============================================  ======================

The mirror places the reference and clamp units in four rows, each label's centroid on the array's centre, with a dummy unit at each end of each row and a p+ guard ring round the array (lipwend.layout.mirror.centroid_rows).

Sizing
------

IBIAS must stay at or under 0.5 V at ss_cold, so that a PMOS source on the 0.665 V supply stays in saturation (architecture, IBIAS port). ``lipwend bias`` sweeps the reference diode as drawn at every corner from 0.05 to 9.9 uA/um and takes the greatest density that holds the pin at 0.48 V (0.5 V less a 20 mV margin, specs/pa35.toml [bias]) at every corner. ss_cold binds, at 0.352 uA/um, which gives IBIAS 8.44 uA into 24 um. The pin then sits at 0.372 V at tt and 0.235 V at ff_hot. The clamp's width and the cascode come from the study below.

The mirror holds the driver at the reference density, so the driver's gate sits at the pin voltage. That is 0.372 V at tt, where the driver was sized at 0.5 V (specs/pa35.toml [driver]). On the driver bench with VB at 0.372 V in place of 0.5 V, the drive into the interstage falls from 0.60 mW to 0.20 mW at tt and the driver's DC power from 2.64 mW to 1.20 mW (``signoff sim signoff/pa35.toml driver_tx --corner tt`` with driver_vb edited, not committed). The driver rows of signoff/pa35.toml still run at the sizing's 0.5 V.

Bias bench
----------

benches/bias.sp runs an operating point with no RF: pa35_bias with the driver and the switch as schematic copies (bias_load.spice), the driver's RFIN on 50 ohm through 100 nF, and IBIAS from an sg13_lv_pmos 1:1 mirror on VDD fed by bias_iset, so that a pin voltage that starves the PMOS shows as lost current. lipwend.biasbench prints the figures.

Signoff run of commit b7ab531, on Magic's extraction of pa35_bias:

=======================  =======  =======  =======  =======  =======  ===========
Figure                   tt       ss_hot   ff_cold  ss_cold  ff_hot   Limit
=======================  =======  =======  =======  =======  =======  ===========
IBIAS pin (V)            0.372    0.354    0.367    0.480    0.235    0.5 max
IBIAS delivered (uA)     8.410    8.411    8.426    8.303    8.478
driver quiescent (uA)    60.7     58.7     64.4     48.5     77.1
mirror error (%)         +60.4    +55.2    +69.8    +29.9    +102.2
switch idle (mA)         2e-8     2.4e-6   4e-10    1e-11    4.0e-5   16 max
VDD idle (mA)            0.0607   0.0587   0.0644   0.0485   0.0772   3 max
=======================  =======  =======  =======  =======  =======  ===========

The 40 fixed-seed mismatch samples at tt give IBIAS 0.367 to 0.376 V, driver quiescent current and VDD idle current 53.8 to 68.0 uA, and mirror error +42.0 to +79.4 % (sigma 9.4 %). At ss_cold the pin runs from 0.474 to 0.483 V. The rows bias_ibias_v, switch_idle_ma and bias_vdd_idle_ma are met at all five corners and in every sample. switch_idle_ma moved here from the switch bench with its 16 mA limit. With the clamp the switch gate sits 1 to 6 nV above VSS.

The mirror error is systematic. The reference diode sits at Vds = Vgs (0.24 to 0.48 V) while the driver sits at VDD, and at L 0.13 um the drain-induced barrier lowering raises the driver's current by 1.3 to 2.0 times. The error has no row, because neither the specification nor the plan gives a limit for it, and the driver's quiescent current of 49 to 77 uA stays far under the 3 mA idle budget.

Clamp study
-----------

The clamp was chosen by tools/clamp_study.py (lipwend.clampstudy). Each run places pa35_bias at the committed sizing, with the clamp width changed, on the gate of pa35_output's schematic with its coils, a 1 nH supply route and 50 ohm at RFOUT. An ideal 3.5 GHz sine of 1.6 V through 5 ohm and C6 (7.50 pF, design/pa35/interstage.toml) drives the gate, which then swings 2.3 to 2.5 V peak to peak, the sizing's drive. IBIAS is an ideal 8.44 uA here, because the PMOS source of the bias bench delivers within 1.6 % of it. Every run starts from its own operating point with no .ic (a .nodeset on the bias nodes helps the solver only).

The single-tone run holds -3 dBm for 200 periods, steps down 7 dB to -10 dBm for 500, steps back for 200 and stops the RF for 300. A second run drives two tones 35 MHz apart (a 100-period beat) for 400 periods with the same peak envelope. Figures are per period, on a uniform grid of 64 points:

- gate low, high and mean, X peak (the thin-oxide clamp's largest Vds), Vgd peak (switch drain less gate), Pout at f0 and supply current, over the last 10 periods before RF stops,
- settle: periods from the operating point until the gate's mean level stays within 5 mV of its last value, down and up the same after each step, tau the time to 1/e of the step down,
- RF off: the largest per-period supply current after RF stops (the switch's current, with the feed coil's ringing), and the periods until it stays under 1 mA,
- two-tone: the highest per-period negative peak over the last beat (floor) and the swing of the per-period mean level against the single tone's mean level, which an ideal follower would swing through in full (tracking 1).

Runs: ``tools/clamp_study.py --units 50,100,200,400 --workers 6`` at commit 0b07059 (cascode 48 fingers), the same with ``--units 200 --cascode 96,192 --corner tt --corner ss_cold`` on the tree that became commit 211ec2b, and ``--units 200 --cascode 96`` at commit b7ab531. doc/clamp_study.md holds every run's row, printed with ``--reuse --table`` at commit 8853970. The chosen clamp, 200 units (800 um) under 96 cascode fingers (480 um):

=======  ======  =====  =====  =====  =====  =====  ======  ======  =======  ======  ========  =====  ========
Corner   Pout    Gate   Gate   Gate   X      Vgd    Settle  Down    Tau      Up      RF off    Floor  Tracking
         dBm     low V  high   mean   peak   peak   per.    per.    ns       per.    mA/per.   V
=======  ======  =====  =====  =====  =====  =====  ======  ======  =======  ======  ========  =====  ========
tt       7.32    -0.40  1.99   0.81   0.22   2.07   32      126     16.6     28      8.8/40    0.60   0.34
ss_hot   5.31    -0.37  2.04   0.85   0.13   1.87   48      160     20.3     47      6.7/47    0.65   0.29
ff_cold  9.15    -0.44  1.93   0.76   0.36   2.25   32      88      11.1     23      11.5/32   0.49   0.45
ss_cold  6.42    -0.38  2.06   0.86   0.11   2.03   42      339     47.1     41      6.2/159   0.76   0.15
ff_hot   7.88    -0.44  1.91   0.74   0.37   2.09   36      73      8.3      27      11.0/27   0.39   0.56
=======  ======  =====  =====  =====  =====  =====  ======  ======  =======  ======  ========  =====  ========

As a second method for the power, the time average of v(RFOUT) squared over 50 ohm in the same 10 periods gives 7.353 dBm at tt (200 units, 48 cascode fingers) against the DFT's 7.349 dBm, the harmonics making the difference.

The clamp's width sets the trade, with 48 cascode fingers, worst corner of each figure:

=====  =============  ==========  ==========  ============  ==========  ==============
Units  Pout ss_hot    Gate low    X peak      Slowest tau   RF off tt   Tracking
       dBm            V           V           ns            periods
=====  =============  ==========  ==========  ============  ==========  ==============
50     5.58           -0.38       0.41        88.3          236         0.06 to 0.16
100    5.50           -0.43       0.36        80.6          105         0.08 to 0.31
200    5.41           -0.48       0.30        55.4          44          0.13 to 0.53
400    5.32           -0.56       0.24        37.7          20          0.17 to 0.78
=====  =============  ==========  ==========  ============  ==========  ==============

A wider clamp bleeds more, so the gate level falls faster after a step or when RF stops, and follows the two-tone envelope more closely. The same bleed must be returned by a deeper negative peak, which lowers the gate's high level and costs Pout. We take 200 units: against 50 they cost 0.17 dB at ss_hot, cut the slowest time constant from 88 to 55 ns and the tail after RF stops at tt from 236 to 44 periods, and hold the negative peak within -0.48 V. 400 units gain 18 ns on the slowest time constant for 0.09 dB more and a peak at -0.56 V.

The reference density is not free. B3 holds it at 0.35 uA/um, so the bleed can only grow with the clamp's width. At ss_cold the cascode, whose gate is on VDD, sits deep under its threshold at -40 C and holds X within 3 mV of VSS, so the clamp units barely conduct. With the gate held at 0.8 V the clamp path sinks 97 to 236 uA at the other corners but 12 uA at ss_cold (operating point, 48 fingers), 21 uA with 96 fingers and 36 uA with 192. The cascode's width therefore sets the slowest figures:

========  ===========  ===========  ===========  ============  ==============
Cascode   Pout tt      Pout ss_hot  Pout ss_cold Tau ss_cold   RF off ss_cold
fingers   dBm          dBm          dBm          ns            periods
========  ===========  ===========  ===========  ============  ==============
48        7.35         5.41         6.49         55.4          > 300 (1.16 mA)
96        7.32         5.31         6.42         47.1          159
192       7.20         not run      6.29         45.7          73
========  ===========  ===========  ===========  ============  ==============

We take 96 fingers (480 um): the tail at ss_cold falls from more than 300 periods to 159 for 0.1 dB at ss_hot, where a wider cascode's drain adds load to the gate. Without the MIM on VC the clamp's gate is kicked by +-90 mV at f0, which deepened the negative peak by about 60 mV (a first set of runs at tt before the sizing, at a reference density of 0.7 uA/um, not committed).

- B1. The thin-oxide drain X peaks at 0.11 to 0.37 V over the five corners, against the 1.6 V rating, while the gate rises to 1.91 to 2.06 V.
- B2. No width lets the gate follow the two-tone envelope. With the chosen clamp the mean level swings through 15 to 56 % of what an ideal follower would, and the gate's floor stays 0.39 to 0.76 V above VSS at the envelope's null, where the switch then conducts. The step down to -10 dBm recovers in 73 to 339 periods. Following the envelope would need about 1 mA of bleed (about 10 pF of C6 and gate through 0.8 V in a quarter beat of 7 ns), several times the clamp's 0.1 to 0.24 mA, and that drive power is not in the budget.
- Settling. From the operating point the gate level settles in 32 to 48 periods. The slowest time constant is 47.1 ns (165 periods) at ss_cold, so the tx bench's settle windows must be at least 170 periods (48.6 ns) each.

Settle detector
---------------

lipwend.settle is the detector that the tx bench will use. It accepts a run only when the switch gate's mean level, the driver gate's mean level and the output power at f0 have each settled over the last two consecutive windows, within 5 mV, 2 mV and 0.05 dB. Each window is a whole number of periods and at least as long as the slowest time constant that the study finds, else the call fails. The driver bias resistor's mean current is not tested, because the gate draws no DC and that current tends to zero. tests/test_settle.py holds each bound just inside and just past, a level decaying to zero that settles on its absolute bound, a drift of 0.3 mV a period that 5-period windows would pass and 50-period windows refuse, a waveform too short for two windows, garbled and missing data, and the power of a sine against its hand value.

Open points
-----------

- The gate does not follow the two-tone envelope and recovers slowly from a step down (finding B2). The bleed is the reference density times the clamp's width, and B3 holds the density. At ss_cold the cascode, with its gate on VDD at -40 C, limits the bleed further, and the switch still draws 1 mA 159 periods after RF stops. A bleed that follows a 35 MHz envelope would cost about 1 mW of drive.
- The driver's gate sits at the pin voltage, 0.372 V at tt, while the driver was sized and is benched at 0.5 V on VB. At the mirror's bias its drive into the interstage falls to a third. The driver sizing should take the mirror's bias at each corner.
- The interstage study, the driver's bench load (driver_load.spice) and the optimiser still hold the switch gate at a fixed 1.25 V through 10 kohm or drive it with a fixed sine. With the clamp the gate's mean level is 0.73 to 0.87 V at the sizing's drive, and it moves with the drive.
- The tx bench's settle windows must be at least 170 periods (48.6 ns), which its CI time must allow.
- The clamp study runs the output stage at schematic level with an ideal IBIAS and an ideal sine drive. The tx bench of the macro will give the same figures with the driver and the interstage in place.
