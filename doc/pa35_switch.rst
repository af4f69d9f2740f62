pa35_switch
===========

pa35_switch is the class-E switch of PA35: 56 fingers of sg13_hv_nmos, 10 um wide at L = 0.45 um (560 um), with a cap_cmim from drain to VSS. ``make size`` sizes it from specs/pa35.toml and draws it into build/gds/pa35_switch.gds with our own generators (lipwend.layout). No kit PCell output is used. pa35_output places it under the coils of the output stage (doc/pa35_output.rst).

Ports
-----

=====  ======  =======================================================
Port   Layer   Description
=====  ======  =======================================================
D      Metal2  drain, label at the middle of the drain bus
G      Metal2  gate, stub out of the left side of the ring
VSS    Metal2  source and substrate, label at the middle of the source bus
=====  ======  =======================================================

Layout
------

The fingers share their diffusions, which are the least length that holds one contact column (0.38 um). Each gate is strapped in poly at both ends and contacted to a Metal1 island, and the islands are joined by a Metal2 bus on each side. The two buses meet in Metal2 columns beyond the diffusion ends. Drains run up in Metal1 under the top gate bus to a 3 um Metal1 and Metal2 bus. Sources run down to the bottom side of the substrate ring, which is a 3 um tap with Metal1 and Metal2 over it. The drain bus sits 1 um from the gate bus and from the ring to keep its coupling low, and source and drain strips carry no Metal2 over the fingers for the same reason. The MIM plates sit in a row right of the ring, their bottom plates on the ring through a Metal1 to Metal5 stack and their top plates on a TopMetal1 riser from the drain bus. A plate can be no taller than the ring beside it allows, 11.29 um for 10 um fingers, and the sizing finds that limit by drawing the cell.

The cell measures 70.9 um by 19.8 um (1400 um2, signoff figure pa35_switch.area_um2 of the signoff run of commit f1b021c).

Sizing
------

lipwend.size takes R_E (42.27 ohm) and the shunt capacitance (558.7 fF at 3.5 GHz) from the class-E network of lipwend.classe, solved at Q_L 2 with a feed of 2 R_E, the 1 nH supply route and the L-match to 50 ohm (doc/derivations.rst). The Ron limit allows 0.3 dB more conduction loss than a Ron of 0.1 R_E, with the network's own loss factor of 2.39 per unit of Ron / R_E, which gives 5.12 ohm. The width puts the worst-corner Ron (ss_hot) at 0.9 of that limit or below, which leaves 0.1 of it (0.51 ohm) for wiring. That asks for 541 um, which rounds up to an even count of 56 fingers. The device figures come from ngspice sweeps of the fingers as drawn, with pre_layout=0 as in Magic's netlists.

The sizing then draws the cell without MIM and runs Magic on it for the wiring capacitance of the drain (58.2 fF). The feed coil's drain end adds 61.4 fF of oxide capacitance from outside the cell. The drawn MIM is the shunt less the device (203.1 fF at tt), the wiring and the feed coil, which gives two plates of 8.82 um (236.2 fF). The Cd rows are the class-E shunt +/- 15 % less the same 61.4 fF, because the switch bench sees the cell alone.

The first cut of commit 0bb059d sized from Raab's ideal values (R_E 24.65 ohm, shunt 338.8 fF) and needed 80 fingers. Commit b95a213 sized 52 fingers in the network at Q_L 5 (R_E 44.94 ohm, shunt 481.7 fF, loss factor 2.47) with two MIM plates of 8.87 um. The output stage with its drawn coils needed the lower Q_L of 2 (doc/pa35_output.rst), which lowers R_E to 42.27 ohm and so widens the switch to 560 um.

Results
-------

signoff run signoff/pa35.toml at commit f1b021c, extracted with RC (parasitics = "rc"), benches/switch.sp. ``lipwend compare`` on the values of that run holds each figure against the sizing's prediction (capacitance within 5 %, Ron above the device by no more than the 0.51 ohm wiring allowance), and every figure passes.

==========  ========  ============  ==========  ========  ============
Corner      Ron ohm   Cd(VDD) fF    Cd(0) fF    Idle mA   Ron wiring
==========  ========  ============  ==========  ========  ============
tt          3.352     504.3         530.7       29.4      0.379
ss_hot      4.833     534.1         564.7       19.1      0.379
ff_cold     2.530     476.2         502.1       43.8      0.379
ss_cold     2.820     530.6         554.7       24.6      0.378
ff_hot      4.234     478.6         509.8       30.9      0.379
limit       5.122     413.5-581.1   664.9       16
==========  ========  ============  ==========  ========  ============

Ron wiring is the extracted Ron less the sizing's device Ron at that corner.

- drc, lvs and pex pass. pex reports 127.5 fF and 617 resistors of wiring over all nets.
- The Ron and Cd rows pass at every corner, with 5.6 % of room on Ron and 8.1 % on Cd at VDD, both at ss_hot.
- The idle-current row misses at every corner. It measures the switch at the 1.25 V gate bias that the plan has dropped for the DC-restoring clamp, and stays in signoff/pending until the bias design replaces it.
- Magic's wiring resistance does not change with temperature, so the ss_hot Ron holds the wiring at its room-temperature value.
