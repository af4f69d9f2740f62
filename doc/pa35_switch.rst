pa35_switch
===========

pa35_switch is the class-E switch of PA35: 80 fingers of sg13_hv_nmos, 10 um wide at L = 0.45 um, with a cap_cmim from drain to VSS. ``make size`` sizes it from specs/pa35.toml and draws it into build/gds/pa35_switch.gds with our own generators (lipwend.layout). No kit PCell output is used.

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

The fingers share their diffusions, which are the least length that holds one contact column (0.38 um). Each gate is strapped in poly at both ends and contacted to a Metal1 island, and the islands are joined by a Metal2 bus on each side. The two buses meet in Metal2 columns beyond the diffusion ends. Drains run up in Metal1 under the top gate bus to a 3 um Metal1 and Metal2 bus. Sources run down to the bottom side of the substrate ring, which is a 3 um tap with Metal1 and Metal2 over it. The drain bus sits 1 um from the gate bus and from the ring to keep its coupling low, and source and drain strips carry no Metal2 over the fingers for the same reason. The MIM sits right of the ring, its bottom plate on the ring through a Metal1 to Metal5 stack and its top plate on a TopMetal1 riser from the drain bus.

The cell measures 73.0 um by 19.8 um (1441 um2).

Sizing
------

lipwend.size takes R_E and the shunt capacitance from the first-cut class-E network (Raab's values, R_E 24.65 ohm, shunt 338.8 fF at 3.5 GHz). The width puts the worst-corner Ron (ss_hot) at 0.9 of its limit, which leaves 0.35 ohm for wiring. The device figures come from ngspice sweeps of the fingers as drawn, with pre_layout=0 as in Magic's netlists. The sizing then draws the cell without MIM and runs Magic on it for the wiring capacitance of the drain (83.0 fF, 26.0 fF of it to the gate). The drawn MIM is the shunt less the device (290.2 fF at tt) and the wiring. Here the device and wiring already exceed the shunt by 10 %, within the +15 % window of the row, so one plate of the least size (1.15 um, 2.2 fF) stays in the cell as a trim.

Results
-------

signoff run signoff/pa35.toml at commit 0bb059d, extracted with RC (parasitics = "rc"), benches/switch.sp. ``make compare`` holds each figure against the sizing's prediction (capacitance within 5 %, Ron above the device by no more than the 0.35 ohm wiring allowance).

==========  ========  ============  ==========  ========  ============
Corner      Ron ohm   Cd(VDD) fF    Cd(0) fF    Idle mA   Ron wiring
==========  ========  ============  ==========  ========  ============
tt          2.428     377.8         415.4       41.8      0.347
ss_hot      3.465     387.1         430.8       27.3      0.347
ff_cold     1.853     370.7         407.7       62.2      0.347
ss_cold     2.056     382.3         416.7       35.1      0.347
ff_hot      3.046     374.0         418.5       44.0      0.347
limit       3.505     288.1-389.6   440.4       16
==========  ========  ============  ==========  ========  ============

Ron wiring is the extracted Ron less the sizing's device Ron at that corner.

- drc, lvs and pex pass. pex reports 171.2 fF and 772 resistors of wiring over all nets.
- The Ron and Cd rows pass at every corner with little room (1.1 % on Ron and 0.6 % on Cd at VDD, both at ss_hot). The first-cut network sets both, and the finite-Q_L network of the sizing engine will move them.
- The idle-current row misses at every corner. It measures the switch at the 1.25 V gate bias that the plan has dropped for the DC-restoring clamp, and stays in signoff/pending until the bias design replaces it.
- Magic's wiring resistance does not change with temperature, so the ss_hot Ron holds the wiring at its room-temperature value.
