# Lipwend

Lipwend sizes, draws and signs off class-E transmit stages on IHP SG13G2. The first block is PA35, a class-F driver, an LC interstage and a class-E switch at 3.3 to 3.8 GHz between 50 ohm ports. Its small specification is specs/pa35.toml.

## Set-up

On a fresh machine, from the repository root:

    make pa35     # sizes and draws the switch, the output stage, the driver and the bias from specs/pa35.toml, extracts them, signs them off, compares with the sizing, runs the output bench, sizes the interstage
    make test     # passes the tests

Both first run `make deps`, which creates the project's own Python environment in .venv (`python3 -m venv .venv`) and installs the package there (`pip install -e '.[test]'`), so a distribution's python3 that refuses a system-wide install (PEP 668) is never written to. Every target runs .venv/bin/python, and the Makefile puts .venv/bin first on PATH, because signoff's post steps and bench commands call `python3`. To run `lipwend` or `signoff` by hand, activate the environment first (`. .venv/bin/activate`). A python3 without the venv module (Debian's python3 without python3-venv) stops `make deps`, and .ci/run installs that package with apt. `make pa35` rewrites design/pa35 from the specification, and CI fails if that changes a committed file.

`make JOBS=N` caps every parallel step at N cores: the workers of each `lipwend` command, `signoff run -j` and `signoff extract -j`, the case runner of `make specs`, and every process pool inside the package, which reads the cap from LIPWEND_JOBS. The default is the machine's core count.

The sign-off step of `make pa35` ends with `SIGNOFF OPEN pa35 (not signed off)`, because the figures of signoff/pending are not met yet: the tx and sp benches and the macro pa35 are not built, the built cells wired as a chain miss Pout and PAE at every corner because the switch gate barely swings and the switch never turns on, and the planned faults' patches are not written. The eight stretch rows of the specification stand in signoff/pending as stretch:ROW with what is missing, and the macro's symbol, Verilog-A model and datasheet as views:symbol, views:verilog_a and views:datasheet, because signoff prints an unmeasured stretch row without failing it. The macro's LEF is named in signoff/pa35.toml, so its missing file stands open as pa35:lef:pa35. Every row is printed with its reason, and `cat signoff/pending` lists them. Only `SIGNOFF PASS` is signed off.

Every bench that holds an ideal source or a fixed load in place of a neighbouring stage prints what that stand-in delivers or absorbs. The output, stage and optimiser benches print the power of their ideal gate source (gate mW) beside the drain efficiency and the efficiency with that power counted. A drain efficiency above 100 % fails the run with its cause named, in `lipwend stage`, `lipwend output` and the output bench's post step under signoff (lipwend.outputbench post). The driver benches' load, design/pa35/driver_load.spice, holds the switch gate at 1.25 V through 10 kohm, not on the clamp of pa35_bias, and driver_tx prints the power of that source (switch_bias_mw) and of the driver's own VB source (driver_bias_mw). The chain's tx bench replaces these stand-ins. The driver_pole bench loads the driver with the drawn cells and pa35_bias, and prints the power of its ideal reference current into IBIAS (iref_uw).

`make stage` is not part of `make pa35`. On the committed design the ideal 0 to 2.5 V pulse takes the stage bench's drain efficiency to 105 to 114 % on the schematic switch and to 100.2 % at ss_hot on the extracted one, so the command prints its table and fails (listed misses below).

## Sizing another specification

Every `lipwend` command writes under the folders that it is given, so a second specification is sized and checked without touching design/pa35 or build/. `make specs` runs the case set of tests/cases/specs this way and writes doc/specs.rst (below). For one specification NAME, in the project's environment (`. .venv/bin/activate`):

    lipwend limits SPEC --out /tmp/NAME/NAME.limits.toml
    lipwend size SPEC --limits /tmp/NAME/NAME.limits.toml --out /tmp/NAME/design --build /tmp/NAME/work
    lipwend draw /tmp/NAME/design/sizing.toml --out /tmp/NAME/gds
    lipwend extract NAME_output --gds /tmp/NAME/gds/NAME_output.gds --schematic /tmp/NAME/design/NAME_output.spice --out /tmp/NAME/own --limits /tmp/NAME/NAME.limits.toml --probe D --probe X --probe G --probe VDD --probe RFOUT
    lipwend output /tmp/NAME/design/sizing.toml --netlist /tmp/NAME/own/NAME_output.spice --limits /tmp/NAME/NAME.limits.toml --root /tmp/NAME/output

`lipwend limits` writes the locked corners (--locked, default signoff/pa35.limits.toml) moved to the specification's supply: tt at supply.vdd_v, ss_* at the lowest and ff_* at the highest supply of supply.tolerance_pct. Every other corner value is kept and no [[spec]] row is copied. The case runner writes each case's limits file with the same function (lipwend.limits). A missing or garbled specification is refused in one line and nothing is written.

The cells are named after the specification (NAME_switch, NAME_output). `size` writes sizing.toml, the two schematics and bench_params.spice (the gate levels and the supply route that the benches read) into --out, each with mode 0644, and nothing there when it refuses. The device sweeps and the Magic runs go to --build (default OUT/build). The corners and their supplies come from --limits (default signoff/pa35.limits.toml), so the specification's supply must be the tt corner's, and `size` refuses another supply with the `lipwend limits` command that writes a matching file.

Without an optimiser point, `size` chooses the feed ratio and the coil Q floor itself (lipwend.choice, doc/derivations.rst, "Feed ratio and coil Q floor"). It sizes and draws the stage at ten feed ratios from 1.5 to 24 and at every floor from the specification's coil_q_min down to 8, and keeps the least bounding box. Each candidate is sized for pout_dbm plus loss_margin_db plus its own predicted loss at the worst corner (lowest supply, Ron at the most resistive corner, coils at the floor), so a lower floor costs power and switch width. The output match steps down where R_E lies below the load and steps up where it lies above (a shunt MIM after the series coil and a third coil to RFOUT), and the feed decap is raised where needed so that it resonates with the supply route at f0 / 2 or below. The choice takes about a minute on 2 workers and is recorded in the [choice] table of sizing.toml.

A specification that cannot be built is refused for the furthest physical limit that any candidate reached, in this order: the peak drain voltage at the highest supply of the tolerance against the sg13_hv_nmos rating less 0.15 V, the switch's Ron times drain capacitance at f0, the class-E network itself, the power that the coils and the switch lose, the coils' Q floor at the most resistive corner, the shunt (switch, wiring and coils within 15 % of it), the retune of C0 and the match, and the floorplan. The message names the limit, the candidate and the value. A refusal for the rating also names the supply.vdd_v, or the supply.tolerance_pct, that would bring the peak under it. A 1.0 V supply, for example, is refused because the stage would peak at 3.86 V at 1.05 V.

The specification reader refuses an unknown key, a band that does not hold f0, and a frequency, supply, power or name outside what the models cover (band within 1 to 14 GHz, the range of our spiral model's fit; the highest supply at or under the 1.6 V VDS_MAX of sg13_lv_nmos; power above 0 and at most 20 dBm), with one line that names the file and the key.

`output` and `stage` run at f0 of the sizing and at each corner's supply. A sizing whose f0 lies outside its own band, or whose supply differs from the tt corner's, is refused with both values named. In a signoff run the benches take vdd, temp and freq from signoff's corner and row (every project row sets freq to f0), and no deck sets them itself.

`lipwend driver SIZING --out DIR --root RUNS` sizes the class-F driver after `size`, from the interstage study (--interstage, default design/pa35/interstage.toml) and the specification's [driver] table. It reads pa35_output.spice and pa35_switch.spice from --out for the bench load, and writes driver.toml, pa35_driver.spice, driver_load.spice, interstage.spice (C5 and C6 as cap_cmim plates, L6 as its spiral) and the driver's bias into bench_params.spice there; `draw` then draws pa35_driver beside the other cells when driver.toml is found next to the sizing.

`lipwend bias DRIVER --out DIR --root RUNS` sizes pa35_bias after `driver`, from the specification's [bias] table. It sweeps the diode-connected reference at every corner of the limits file and takes the greatest density that holds IBIAS at or under pin_max_v less pin_margin_v at every corner. It writes bias.toml, pa35_bias.spice, the bench load bias_load.spice and bias_iset and bias_ratio into bench_params.spice in DIR; `draw` then draws pa35_bias when bias.toml is found next to the sizing. tools/clamp_study.py runs the clamp study of doc/pa35_bias.rst outside CI.

## The optimiser's design

`make size` sizes from design/pa35/optimized.toml where it exists, which `make optimize` writes (lipwend optimize, budget 250 simulations, seed 1, about 5.6 minutes on 8 cores). The point there replaces Q_L, the feed ratio, the coil Q floor, R_E and the switch width of specs/pa35.toml. The optimiser is not run by `make pa35` or CI; the same seed gives the same point, and CI checks that `make size` reproduces the committed sizing from it. doc/optimizer_benchmark.rst compares it with a random search and gives the rows before and after extraction. A random search of 2,500 simulations found a box 0.668 times the optimiser's (124,482 against 186,239 um2, at a coil Q floor of 9.3), so at 250 simulations the optimiser is not converged.

## Step times

Measured one after another on this machine (8 cores) on the 560 um sizing of commit 6a18b85 (predistort at commit c37634d), from the command lines of the Makefile:

| Step | Command | Time |
|---|---|---|
| size | `lipwend size` | 5.5 s |
| draw | `lipwend draw` | 0.6 s |
| extract | `signoff extract` of pa35_switch, `lipwend extract pa35_output` | 1.8 s, 1.9 s |
| signoff | `signoff run signoff/pa35.toml` | 33 s |
| compare | `lipwend compare` | 0.4 s |
| stage | `lipwend stage`, schematic and extracted switch | 6.8 s, 10.5 s |
| output | `lipwend output`, five corners with and without the K line | 48 s |
| predistort | `lipwend predistort`, sweeps, solver, two-tone runs at tt | 4 min |
| driver | `lipwend driver`, width ladder, match at five corners (commit 5df1e1c, 4 workers, other runs sharing the cores) | 48 s |
| bias | `lipwend bias`, reference diode at five corners (commit 67cb675, 4 workers) | 1.2 s |

Before the predistort step was added, `make pa35` as a whole took 1 min 54 s on a tree whose build/ was empty, the package install included. `make test` takes about 45 s after it.

## Tools

The project needs `signoff`, the sign-off command of the machine, and ngspice, Magic, netgen and KLayout with the IHP SG13G2 kit under $PDK_ROOT. The layout generators and the coil check use the `klayout` Python module from PyPI (klayout.db, and klayout.pex for the coil's DC resistance), which pyproject.toml installs. The sizing step runs Magic on the drawn switch to find its wiring capacitance. The kit has no inductor model, so models/spiral.lib holds ours, and signoff includes it in every simulation. Magic cannot extract a coil, so pa35_output and pa35_driver are signed off on the netlists that `lipwend extract` writes (see doc/spiral_model.rst). The Makefile sets PDK=ihp-sg13g2. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pa35.toml` is signed off. Every figure not yet met stands in signoff/pending with its reason.

The optimiser uses SciPy's differential evolution (pyproject.toml installs it). It was chosen over Optuna because it evaluates a whole generation in one call, so the points' corner simulations run in parallel through lipwend.ngspice, and because a fixed seed gives the same points on every run with no study database. lipwend.optimize counts simulations and stops before the budget is passed.

## State

| Part | State |
|---|---|
| specification reader (lipwend.spec) | built, tested |
| class-E network (lipwend.classe) | solved exactly at finite Q_L with a finite feed, the supply route, the feed decap and the output L-match; Raab's values as the limit; checked against ngspice with an ideal switch |
| class-F traps (lipwend.classf) | trap rule with any trap and pole harmonics, checked in .ac |
| hv_nmos sweeps (lipwend.devices) | Ron*W and drain capacitance per um of the drawn fingers at the five corners, fitted and checked against a direct simulation |
| switch sizing (lipwend.size, lipwend.choice) | limits screened in order (rating, Ron x Cd, network, coil loss, coil Q, shunt, retune, floorplan); feed ratio and coil Q floor chosen for the least drawn box where no optimiser point is given; width from Ron at the worst corner, MIM from the shunt less the device and its Magic wiring (lipwend.magicrun); writes the sizing folder only |
| output match (lipwend.classe) | steps down (shunt MIM at RFOUT, the match's L in the series coil) where R_E lies below the load, steps up (shunt MIM at M, a third coil to RFOUT) where above; both forms against their closed form in an ngspice .ac (tests/test_match.py) |
| specification set (tests/cases/specs, lipwend.specs) | `make specs`, outside CI: each case sized, drawn, through signoff drc and lvs on a configuration written for it, and on the output bench at tt, ss_hot and ff_cold; doc/specs.rst (generated) |
| layout generators (lipwend.layout) | multi-finger sg13_hv_nmos, cap_cmim plates and the cell pa35_switch, drawn from layers in klayout.db |
| switch bench (benches/switch.sp) | runs at the five corners on the extracted cell (RC); `make compare` (lipwend.switchcompare) holds it against the sizing and prints each row's difference beside the window it was held to |
| class-E stage bench (benches/classe_stage.sp, lipwend.stagebench) | the sized network with ideal passives around pa35_switch at the five corners; `make stage` prints schematic and extracted tables with the ideal gate source's power, and fails where the drain efficiency passes 100 % (outside `make pa35`) |
| spiral model (lipwend.spiral, models/spiral.lib, lipwend.filaments) | modified Wheeler with the current-sheet check, series R from the corner's sheet resistances with temperature, skin effect, current crowding fitted to a multi-filament solution, and crossover vias, an R ladder in the lib fitted at DC, f0 and 4f0, oxide and crossover capacitance, Neumann coupling, least coil above a Q floor |
| coil generator (lipwend.layout.coil) | octagonal TopMetal2 coil, a TopMetal2 piece per turn, TopMetal1 crossovers, IND markers; the kit's deck reads its w, s, d and nr_r exactly |
| own extraction (lipwend.ownextract, lipwend.coilcheck) | coil check (one net LA to LB, no other net, DC resistance within 10 % of the model), geometry check, Magic RC on the rest, the spiral model with explicit oxide capacitance, coupling table |
| optimiser (lipwend.optimize, lipwend.stageopt) | differential evolution over switch width, Q_L, R_E, feed ratio and coil Q floor; every L, C and coil from the closed forms; objective the box of the drawn pa35_output; rows at the five corners with the sine gate drive (benches/optimize.sp); `lipwend optimize` and tools/benchmark_optimizer.py, outside CI |
| predistortion (lipwend.predistort, lipwend.interstage, lipwend.chain, lipwend.twotone) | cubic fits of the stage (a), the switch gate's current (y) and the interstage (b) from ngspice sweeps on the extracted switch; the interstage C5, L6 (a drawn spiral) and C6 sized for the gate swing and the least third-order residue; two-tone check (benches/twotone.sp) against one series capacitor; `make predistort` writes design/pa35/interstage.toml. At tt the condition is not met (doc/derivations.rst, Predistortion) |
| class-F driver (lipwend.driver, lipwend.layout.driver, pa35_driver) | width from the interstage's drive at the weakest corner, traps with the 3f0 pole on the drain, L-match with the drawn input coil and an rppd bias resistor (lipwend.layout.rppd), sg13_lv_nmos fingers (lipwend.layout.mos); drawn and signed off on our extraction; benches driver_sp and driver_tx (lipwend.driverbench) at five corners with the interstage and output stage behind it at schematic level; bench driver_pole on the extracted driver, interstage.spice, the extracted pa35_output and pa35_bias, which finds the loaded drain's zeros and pole. The pole rows and the drive into the interstage are pending (doc/pa35_driver.rst) |
| bias (lipwend.bias, lipwend.layout.mirror, lipwend.layout.bias, pa35_bias) | common-centroid sg13_lv_nmos mirror with a dummy at each row end and a guard ring, the switch gate's clamp as its second output under an sg13_hv_nmos cascode, rppd feeds to VB and to the clamp's gate, MIM on the clamp's gate; drawn and signed off on Magic's extraction; bias bench (benches/bias.sp, lipwend.biasbench) at five corners and 40 mismatch samples with IBIAS from a PMOS mirror; clamp study (lipwend.clampstudy, tools/clamp_study.py); settle detector of the tx bench (lipwend.settle) |
| output stage (lipwend.layout.output, pa35_output) | switch, feed coil and decap, C0, series coil and L-match MIM (and the step-up match's coil), placed by a floorplan whose coil pitches follow the parts and the coupling rule, sized by lipwend.size and drawn; benches/output.sp and the coil bench (lipwend.coilbench) at the five corners; `make output` (lipwend.outputbench) runs it with the coils' K line, which signoff refuses |

`make test` extracts the cells of the committed sizing first, because the stage and extraction tests run on them. The tables of doc/pa35_switch.rst, doc/pa35_output.rst and doc/classe_stage.rst live in doc/tables and are written by `python3 tools/design_tables.py --root build/design_tables --workers 2` in the project's environment after `make extract`. It runs signoff's spec group, the stage bench on the schematic, extracted and ideal switch, and the output bench with and without K lines on the committed design, and takes about 12 minutes on 2 workers; each table names the commit it ran at. doc/derivations.rst derives the equations, doc/pa35_switch.rst, doc/classe_stage.rst, doc/spiral_model.rst, doc/pa35_output.rst, doc/pa35_driver.rst, doc/pa35_bias.rst and doc/optimizer_benchmark.rst give the figures.

## Listed misses

These tests stay in as expected failures and do not fail CI:

| Test | Miss |
|---|---|
| tests/test_stagebench.py, test_extracted_switch_turns_on_near_zero_voltage | the drawn switch turns on with 0.647 V on its drain at tt (doc/classe_stage.rst) |
| tests/test_coilcheck.py, strapped coil | a coil with TopMetal1 under its turns reads 19.6 % under its own model, so a clean strapped coil fails the coil check |
| tests/test_coilcheck.py, one-turn coil | a one-turn coil reads 5.5 % under the model, which takes the centre line round every corner |
| tests/test_ownextract.py, strapped coil | a strapped coil is refused by the extraction for the same reason |
| tests/test_stagebench.py, test_extracted_switch_power_current_and_peak | the engine's Pout is 1.18 dB under the stage bench on the extracted 900 um switch of the optimiser's design, whose knee is under the 0.15 V assumed |
| tests/test_predistort_model.py, test_b3_predicted_within_5_percent | the first-order model of the interstage's b3 is 7.3 % off the ngspice fit on a stand-in gate |
| tests/test_stagebench.py, test_extracted_switch_drain_efficiency_holds_at_every_corner | on the extracted switch the ideal gate pulse takes the stage bench's drain efficiency to 100.2 % at ss_hot, because part of its 16 mW reaches the load through Cgd; on the schematic switch it gives 105 to 114 % at every corner (test_schematic_switch_run_fails_on_its_drain_efficiency holds that run's failure), so `make stage` fails |
| tests/test_stageopt.py, test_network_has_the_point_r_e_on_a_shorter_route | on a 0.5 nH supply route the network at an optimiser's point settles on the lower of two fixed points of R_E, 42.017 against the 42.266 ohm asked (0.6 % under); every specification here has a 1 nH route, where it holds |
| tests/test_layout.py, test_switch_tap_leaves_no_metal2_notch | at 80 fingers with two 11.15 um MIM plates the switch's VSS tap sits 0.145 um above the source bus on Metal2, so band35_p2 of the case set fails drc (M2.b); closing the gap joined D, G and VSS in our extraction |

The case set of `make specs` lists its own misses at the end of doc/specs.rst (cases whose Pout at ss_hot on the output bench lies less than 1 dB above the power asked, and any step that failed). They do not fail CI, which does not run `make specs`.

The three mutants that a fixed-seed mutation draw over lipwend/ at dd58fee left alive (a coil width, spacing or diameter of exactly 0, the dBm scale of the R_E refusal, a doubled drain-voltage step in the Ron sweep) now each have a test that fails on them. So do the three that a draw at 9e037c9 left alive. The route ratio omega L_route / R_E inverted in lipwend.stagesize.network_at gave the same number on every committed 1 nH route, and tests/test_stageopt.py now holds R_E at 2 and 3 nH. Where the same ratio is formed in lipwend.classe.load_network, which the sizing without a point takes, an inversion already failed the tests. A doubled default load of `python3 -m lipwend.settle` fails tests/test_settle.py, and the floorplan's refusal names the first and last pitch searched and the step, held to the pitches tried in tests/test_output_floorplan.py. tests/test_case_sizing.py sizes the case wlan58_p2 of tests/cases/specs without a point (about 2.5 minutes on 2 workers) and compares every file with its committed sizing in tests/cases/specs/committed, so that path runs on every landing. Neither draw was repeated over the rest of lipwend/, so other live mutants are not known.

The predistortion condition a1 b3 + a3 b1 |b1|^2 = 0 is not met at tt. With the 1.25 V gate bias it needs the switch gate to see -10.7 - j66.5 ohm, a negative resistance, so the interstage is sized for the gate swing and the least residue, which is 1.40 times the third-order term of an ideal drive (design/pa35/interstage.toml). Lifting the drain swing 1.785 times into the 2.80 pF gate of the 900 um switch loads the driver with 9.0 mW against the 3 mW of the budget. These figures hold for the switch gate fitted inside the sizing's ideal passives (3.97 mS and 2.80 pF at f0). Behind the drawn pa35_output at the same bias the gate is larger and lossier, and the interstage does not lift the drain swing. `lipwend predistort` prints both misses and exits 0, because the sizing itself is complete.
