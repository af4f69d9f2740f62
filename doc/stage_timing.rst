Class-E stage bench timing
==========================

The class-E stage of PA35 is the cell pa35_switch fed from 0.7 V through a DC-feed inductor, with the series L0 and C0 from the drain to the load resistance R_E. The shunt capacitance of the network is the cell's own drain capacitance and MIM, so the bench adds none. We timed this stage outside signoff to get the first number for the tx bench budget of the design review (finding 10, which budgets 30 s for a tx run on one core).

Bench
-----

benches/classe_stage.sp is the deck and benches/time_stage.sh runs it.

- The load network is ideal and bench-level. LFEED is 50 nH with no series resistance, and L0, C0 and R_E are ideal elements taken from table [network] of design/pa35/sizing.toml.
- The gate is driven by an ideal pulse from 0 V to 2.5 V at 3.5 GHz, 50 % duty, 20 ps edges.
- The transient runs exactly 40 periods with a largest step of a 200th of a period and the Gear method, at tt.
- Idc is the mean supply current and Pout the mean power in R_E, both over the last 5 periods.
- Each run has its own folder (build/timing/stage), one ngspice thread, and runs under ``taskset -c 0``.

Results
-------

Runs of 2026-12-22 at commit 0bb059d, ngspice-45, the extracted netlist written by ``signoff extract signoff/pa35.toml pa35_switch`` at that commit.

==========================================  ===================  =======  ========  ========  ==========  =========
Netlist                                     hv_nmos, cmim, R, C  Periods  Wall (s)  User (s)  Pout (dBm)  Idc (mA)
==========================================  ===================  =======  ========  ========  ==========  =========
extracted with RC, run 1                    80, 1, 772, 9        40       11.53     11.45     10.05       14.24
extracted with RC, run 2                    80, 1, 772, 9        40       11.54     11.44     10.05       14.24
schematic, one instance per finger          80, 1, 0, 0          40       7.11      7.04      10.19       13.33
==========================================  ===================  =======  ========  ========  ==========  =========

Each row was made from the repository root by ``benches/time_stage.sh NETLIST`` with NETLIST build/extracted/pa35_switch.spice or design/pa35/pa35_switch.spice.

Findings
--------

- One extracted stage takes about 11.5 s of the 30 s budget on one core, which leaves about 18 s for the driver, the interstage and the spirals of the tx bench.
- The 80 device instances cost more than the 772 extracted resistors. An earlier run of the switch written as one ng=80 device (the schematic of commit 3804edf, with a 3.51 um MIM) took 0.3 s, so merging the fingers in our own extraction, as finding 10 plans, is the main lever.
- Repeated runs during the same session spread by up to 30 % in wall time while other jobs shared the machine.
- Runs of 160 periods (extracted) and 60 periods (schematic), made on the cell of commit ec6b53b with its 3.51 um MIM, put the means over periods 35 to 40 within 0.1 % of their final values, so 40 periods settle this stage.

Pout is above VDD times Idc (10.1 mW against 10.0 mW extracted). A longer copy of the deck that also averaged the power of the gate source, run on the cell of commit ec6b53b, showed the ideal gate drive delivering 14.7 mW into the extracted cell, part of which reaches the load through the gate-drain capacitance. These Pout figures are therefore not a drain efficiency. The tx bench must count the drive and feed the gate from a source of real impedance.
