PA35 design review
==================

The table keeps every finding of the PA35 design review, the cases of the second review of the plan (issue 7), the findings of the review of the gate-bias change and finding E4 of the review of the work items, with the test or run that covers each now. A part that is not built yet is named with the part that will cover it.

Findings of the design review
-----------------------------

==  =========================================================  ========  ==================================================  ===========================================================
#   Finding                                                    Severity  Fix                                                 Covered by
==  =========================================================  ========  ==================================================  ===========================================================
1   Coils couple at k of about 0.05 at one diameter            high      Neumann sum, placer rule, K lines                   Neumann sum against Maxwell's coaxial loops and two dipoles (tests/test_spiral.py); coupling file of every pair at abs(k) >= 0.005 (tests/test_ownextract.py); placer rule abs(k) <= 0.02 in lipwend.layout.output.coil_pitch at the least pitch (tests/test_output_sizing.py), 0.0197 in pa35_output; K lines refused by signoff, so listed as the tool row coupling:pa35_output in signoff/pending; ``make output`` runs the stage with the K line (doc/spiral_model.rst)
2   Area budget did not close                                  high      coils sized per L, packed by the coupling rule      optimiser (lipwend.optimize, lipwend.stageopt) with the box of the drawn pa35_output as objective; with current crowding the power-based sizing gave 256,880 um2 and the optimiser's point 186,240 um2 (signoff figure pa35_output.area_um2, doc/optimizer_benchmark.rst); pa35_driver adds 274,940 um2 (doc/pa35_driver.rst), so the two cells alone exceed the 400,000 um2 box; macro box pa35.area_um2 not drawn (pending)
3   Pout had no corner allowance                               high      8.5 dBm at tt, all five corners                     loss_margin_db 3.5 in specs/pa35.toml; switch width set at the worst-Ron corner (tests/test_size.py); Ron on the extracted cell at all five corners (switch_ron_ohm); class-E stage on the extracted switch at five corners, 8.47 dBm at ss_hot with ideal passives (doc/classe_stage.rst); the stage with its coils, 5.47 dBm at ss_hot on our extracted netlist (signoff row output_pout_dbm, signoff run of commit f1b021c, doc/pa35_output.rst); tx bench not built
4   Inner nets unlabelled                                      high      labels on probed nets, extract fails without them   pa35_switch labels D, G and VSS on metal (tests/test_layout.py); the sizing's Magic run fails on an unlabelled drain (tests/test_magicrun.py); macro and its inner labels not built
5   Open coil could sign off                                   high      turns as pieces, coil check, via fault              coils drawn turn by turn, every turn its own piece (tests/test_coil.py); coil check in lipwend extract (tests/test_coilcheck.py: open, short, resistance just past 10 %); fault crossover_via_deleted caught by signoff's faults check (signoff run of commit f1b021c)
6   Planted faults could crash instead of failing              high      realised geometry into the schematic                the schematic writer takes w, s, d and nr_r from the generator's drawn coil (lipwend.size.design_coils uses lipwend.layout.coil.drawn, tests/test_output_sizing.py); the geometry check of lipwend extract reports a mismatch without stopping (tests/test_ownextract.py); fault spiral_turn_dropped still pending, to land with the input coil; the other faults stand in signoff/pending
7   Spiral oxide capacitance counted twice                     medium    cox switch, 0 in the extracted netlist              cox=0 in our extracted netlist, the oxide capacitance as explicit capacitors (lipwend.ownextract); terminal capacitance within 5 % between schematic and extracted (tests/test_ownextract.py)
8   Feed spirals had no RF ground                              medium    decap at the cold end, 1 nH on VDD in tx            decap of ten times the feed admittance and the 1 nH route solved inside the class-E network (lipwend.classe, tests/test_classe.py); stage bench feeds VDD through 1 nH (doc/classe_stage.rst); tx bench and the 2 nH crossing not built
9   Switch Vgd reaches about 3.2 V                             medium    gate 0 to 2.5 V, vgd stretch rows                   gate_high_v 2.5 V in specs/pa35.toml, below the 3.0 V rating (tests/test_spec.py, case just past); tx bench not built
10  CI time                                                    medium    merged fingers, .ic, timed tx run                   class-E stage on the extracted switch, 40 periods, 8.0 s to 8.4 s on one core (doc/stage_timing.rst); pa35_output with its coils on our netlist, 40 periods, 25.4 s at tt on one core (one run of benches/output.sp at commit 27c28a8); merged fingers not built
11  Optimiser could not converge                               medium    closed forms set every L and C                      class-E network solved exactly for every L and C of the stage and checked against ngspice with an ideal switch (tests/test_classe.py, tests/test_stagebench.py); class-F trap rule checked in .ac (tests/test_classf.py); the optimiser finds a hand-known constrained minimum at a fixed seed, the same twice, and keeps its count exactly (tests/test_optimize.py); on the output stage it met every row at five corners on the schematic in 235 simulations, but a random search of 2,500 found a box 0.668 times its own, so at that budget it has not converged (doc/optimizer_benchmark.rst)
12  VDB_MAX 1.6 V of the hv card against 2.5 V drain peak      low       vdb_peak_main_v printed, kit discrepancy            not built: tx bench
13  Two-tone reference cannot be built inside a bench          low       second cell pa35_plain                              not built: twotone bench and pa35_plain
14  Loaded driver drain's pole at 2.47 to 2.64 f0              low       loaded trap rule, not taken                         driver_pole rows pending; rule in lipwend.classf (tests/test_classf.py); its sizings lost 20 to 53 % of driver_pload_mw
==  =========================================================  ========  ==================================================  ===========================================================

Cases of the second review (issue 7)
------------------------------------

1. The IBIAS pin must sit at 1.25 V or more to set the switch gate bias, which the 0.7 V supply cannot give. The switch gate is now DC-restored by the clamp of pa35_bias, and the mirror biases only the driver and the clamp, so IBIAS sits at 0.235 to 0.480 V over the five corners (doc/pa35_bias.rst). The bias bench drives IBIAS from an sg13_lv_pmos mirror on VDD, which delivers 8.30 uA of the 8.44 uA set at ss_cold, and row bias_ibias_v holds the pin at or under 0.5 V at five corners and in 40 samples at tt and at ss_cold (signoff run of commit b7ab531). PAE counting the IBIAS power waits for the tx bench.
2. RF routes of 100 to 200 um carry 0.1 to 0.2 nH that no netlist holds. Not built yet: the router must report series L and R of each RF route and its return, for the sizing simulations and the extracted netlist.
3. The spiral loss model had no current crowding, and no independent check of R at f0. Crowding is now in lipwend.spiral and models/spiral.lib, with Kuhn and Ibrahim's critical frequency as its scale and a form fitted to our multi-filament solution (lipwend.filaments), because their square law gave 4 times the filaments' R at 14 GHz. tests/test_filaments.py holds the model within 15 % of the filaments at 3.5 and 14 GHz on the two coils of the optimiser's design, which the fit did not see (5.7 % at most), and on two fitted ones, and tests/test_spiral.py solves the form by hand at one coil (doc/spiral_model.rst). The case was right: with crowding no output coil of 12 um or less reaches Q 12 at ss_hot, and the coils that do made pa35_output 94 % larger.
4. Forced start voltages on bias nodes hide bias errors. The tx bench is not built yet. Its settle detector is (lipwend.settle, tests/test_settle.py): it accepts a run only when the switch gate's and the driver gate's mean levels and the output power have settled over two windows, each at least as long as the slowest time constant of the clamp study. The bias resistor's current is not used (finding E4). The clamp study itself starts every run from the operating point with no .ic.
5. With no RF the switch at the 1.25 V gate bias conducts. Confirmed on the schematic by the switch bench (signoff run of commit 0359558, 28 mA at the least and 64 mA at ff_cold) and on the extracted cell (signoff run of commit 0bb059d, 27 mA at ss_hot and 62 mA at ff_cold, 800 um), against the main stage's budget of 16 mA. The 520 um cell of commit b95a213 draws 17.8 mA at ss_hot and 40.7 mA at ff_cold. The 560 um cell draws 19.1 mA at ss_hot and 43.8 mA at ff_cold (signoff run of commit f1b021c). The clamp of pa35_bias replaces that bias. Row switch_idle_ma now runs on the bias bench with its 16 mA limit, with no RF and the gate on the clamp: 4.0e-5 mA at ff_hot at most over five corners and 40 samples (signoff run of commit b7ab531).

Findings of the review of the gate-bias change
----------------------------------------------

B1. A thin-oxide clamp on the switch gate would see the gate's swing as Vds. The clamp's thin-oxide units sit under a 480 um sg13_hv_nmos cascode with its gate on VDD. In the clamp study the thin-oxide drain X peaks at 0.11 to 0.37 V over the five corners while the gate rises to 1.91 to 2.06 V (doc/pa35_bias.rst, Clamp study). vds_peak_driver_v of the tx bench, which must take the largest Vds of every sg13_lv_nmos, is not built yet.

B2. The gate level falls only at the clamp's bleed. The clamp study measures the recovery from a step of -7 dB in drive, the switch current after RF stops and the gate level under a two-tone drive 35 MHz wide, for four clamp widths at five corners (doc/pa35_bias.rst, Clamp study). With the chosen 800 um clamp under 480 um of cascode the step down recovers in 73 to 339 periods, the switch draws up to 11.5 mA after RF stops and stays above 1 mA for 159 periods at ss_cold, and the gate's mean level swings through 15 to 56 % of the two-tone envelope. The finding stands. With the gate at 0.8 V the clamp bleeds 97 to 236 uA at four corners but 12 uA at ss_cold with 240 um of cascode, where the cascode at -40 C sets the current, and following the envelope would need about 1 mA. The crossing runs of the tx bench are not built.

B3. A reference diode sized at tt would sit near 0.59 V at ss_cold. ``lipwend bias`` sweeps the drawn reference at all five corners and takes the greatest density that holds IBIAS at 0.48 V, which binds at ss_cold (tests/test_bias.py holds the choice against hand-interpolated sweeps, with the binding corner in either order). The bias bench drives IBIAS from a PMOS mirror and measures 0.480 V at ss_cold and 0.474 to 0.483 V over 40 samples there, under row bias_ibias_v's 0.5 V.

B4. One R at f0 misstated the traps and the feeds' DC drop. The lib's series R is now a ladder, R0 with R1 parallel L1, fitted in its .param lines at DC, f0 and 4f0, with the temperature held exactly at DC and f0 at -40, 27 and 125 C (doc/spiral_model.rst). tests/test_spiral.py holds the ladder at DC, f0 and 4f0 to 1e-9 of the model, within 16 % at 2f0 and 3f0, and an ngspice .ac of the lib to 1 % of the Python ladder from 1 MHz to 4f0. The coil check of the extract step holds the drawn coil's DC resistance against the ladder's DC value, which is lipwend.spiral.dc_resistance (tests/test_spiral.py asserts the two agree).

B5. The switch's peak Vgd is the drain peak plus the depth of the gate's negative peak. It is a row of the optimiser at every corner, limited to 0.1 V below the 3.0 V rating, with the gate driven by a sine between -0.2 V and 2.5 V until the clamp gives its waveform (lipwend.stageopt.rows, tests/test_stageopt.py with the case of 2.7 V and a 0.25 V depth). The tx bench's vgd row is not built.

Finding of the review of the work items
---------------------------------------

E4. The mean current of the driver's rppd bias resistor tends to zero, so a relative window on it compares numerical noise, and five-period windows admit drift. lipwend.settle tests the driver gate's mean level against an absolute 2 mV, and refuses windows shorter than the least window it is given. tests/test_settle.py holds a level that decays to zero, which settles on the absolute bound, and a drift of 0.3 mV a period, which 5-period windows would pass and 50-period windows refuse. The clamp study puts the gate level's slowest time constant at 47.1 ns (165 periods, ss_cold), so the tx bench's windows must be 170 periods or more.
