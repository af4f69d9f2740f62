Derivations of the PA35 sizing engine
=====================================

The sizing engine sets every L and C of PA35 from a small specification before any optimiser runs. lipwend.classe sizes the class-E output stage and lipwend.classf the traps of the class-F driver. This note derives each equation that they use, gives the limits where the derivations hold, and recomputes the seed paper against them.

Class-E stage
-------------

Network
~~~~~~~

The switch drives a drain node that carries the shunt capacitor C to VSS. The feed inductor L_f joins the drain to the cold end of the feed, which a decap C_d holds to VSS, and the supply reaches the cold end through a route inductance L_r outside the stage. From the drain a single coil L_s and the series capacitor C0 lead to the output node, where the shunt capacitor C_m of the L-match sits across the load R_L.

We assume an ideal switch, closed for the first half of each period and open for the second, and ideal passives. The switch's own loss is carried by a knee voltage V_k that is subtracted from the supply, as in the paper's equation (9). We normalise to omega = 1, R_E = 1 and a swing Vdd - V_k = 1, and name the design variables as ratios to R_E:

- Q_L = omega L0 / R_E, with L0 the class-E share of the series coil,
- r = omega L_f / R_E, the feed ratio,
- Q_m, the Q of the L-match,
- omega L_r / R_E for the route, and the decap ratio omega^2 L_f C_d (10 in PA35).

State equations
~~~~~~~~~~~~~~~

The state is the feed current i_f, the drain voltage v, the series current i_s, the C0 voltage v_0, the output voltage v_o, the route current i_r and the cold-end voltage v_c:

.. math::

   L_r \dot i_r = 1 - v_c, \quad C_d \dot v_c = i_r - i_f, \quad L_f \dot i_f = v_c - v,

   C \dot v = i_f - i_s \ \text{(switch open)}, \quad v = 0 \ \text{(switch closed)},

   L_s \dot i_s = v - v_0 - v_o, \quad C_0 \dot v_0 = i_s, \quad C_m \dot v_o = i_s - v_o / R_L,

with L_s = Q_L + Q_m, C_0 = 1 / (Q_L - X), C_m = Q_m / (1 + Q_m^2) and R_L = 1 + Q_m^2. Without a route the cold end is the supply, and without an L-match v_o = i_s. X is the excess reactance, the part of omega L0 that C0 leaves uncancelled at f0.

Each half period is linear, dx/dt = A x + b, so it maps the state exactly by the exponential of the augmented matrix,

.. math::

   \exp\left(\pi \begin{bmatrix} A & b \\ 0 & 0 \end{bmatrix}\right) = \begin{bmatrix} \Phi & g \\ 0 & 1 \end{bmatrix},
   \qquad x(\pi) = \Phi x(0) + g.

At turn-on the switch sets the drain to zero, which a projection P does. The periodic state at turn-on then solves the linear system

.. math::

   \left(I - P \Phi_{off} \Phi_{on}\right) x_0 = P \left(\Phi_{off} g_{on} + g_{off}\right).

Switching conditions
~~~~~~~~~~~~~~~~~~~~

Class-E operation asks for zero voltage and zero slope at turn-on, v(2 pi) = 0 and i_f(2 pi) = i_s(2 pi). These are two equations in the two unknowns omega C R_E and X / R_E. We solve them by Newton's method, starting from Raab's values and stepping Q_L, then the feed, then Q_m and the route towards the requested network, each step evenly spaced in 1 / x. A solution that cannot be reached is refused with the network named.

From the solved waveform over one period we take:

- K, the fundamental power in the load, :math:`|V_{o1}|^2 / (2 R_L)`,
- the mean feed current (the supply current) and the amplitude of its f0 component,
- the peak drain voltage and the peak switch current.

Power is per unit of swing^2 / R_E, currents per unit of swing / R_E and voltages per unit of swing.

Scaling
~~~~~~~

For a fundamental power P at supply Vdd and knee V_k:

=================  ================================================
Quantity           Value
=================  ================================================
R_E                K (Vdd - V_k)^2 / P
shunt C            (omega C R_E) / (omega R_E)
L0                 Q_L R_E / omega
C0                 1 / (omega R_E (Q_L - X / R_E))
L_f                r R_E / omega
Idc                i_dc (Vdd - V_k) / R_E
peak drain         V_k + v_peak (Vdd - V_k)
peak switch        i_peak (Vdd - V_k) / R_E
=================  ================================================

K depends on Q_m and on the route ratio, and both depend on R_E, so the engine iterates R_E, Q_m and the route until they settle, in at most 40 solves. A plain fixed-point step oscillates near Q_L 1.8, so the engine takes a secant step on R_E wherever it stays on the match's side of the load; it typically settles in 5 to 8 solves.

Output L-match
~~~~~~~~~~~~~~

A shunt C_m across R_L gives

.. math::

   R_L \parallel \frac{1}{j \omega C_m} = \frac{R_L}{1 + Q_m^2} - j \frac{Q_m R_L}{1 + Q_m^2}, \qquad Q_m = \omega C_m R_L,

so with Q_m = sqrt(R_L / R_E - 1) the real part is R_E and the series reactance Q_m R_E is cancelled by L_m = Q_m R_E / omega. L_m is drawn in the same coil as L0, so the match costs one MIM and no spiral.

Where R_E lies above R_L (low power or a high supply) the match steps up instead. The series coil L0 ends at a node M with a shunt C_m to ground, and a separate match coil L_m runs from M to RFOUT:

.. math::

   Q_m = \sqrt{R_E / R_L - 1}, \qquad L_m = \frac{Q_m R_L}{\omega}, \qquad C_m = \frac{Q_m}{\omega R_E}.

The solver then carries two more states, the voltage on C_m and the current in L_m, whose load is R_L / R_E = 1 / (1 + Q_m^2) in its units. The engine takes the form from the stage without a match and keeps it while R_E, the match and the route settle. An R_E that crosses the load on the way, or one within 1e-6 of it, is refused. tests/test_match.py checks both forms at 48 and 52 ohm against the arithmetic and in an ngspice .ac (Zin within 0.5 % of R_E), and a transient of the ideal step-up stage against the solver's power (within 0.03 %).

The drawn step-up coil is not exactly L_m, so C_m is set to make M real with the drawn coil, its resistance and half of each coil's oxide capacitance. That is where the step-up match gives its largest real part, so the real part at X follows from the coil (sizing.toml, output.r_x_ohm) and C0 restores the reactance.

Feed decap
~~~~~~~~~~

The decap at the cold end of the feed has ten times the feed's admittance at f0,

.. math::

   \omega C_d = \frac{10}{\omega L_f}, \qquad C_d = \frac{10}{\omega^2 L_f}.

With the 1 nH route, the decap leaves the cold end capacitive at f0, so the feed acts smaller than drawn. For PA35 that raises K from 0.975 to 1.052, which is why the route and decap are inside the solution.

The route and the decap resonate at f0 (route ratio times decap ratio over the feed ratio)^-1/2. Near f0 the class-E network has no solution: at 8.5 dBm and Q_L 2, feed ratios 5, 6 and 8 found none with the fixed ratio of ten. The sizing without an optimiser point therefore raises the decap where needed so that the resonance falls at f0 / 2 or below (design.route_resonance = 0.5, decap ratio at least 4 feed ratio / route ratio, C_d at least 4 / (omega^2 L_route), 8.27 pF at 3.5 GHz with 1 nH). PA35's optimiser point keeps the ratio of ten, with its resonance at 0.76 f0.

Feed ratio and coil Q floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without an optimiser point, lipwend.choice sizes the stage at every feed ratio of 1.5, 2, 3, 4, 5, 6, 8, 11, 16 and 24 and every coil Q floor from the specification's down to 8 in steps of 1, draws each, and keeps the least bounding box. A lower floor gives smaller coils but loses more power in them. Every coil at Q loses R / (omega L) of what flows through it, so the coils lose A / Q of the output power, with

.. math::

   A = Q_L + Q_m + \frac{|I_{f,f_0}|^2 \, \omega L_f}{2 P_{out}},

the series coil (with the step-down match's share, or the step-up coil at the load's current, both Q_m) and the feed's current at f0. The feed's DC loss is left out, because skin effect and crowding put its resistance at f0 at several times its DC value. The sized power is raised by 10 log10((1 - A / Q_spec) / (1 - A / Q)) over the specification's margin, computed again until it settles within 0.005 dB. A floor above the specification's gives no credit. With A = 3.6, near PA35's, a floor of 9 against 12 costs 0.67 dB (tests/test_choice.py).

The specification's loss_margin_db is then the allowance for what the closed forms leave out, on top of pout_dbm and the predicted loss. On PA35's optimiser design the prediction at ss_hot is 5.85 dBm (9.62 dBm sized, 3.78 dB of loss at its floor of 11.35), and signoff's output bench on our extraction gave 5.62 dBm (run of commit 5df1e1c, without the K line, which takes 0.12 to 0.18 dB off). The case set of tests/cases/specs therefore carries 2 dB: the 1 dB that its bench criterion asks above pout_dbm, and 1 dB for the rest. PA35's own 3.5 dB is not used with its optimiser point, and as an allowance over the predicted loss it makes the sized power run away below a floor of 10.

On the case set (doc/specs.rst, run of commit 1752328) the output bench at ss_hot lay between 2.43 dB above and 3.62 dB below the prediction of pout_dbm plus the 2 dB. It fell short where R_E is low (1.57 dB at 11.2 ohm, 3.62 dB at 7.0 ohm) and lay above it where R_E is near 20 to 30 ohm at 5.25 GHz and above, so the residual grows as R_E falls and the closed forms do not yet hold it.

Each candidate meets the limits in a fixed order: the rating, Ron x Cd, the network itself, the coils' loss, the coils' Q floor at the most resistive corner, the shunt (switch, wiring and coils within 15 % of it), the retune of C0 and the match, and the floorplan. Where no candidate is drawn, the refusal names the furthest limit that any candidate reached, with that candidate's reason and a count per limit.

Peak voltage and the rating
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rating check takes the peak with no knee at the highest supply, v_peak Vdd_max. The knee model gives 2.27 V at ff_cold, the extracted switch in the stage bench 2.588 V and this bound 2.668 V, so the knee model would understate the peak and the bound holds (doc/classe_stage.rst). A network whose bound exceeds the 3.0 V rating is refused with the peak, the supply and the rating in the message.

Limits and checks
~~~~~~~~~~~~~~~~~

- Q_L must exceed 1.7879, below which no series-tuned solution exists at 50 % duty.
- The feed ratio must be 0.7 or more. Near the parallel-circuit point (0.732 with Q_L infinite) the excess reactance falls to zero, and the solver does not follow the series branch past it.
- The limit of large Q_L and feed gives Raab's closed forms, K = 8 / (pi^2 + 4) = 0.576801, omega C R_E = 8 / (pi (pi^2 + 4)) = 0.183601 and X / R_E = pi (pi^2 - 4) / 16 = 1.152495, with a peak of 3.562 and a peak switch current of 2.862 Idc. With 10^4 standing for infinity the solver is within 4e-4 of them.
- At Q_L 5 with an infinite feed the total power is 0.8959 of Raab's, against 0.8957 from Sokal's fitted correction 1.0000086 - 0.414395/Q_L - 0.577501/Q_L^2 + 0.205967/Q_L^3. The shunt (0.2091 against 0.2093) and the excess reactance (1.286 against 1.283) agree to 0.2 %. The fit is for total power, and the engine sizes on the fundamental, which is 0.8859 of Raab's at Q_L 5.
- With Q_L infinite and r = 0.732 the solver gives the parallel-circuit class-E, omega C R_E 0.685, no excess reactance, K 1.363 and a peak of 3.647 Vdd, against the published 0.685, 0, 1.365 and 3.647.
- In ngspice, the sized network of design/pa35/sizing.toml with a voltage-controlled switch agrees with the engine within 0.3 % in power, supply current and peak, and turns on at zero voltage and slope (tests/test_stagebench.py).

Switch size
~~~~~~~~~~~

lipwend.size puts the worst-corner Ron at 0.9 of its limit, where the limit allows 0.3 dB more conduction loss than the Ron ratio of tt. The conduction loss over the output power is, to first order, k_ron Ron / R_E with k_ron the mean square of the normalised switch current over K. Raab's network gives 1.365 (the solver 1.368), but the finite feed of PA35 makes the switch current peakier and gives 2.468, so the engine takes k_ron from the solved network. An ideal switch of 0.5 ohm in the stage bench loses 2.7 points of drain efficiency against 2.75 from k_ron (tests/test_stagebench.py). The drain capacitance of that width, with its wiring, must fit the shunt within 15 %. A specification whose Ron at the widest switch that fits is above the limit is refused, because no width meets both. The message names the on-resistance.

PA35
~~~~

For specs/pa35.toml (8.5 dBm, 0.7 V, knee 0.15 V, Q_L 5, feed 2 R_E, 1 nH route, 50 ohm) the engine gives:

=======================  ==========
Quantity                 Value
=======================  ==========
K                        1.0518
R_E                      44.94 ohm
shunt                    481.7 fF
L0 and L-match share     10.22 nH and 0.686 nH
C0                       226.9 fF
L-match shunt            305.1 fF
feed                     4.087 nH
feed decap               5.059 pF
Idc                      12.93 mA
peak drain (knee model)  2.147 V
peak at 0.735 V, bound   2.668 V
peak switch current      35.0 mA
feed current at f0       12.1 mA
conduction loss k_ron    2.468
=======================  ==========

The finite feed raises R_E from the 21.83 ohm of an infinite feed to 44.94 ohm. The feed is then 4.09 nH instead of a large choke. The larger R_E more than offsets the larger loss factor, so the switch that meets the Ron budget is 520 um instead of 800 um. The series coil grows from 6.1 nH to 10.9 nH, so the area trade between the two coils is left to the optimiser.

Class-F traps
-------------

The driver drain carries two series LC traps to ground. Trap 1 (L1, C1) is series-resonant at :math:`f_a` and shorts the second harmonic, and trap 2 (L2, C2) is series-resonant at :math:`f_b` and shorts the fourth. Between the two zeros the parallel pair has a pole, which we place on the third harmonic so the drain sees an open there. We choose L1, and the rule sets the other three elements and the feed inductor.

We write every frequency as a harmonic number times :math:`f_0`, so the traps sit at :math:`a f_0` and :math:`b f_0` and the pole at :math:`p f_0`. The defaults are :math:`a = 2`, :math:`p = 3` and :math:`b = 4`.

Pole condition
~~~~~~~~~~~~~~

Each trap is a series L and C that resonates at :math:`\omega_k`, so its impedance is

.. math::

   Z_k = j \omega L_k \left(1 - \frac{\omega_k^2}{\omega^2}\right),
   \qquad C_k = \frac{1}{\omega_k^2 L_k}.

The pair in parallel is :math:`Z_1 Z_2 / (Z_1 + Z_2)`, which is infinite where :math:`Z_1 + Z_2 = 0`. At :math:`\omega = \omega_p` this gives

.. math::

   \frac{L_2}{L_1} = \frac{1 - \omega_a^2 / \omega_p^2}{\omega_b^2 / \omega_p^2 - 1}
                   = \frac{1 - a^2 / p^2}{b^2 / p^2 - 1}.

Both the numerator and the denominator are positive only for :math:`a < p < b`. Trap 1 is then inductive at the pole and trap 2 capacitive, and their reactances cancel. For 2, 3 and 4 the ratio is

.. math::

   \frac{L_2}{L_1} = \frac{1 - 4/9}{16/9 - 1} = \frac{5}{7}.

Reactance at f0
~~~~~~~~~~~~~~~

Both traps resonate above :math:`f_0`, so both are capacitive there. Their reactances are

.. math::

   X_1 = \omega_0 L_1 (1 - a^2), \qquad X_2 = \omega_0 L_2 (1 - b^2),

which for the defaults are :math:`X_1 = -3 \omega_0 L_1` and :math:`X_2 = -15 \omega_0 L_2 = -\tfrac{75}{7} \omega_0 L_1`. The pair presents

.. math::

   X(f_0) = \frac{X_1 X_2}{X_1 + X_2} = -\frac{75}{32} \omega_0 L_1,

which is negative for any harmonics that meet the conditions below. We express it as a capacitance at the drain,

.. math::

   C_{eq} = -\frac{1}{\omega_0 X(f_0)}.

Feed inductor
~~~~~~~~~~~~~

The feed inductor must resonate the drain at :math:`f_0`. It absorbs :math:`C_{eq}` together with any other drain capacitance :math:`C_{extra}` (device output, interstage), which defaults to zero:

.. math::

   L_{feed} = \frac{1}{\omega_0^2 (C_{eq} + C_{extra})}.

With :math:`C_{extra} = 0` this reduces to :math:`L_{feed} = -X(f_0) / \omega_0`, which is :math:`\tfrac{75}{32} L_1` for the defaults.

Example
~~~~~~~

For :math:`f_0` = 3.5 GHz and L1 = 1 nH with the default harmonics:

=============  ===========
Quantity       Value
=============  ===========
C1             516.9 fF
L2             714.3 pH
C2             180.9 fF
trap 1         7.0 GHz
pole           10.5 GHz
trap 2         14.0 GHz
X(f0)          -51.54 ohm
C_eq           882.3 fF
L_feed         2.344 nH
=============  ===========

An ngspice AC sweep of the ideal pair driven by 1 A places both zeros and the pole within 1 % of these frequencies and the reactance at :math:`f_0` within 1 % of X(f0).

Validity
~~~~~~~~

The rule holds under these conditions:

- The harmonics are ordered :math:`1 < a < p < b`. A trap at or below :math:`f_0` is inductive there, and the pair is then no longer a plain capacitance that the feed can absorb.
- L and C are ideal. Finite Q of the spirals and MIM capacitors leaves a residual resistance at the zeros and a finite peak at the pole, and the self-resonance of each inductor must sit well above :math:`b f_0`.
- The pole is that of the trap pair alone. The feed inductor and :math:`C_{extra}` sit in parallel with the pair at the drain, so the drain impedance at :math:`p f_0` is set by them and its own peak moves. For the example with :math:`C_{extra} = 0` the feed presents 155 ohm at 10.5 GHz, and the peak of the whole drain moves up to about :math:`3.11 f_0`. The next subsection places the pole on the whole drain instead.
- :math:`C_{extra}` is treated as a fixed capacitance at :math:`f_0` only. A device capacitance that changes with drain voltage detunes the feed over the cycle.

Pole of the whole drain
~~~~~~~~~~~~~~~~~~~~~~~

The driver needs the drain itself open at :math:`p f_0`, with the feed and :math:`C_{extra}` across the pair. With the feed tuned to :math:`f_0` as above, the drain admittance at :math:`p f_0` is

.. math::

   \omega_0 C_{extra} \left(p - \frac{1}{p}\right) + \frac{\beta_a}{\omega_0 L_1} + \frac{\beta_b}{\omega_0 L_2},
   \qquad \beta_k = -\frac{p}{p^2 - k^2} - \frac{1}{p (k^2 - 1)},

which is linear in :math:`1/L_2`. Setting it to zero places the pole. For 2, 3 and 4, :math:`\beta_a = -32/45` and :math:`\beta_b = 128/315`, so with no extra capacitance :math:`L_2 = \tfrac{4}{7} L_1` instead of :math:`\tfrac{5}{7} L_1`. Extra capacitance raises L2, and above :math:`C_{extra} = -\beta_a / ((p - 1/p) \omega_0^2 L_1)` (551.4 fF for L1 = 1 nH at 3.5 GHz) no L2 places the pole, so the rule refuses it. An ngspice AC sweep of the whole drain with 0.2 pF of extra capacitance finds the f0 tank, both zeros and the pole within 1 % (tests/test_classf.py).

Load and wiring on the drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the macro, D also carries the interstage with the switch gate behind it, and the drawn cell adds its drain wiring. Neither is a plain capacitance, so each enters as the susceptance that it presents at D at :math:`f_0` and at :math:`p f_0`. With :math:`B(f_0)` and :math:`B(p f_0)` their sums, the feed resonates :math:`B(f_0)` with the rest,

.. math::

   \frac{1}{\omega_0 L_{feed}} = \omega_0 (C_{eq} + C_{extra}) + B(f_0),

and the pole condition becomes

.. math::

   \omega_0 C_{extra} \left(p - \frac{1}{p}\right) + B(p f_0) - \frac{B(f_0)}{p}
   + \frac{\beta_a}{\omega_0 L_1} + \frac{\beta_b}{\omega_0 L_2} = 0 .

A capacitor C gives :math:`B(f_0) = \omega_0 C` and :math:`B(p f_0) = p \omega_0 C`, which is the C_extra term again. The rule refuses an L1 at or above :math:`-\beta_a / (\omega_0^2 C_{extra} (p - 1/p) + \omega_0 (B(p f_0) - B(f_0)/p))` and names that bound. ``classf.traps(..., drain_pole=True, b_f0_s=..., b_pole_s=...)`` applies it. For a load of 0.8 pF in series with 1 nH the drain's admittance comes out zero at :math:`f_0` and at :math:`3 f_0` to 1e-9 S (tests/test_classf.py).

For PA35 the device's 63.0 fF, the 136.1 fF of coil oxide at D and the macro's load at rest (31.30 mS at :math:`3 f_0`, the load of the driver_pole bench, with the feed tuned on driver_load's -6.85 mS at :math:`f_0`, both from .ac runs at tt at commit 3cf45cb) put that bound at 0.715 nH, before the drawn cell's wiring lowers it further. pa35_driver is sized with L1 = 1 nH and the device's drain capacitance alone (lipwend.driver), so on driver_pole its loaded pole lies at 2.47 to 2.64 f0. Sizings with the loaded rule place the pole within 5 % of :math:`3 f_0` at every corner but deliver at least 20 % less power into the interstage at their worst corner, so they were not taken (signoff/pending, rows driver_pole_harmonic and driver_z3_ratio).

The seed paper recomputed
-------------------------

PA35 takes its topology from "A 3.1-10.6 GHz Hybrid Class-F Class-E Power Amplifier" (Journal of Advanced Engineering Trends, vol. 43, no. 2, July 2024). The paper gives closed forms for the main stage in equations (9) to (12) and network impedances in (15) to (18). We went through each of them for the PA35 case, recomputed every one that can be evaluated, and list every disagreement below. Agreement with the paper is never used as a check of our code.

The reference case is that of PA35: VDD 0.7 V, knee 0.15 V, 7.08 mW (8.5 dBm) of fundamental power, f0 3.5 GHz and Q_L 5. "Infinite feed" means a feed ratio of 10^4 in the solver. The PA35 column adds the feed ratio of 2 (omega L_feed / R_E), the 1 nH VDD route and the L-match into 50 ohm from specs/pa35.toml.

The numbers in this section come from doc/paper_recompute.py, run from the repository root at commit b95a213 as ``PYTHONPATH=. python3 doc/paper_recompute.py``.

The text copy of the paper lost every figure, so each point that needs a schematic (Figures 1, 2, 4 and 6 to 8) stays open. Its section numbers also repeat (two sections are numbered III, section V comes before IV and the results are numbered IIV), so we cite sections by title.

The main-stage values for the reference case are:

============================  ===================  ======================  ==========
Quantity                      Paper, (9) to (12)   Ours, infinite feed     Ours, PA35
============================  ===================  ======================  ==========
K (fundamental)               0.577                0.5110                  1.052
R_E (ohm)                     24.65                21.83                   44.94
L0 (nH)                       5.606                4.964                   10.22
X / R_E                       1.152                1.286                   0.5407
C0 (fF)                       479.3 (R_E added)    560.7                   226.9
omega C R_E of the shunt      none in the copy     0.2091                  0.4761
Shunt capacitor (fF)          none in the copy     435.5                   481.7
Feed inductor (nH)            infinite, in text    infinite                4.087
============================  ===================  ======================  ==========

Some of the paper does agree with our derivation:

- Equation (16) follows from (15), and (18) from (17), with sL/(s^2 LC + 1) for L // C and (s^2 LC + 1)/sC for a series LC. Both pairs were evaluated at 200 random complex frequencies with random element values (fixed seed) and agree to within 6e-15. The paper gives no element values for them, so they give no number for PA35 beyond (17) evaluated with the PA35 network.
- Equation (10) defines Q_L as we do, with L0 holding the excess reactance.
- Equations (15) to (18) are dimensionally consistent, because every term is an impedance.
- Section "Driver Stage Class-F PA" is right that the 2f0 trap is inductive and the 4f0 trap capacitive at 3f0.
- Equations (6) and (7) carry the right cubic coefficient.

The disagreements are:

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Paper
     - The paper has
     - We have
     - Effect on PA35
   * - 1
     - Main Stage Class-E PA, (9)
     - R_E = 0.577 (V_DD - V_knee)^2 / P. The units are consistent. 0.577 is Raab's 0.5768 for infinite Q_L and an infinite feed, yet the same section uses a finite Q_L in (10) to (12). The text calls V_DD the drain voltage and does not say whether P is the fundamental or the total power.
     - K comes from the exact solution at the chosen Q_L and feed. It is 0.5110 at Q_L 5 with an infinite feed (R_E 21.83 ohm) and 1.052 for PA35 (R_E 44.94 ohm), against 24.65 ohm from (9). V_DD is the supply.
     - At Q_L 5 an R_E from (9) delivers 7.97 dBm instead of 8.5 dBm, so 0.53 dB of the 1 dB reserve at ss_hot would be lost. With the finite feed of PA35, (9) puts R_E at 0.55 of the PA35 value.
   * - 2
     - Main Stage Class-E PA, (10)
     - Q_L = 2 pi f0 L_o / R_F, with consistent units. R_F is defined nowhere and R_E is meant. We cannot tell whether the paper or the text copy carries the error.
     - The same definition with R_E. L0 is 5.606 nH at the paper's R_E, 4.964 nH at ours with an infinite feed and 10.22 nH in PA35 (10.90 nH with the L-match share of the same coil).
     - None beyond item 1.
   * - 3
     - Main Stage Class-E PA, (11)
     - L_p = R_E Q_L / (2 pi f0), with consistent units. The text names L_p the DC-feed inductor "of infinite impedance", but (11) is (10) solved for L_o, so it gives the series inductor (5.606 nH).
     - L0 = Q_L R_E / omega is the series coil. The feed is a separate design variable, 4.087 nH in PA35 at a feed ratio of 2.
     - Read as the feed, (11) sets omega L_p / R_E = Q_L = 5. For that feed we find K 0.7257 and omega C R_E 0.3152, so Raab's 0.577 and 0.1836 would be off by factors of 1.26 and 1.72.
   * - 4
     - Main Stage Class-E PA, (12)
     - C_p = 1 / (2 pi f0 (Q_L - 1.152)). The units are seconds, not farads, because R_E is missing (11.82 ps as printed). C_p is the shunt capacitor of the text and of (17), but the form is Raab's series capacitor C0, and 1.152 is the excess reactance for infinite Q_L.
     - C0 = 1 / (omega R_E (Q_L - X/R_E)) with X/R_E from the solution, 1.286 at Q_L 5 with an infinite feed and 0.5407 in PA35. With R_E put back, (12) gives 479.3 fF against our 560.7 fF (infinite feed) and 226.9 fF (PA35). The shunt is omega C R_E = 0.2091 (435.5 fF) with an infinite feed and 0.4761 (481.7 fF) in PA35.
     - Read as C0 with R_E put back, (12) gives 2.1 times the PA35 C0. The copy has no equation for the shunt capacitor. Raab's value at the paper's R_E would be 338.6 fF, 30 % below the PA35 shunt.
   * - 5
     - Between Main Stage Class-E PA and Matching Of The Proposed Circuit, (13) and (14)
     - The numbering jumps from (12) to (15). Figures 6 to 8 are lost with the other figures.
     - Nothing to compare.
     - We cannot check whether the paper sizes the shunt capacitor and the feed at all or corrects for finite Q_L, nor what L_p1, L_p2, L_s, C_s, C_7, L3, C3, L4, C4, R_b2 and R_b4 are. Items 6 to 11 rest on our reading of the text.
   * - 6
     - Matching Of The Proposed Circuit, (15) and (16)
     - The copy has 5 opening and 7 closing brackets in (15), and 5 and 6 in (16).
     - We read both as ``(((((sL_p1 + 1/sC_2 + (sL_3 // 1/sC_3)) // (sL_4 // 1/sC_4)) + 1/sC_5) // sL_6) + 1/sC_6) // R_b``, the nesting that forms a ladder ending at the main-stage gate.
     - The interstage arrangement of the next section (series C5, shunt L6, series C6) rests on this reading. Figure 8 would settle it.
   * - 7
     - Matching Of The Proposed Circuit, (15), against Driver Stage Class-F PA
     - Equation (15) holds parallel tanks, L3 // C3 in series with the driver branch and L4 // C4 across it, with C2 alone in series with L_p1. Section "Driver Stage Class-F PA" describes series traps L1-C1 at 2f0 and L2-C2 at 4f0 (its Figure 2 is lost), and the Introduction speaks of parallel tanks at f0 and 3f0. L1, C1 and L2 do not appear in (15), so its C2 cannot be the 4f0 trap capacitor. No resonance is given for L3-C3 or L4-C4. If L_p1 is the driver feed, C2 blocks its DC.
     - lipwend.classf follows section "Driver Stage Class-F PA", with two series traps from the driver drain to VSS at 2f0 and 4f0 and a feed that resonates the pair at f0.
     - Equation (15) cannot be used to check the PA35 driver.
   * - 8
     - Driver Stage Class-F PA
     - The pair of traps has a pole at 3f0, but the section gives no ratio L2/L1 and does not say that the pair loads the drain at f0.
     - The pole lands on 3f0 only for L2/L1 = 5/7 (0.7143). At f0 the pair is a capacitance of reactance -2.344 omega L1, which the feed must resonate.
     - The text alone fixes neither the pole nor the tuning at f0. Both come from lipwend.classf.
   * - 9
     - Matching Of The Proposed Circuit, (15)
     - Z_out1 = Z_in2. The expression is the impedance seen from the main-stage gate back through the interstage into the driver network, in parallel with R_b4. It holds neither the driver transistor nor the main-stage gate, so it is the driver's output impedance moved to the gate, not the input impedance of the main stage.
     - A match asks for Z_out1 = Z_in2* (the conjugate), with Z_in2 the gate impedance of the switch. PA35 has no gate bias resistor, because its switch gate is DC-restored by a clamp.
     - The equality cannot serve as a design equation. The PA35 interstage is sized on the gate swing it must deliver (see the next section).
   * - 10
     - Matching Of The Proposed Circuit, (16)
     - The resistor is R_b4 in (15) and R_b2 in (16). Neither is defined in the text.
     - The substitution itself is right (see above).
     - None, other than that the resistor cannot be identified.
   * - 11
     - Matching Of The Proposed Circuit, (17) and (18)
     - Z_out = 1/sC_7 / [(sL_s + 1/sC_s) + (sL_p2 / 1/sC_p)], with a single "/" where (15) writes "//". L_s and C_s are not defined, and the text uses L_o for the series inductor and C_s for the capacitance that "limits the maximum efficiency". C_p is the shunt here but has the series form in (12). C_7 is named nowhere in the text. The expression holds only while the switch is open.
     - PA35 has the same shape, with its L-match capacitor at RFOUT as C_7. At 3.5 GHz, seen from the load port with the route left out, Z_out is -j161.6 ohm with the switch open and +j53.51 ohm with it closed.
     - The output impedance of a class-E stage alternates between those two values every period. PA35 is sized by its switching conditions, and (17) and (18) do not enter the sizing.
   * - 12
     - Inductor-Capacitor(LC) Interstage, (5) and (6)
     - The v_in^3 coefficient is a1 b3 + a3 b1^2 in (5) and a1 b3 + a3 b1^3 in (6) and (7).
     - Expanding (b1 v_in + b3 v_in^3)^3 gives a3 b1^3, so (5) holds the misprint.
     - None. The section Predistortion below works with the corrected form.

Interstage values
-----------------

The interstage of the paper is L6 = 1.8 nH, C5 = 1.2 pF and C6 = 1 pF. By our reading of (15) it is a high-pass T, with C5 in series from the driver side, L6 to ground and C6 in series to the main-stage gate. Section "Inductor-Capacitor(LC) Interstage" says that the three values were adjusted several times together to improve the group-delay variation, and Figure 5, which shows their effect, is lost. The paper designs for 3.1 to 10.6 GHz in 130 nm CMOS and gives no equation for the values, so they can be evaluated but not derived. Note also that the T is linear. Its own b2 and b3 in (4) are zero, so any cubic term that cancels a3 must come from the devices at its ports.

At 3.5 GHz the elements and their resonances are:

==========================================  ============
Quantity                                    Value
==========================================  ============
Reactance of L6                             +39.58 ohm
Reactance of C5                             -37.89 ohm
Reactance of C6                             -45.47 ohm
Resonance of L6 with C5                     3.424 GHz
Resonance of L6 with C6                     3.751 GHz
Resonance of L6 with C5 and C6 in series    5.079 GHz
Resonance of L6 with C5 and C6 in parallel  2.529 GHz
==========================================  ============

The image impedance at each port is Z_I = sqrt(Z_open Z_short). Port 1 is the C5 side and port 2 the C6 side.

=========  ===================  =============  ===================  =============
Frequency  Port 1 open, short   Z_I, port 1    Port 2 open, short   Z_I, port 2
=========  ===================  =============  ===================  =============
3.3 GHz    -j2.869, +j124.8     18.92 ohm      -j10.91, +j474.7     71.95 ohm
3.5 GHz    +j1.690, +j267.8     +/-j21.27 ohm  -j5.889, -j933.0     +/-j74.12 ohm
3.8 GHz    +j8.075, -j1680      116.5 ohm      +j1.094, -j227.7     15.78 ohm
=========  ===================  =============  ===================  =============

The image impedances are real only where the open-circuit and short-circuit reactances have opposite signs. On a 1 MHz grid up to 12 GHz that is 2.530 to 3.424 GHz and 3.752 GHz upwards. From 3.425 to 3.751 GHz, between the L6-C5 and L6-C6 resonances, both image impedances are pure reactances. 3.5 GHz lies in that stop band, so at f0 the T matches no resistive source to a resistive load. Below it the T steps a low resistance at the C5 side up to a high one at the C6 side, and above it the other way round.

We also loaded the T with the switch gate of PA35, taken as a linear capacitor at tt (Cgg per um from the device sweeps in design/pa35/sizing.toml). Gate resistance, the Miller current through Cgd and the clamp are left out.

============  ==========  =========================  =========================  =========================
Switch        Gate C      3.3 GHz                    3.5 GHz                    3.8 GHz
============  ==========  =========================  =========================  =========================
520 um        1.159 pF    gain 1.250, Z_in +j23.65   gain 0.9454, Z_in +j36.41  gain 0.7293, Z_in +j60.77
800 um        1.783 pF    gain 0.7864, Z_in +j33.83  gain 0.6233, Z_in +j51.60  gain 0.4979, Z_in +j90.53
============  ==========  =========================  =========================  =========================

The gain is V_gate / V_drain, real and in phase at every point, and Z_in is in ohm at the C5 side. The 520 um switch is the sizing at commit b95a213 and 800 um the first cut of doc/pa35_switch.rst. The driver drain sees a pure inductance that its feed must take up.

The disagreements of this section are:

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Paper
     - The paper has
     - We have
     - Effect on PA35
   * - 13
     - Inductor-Capacitor(LC) Interstage
     - L6, C5 and C6 were tuned together for group delay over 3.1 to 10.6 GHz. No equation gives them.
     - No derivation can reproduce them, so we only evaluate them.
     - PA35 must size its interstage for its gate and driver.
   * - 14
     - Matching Of The Proposed Circuit, (15)
     - Shunt and series resonances force the driver's output impedance to follow the optimum input impedance of the main stage, for enough PAE "through the band".
     - At 3.5 GHz the T sits in its image stop band (3.425 to 3.751 GHz) and its image impedances are pure reactances (+/-j21.27 ohm and +/-j74.12 ohm).
     - Across 3.3 to 3.8 GHz the T turns from a step-up (18.92 to 71.95 ohm) through the stop band into a step-down (116.5 to 15.78 ohm).
   * - 15
     - Inductor-Capacitor(LC) Interstage
     - Nothing on the swing that the main-stage gate needs.
     - The plan asks the interstage to lift the driver's drain swing by about 1.6. Into the PA35 gate the paper's values give 0.9454 (520 um) or 0.6233 (800 um) at 3.5 GHz, and the 520 um gain falls by 4.7 dB from 3.3 to 3.8 GHz.
     - The paper's values are not used in PA35.

Predistortion
-------------

Describing functions
~~~~~~~~~~~~~~~~~~~~

A stage that is driven by a tone of amplitude A at f0 is described by the phasor of its fundamental, F(A) = g1 A + g3 A^3, and of its second harmonic, S(A) = g2 A^2. For the memoryless polynomial of the paper's (3) and (4), y = c1 x + c2 x^2 + c3 x^3, these are g1 = c1, g2 = c2 / 2 and g3 = 3/4 c3. At 3.5 GHz every stage turns the phase, so the coefficients are complex and the cubic acts on the complex envelope as ``c3 |x|^2 x``. Two such stages in cascade, b ahead of a, then have the third-order coefficient

.. math::

   c_3 = a_1 b_3 + a_3 b_1 |b_1|^2

and the condition for cancellation is ``a1 b3 + a3 b1 |b1|^2 = 0``. It falls back to the paper's (6) where b1 is real and positive. With two equal tones of amplitude A at the input, each IM3 tone is ``3/4 |c3| A^3``, so the input intercept amplitude is ``sqrt(4/3 |c1 / c3|)`` and the output intercept ``|c1|`` times it.

lipwend.predistort fits c1 and c3 by least squares to the fundamental phasors of a sweep of at least 8 amplitudes spanning at least 2 to 1, and c2 to the second harmonic with a fourth-order term fitted along. A fit whose RMS error exceeds 1 % of the largest phasor is refused, because the cubic then does not describe the stage.

Where the interstage's cubic comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The interstage of C5, L6 and C6 is linear, so its own b2 and b3 are zero. Its b3 comes from the switch gate. We fit the gate current against the gate voltage in the same sweep as the stage, ``i_g = y1 v_g + y3 |v_g|^2 v_g`` in envelope form. The third-order current flows through z_gate, the impedance that the gate sees looking back into the interstage and the driver (with the driver's EMF shorted, and the gate's own y1 in parallel). To first order in y3,

.. math::

   v_g = b_1 e - z_{gate}\, y_3 |b_1 e|^2 b_1 e, \qquad b_3 = -z_{gate}\, y_3\, b_1 |b_1|^2

with b1 the linear transfer from the driver's EMF e to the gate. Put into the cascade,

.. math::

   a_1 b_3 + a_3 b_1 |b_1|^2 = b_1 |b_1|^2 (a_3 - a_1 z_{gate} y_3)

so the condition holds when z_gate = a3 / (a1 y3), whatever b1 is. The interstage therefore sets the gate swing through b1 and the linearity through z_gate alone. The same product shows that the output intercept goes as ``|a1|^1.5 / |a3 - a1 z_gate y3|^0.5``, again without b1, so two front ends differ in OIP3 by 10 log10 of the ratio of their ``|a3 - a1 z_gate y3|``. A z_gate with a negative real part is not passive, and no network of C5, L6 and C6 can give it.

The second method is ngspice. On a stand-in switch whose gate draws 4 mS v + 20 mA/V^3 v^3, the fitted b1 agrees with the model within 1 % and b3 within 10 %. b3 is 7.3 % off, a listed miss in tests/test_predistort_model.py, because the model leaves out the harmonic currents of the gate and the next order.

Sizing
~~~~~~

``make predistort`` runs ``lipwend predistort`` on the committed sizing and on the extracted pa35_switch, at tt, and writes design/pa35/interstage.toml. The steps are:

- the stage sweep: the class-E network of the sizing with ideal passives, the gate driven at 1.25 V of bias plus a sine of 0.02 to 0.2 V, 10 amplitudes of 60 periods each (a from the output, y from the gate current),
- a study driver for the chain: 48 um of sg13_lv_nmos in 12 fingers at 0.13 um, biased at 0.5 V, with the 2f0 and 4f0 traps of lipwend.classf from a 1 nH coil and the feed tuned with its drain capacitance, all coils ideal at Q 12. Its output impedance at f0 comes from an .ac run. The driver of the driver issue replaces it.
- the solver: a grid of L6 from 0.5 to 4 nH in 0.25 nH steps, each the least drawn spiral of lipwend.spiral at the coil Q floor plus 0, 2, 4, 6 or 8 (its series R and half its oxide capacitance at node X), and of C5 and C6 from 0.1 to 10 pF in 161 steps. A point must lift the drain swing to the gate swing within 2 %. Among the points that keep the driver's load conductance at or below the 3 mW drive budget at the drain swing, the least residue ``|a3 - a1 z_gate y3| / |a3|`` wins. Where none does, the least load conductance wins and the budget is reported as missed. C5 is then bisected for the exact lift.

The lift is the gate amplitude (2.5 V high at 1.25 V of bias, so 1.25 V) over the class-F drain amplitude 4/pi (VDD - V_k) = 0.700 V, which is 1.785. The budget allows 12.24 mS of load conductance. No point of the grid meets it for the 900 um switch of the optimiser's design, whose gate is 2.80 pF. The least load is 36.75 mS at the exact lift (9.01 mW), so the drive budget is missed by a factor of 3, a listed miss for the driver issue. The 560 um switch of the earlier sizing missed it by 0.3 %. The lift, the driver load and z_gate here and in the table below hold for the switch gate fitted inside the sizing's ideal passives (3.97 mS and 2.80 pF at f0). Behind the drawn pa35_output at the same bias the gate is larger and lossier, and the interstage does not lift the drain swing.

Results at tt, from the run of ``make predistort`` whose output is design/pa35/interstage.toml, on the 900 um switch of the optimiser's design, with the fitted gate:

=====================================  ================  ===================
Quantity                               PA35 interstage   Paper, at 3.5 GHz
=====================================  ================  ===================
C5                                     0.8175 pF         1.2 pF
L6                                     0.750 nH          1.8 nH
C6                                     7.499 pF          1 pF
Drain to gate, V_gate / V_drain        1.785             0.3924
Driver load Z_in                       26.8 + j3.5 ohm   28.1 + j67.3 ohm
Gate sees z_gate                       16.7 + j23.9 ohm  3.4 - j5.4 ohm
Residue against an ideal drive         1.403             0.930
=====================================  ================  ===================

L6 is drawn as a single turn of 15.5 um width, 327.5 um outer, with 1.15 ohm at f0 (Q 14.4 at tt, chosen at the Q floor of 14). Unlike the coils of the output stage, L6 holds its floor at the study's corner. At ss_hot no coil under 3 nH reaches Q 12 with widths up to 16 um (the best 2 nH coil has Q 11.56), so the interstage loads the driver more there. The corner study is not run.

The paper's column puts its values, with L6 at Q 12, between the same study driver (416.1 - j22.0 ohm) and gate. The fits at tt are a1 = -0.605 + j3.946, a3 = 19.90 - j28.33 /V^2, y1 = 3.97 + j61.56 mS (2.80 pF) and y3 = 74.78 - j104.8 mA/V^3. The condition needs z_gate = -10.7 - j66.5 ohm. Its real part is negative, so the predistortion condition is not met by any passive interstage at this bias. This is a listed miss. The residue of 1.40 means that the interstage, which must resonate the gate to lift its swing, adds third-order distortion instead of cancelling it. The model's b1 of the sized interstage (0.0381 + j0.0996) agrees with the ngspice sweep with the spiral model of L6 (0.0380 + j0.0991), while the magnitude of its b3 (-0.0016 - j0.0043) is 32 % above the sweep's (-0.0014 - j0.0031). On the 560 um switch the same flow gave a residue of 1.70 with crowding and 1.56 without it, and the condition needed -52.4 - j127.6 ohm.

Two-tone check
~~~~~~~~~~~~~~

benches/twotone.sp drives a chain with two tones 35 MHz apart around f0 behind 50 ohm, and measures both tones and both IM3 products over 2 / spacing after 100 periods. OIP3 is taken at the lower of two levels, and the IM3 slope between them must lie between 2.5 and 3.5. The chain is schematic: the study driver, the interstage (L6 as the spiral model) or one series capacitor equal to C6 in its place, the extracted switch, and the sized class-E network with ideal passives and 1 nH of route on an ideal supply. We ran it once behind the driver's Thevenin equivalent, where the stage's distortion is alone, and once behind the study driver.

=================================  ==========  ==========  ==========================
OIP3 at the 50 ohm load            Interstage  Plain C6    Gain of the interstage
=================================  ==========  ==========  ==========================
Thevenin drive, from fitted a, b   12.76 dBm   15.29 dBm   -2.53 dB
Thevenin drive, from a, y, z_gate                          -2.60 dB
Thevenin drive, two-tone           9.23 dBm    11.92 dBm   -2.68 dB
Study driver, from the chain fit   2.56 dBm    -7.05 dBm   +9.60 dB
Study driver, two-tone             2.94 dBm    -7.13 dBm   +10.07 dB
=================================  ==========  ==========  ==========================

The gain that the fitted coefficients predict, -2.53 dB, agrees with the two-tone run, -2.68 dB, within 0.15 dB, and the model from a, y and z_gate within 0.08 dB, although the absolute intercepts differ by 3.4 to 3.5 dB between the single-tone fits and the two-tone runs. Behind the study driver the interstage gains 10.1 dB. That gain is not predistortion. The interstage gives 9.0 dB more small-signal gain after the driver (6.11 dB against -2.84 dB), and at these levels the driver's own IM3 dominates both chains, so the output intercept moves with the gain that follows the driver. The specification's row oip3_gain_db compares the macro with pa35_plain in this way, and it stays pending until the twotone bench runs on the drawn macro. Magic names the extracted switch's inner nodes differently on every run, and the figures of the study move with it. Between the run above and a run on a clean clone the driver chain's two-tone OIP3 of the interstage moved by 0.32 dB and its IM3 slope from 3.24 to 3.36, while every other figure moved by less than 1 %. CI holds design/pa35/interstage.toml within 1 % and 0.5 dB of the committed copy (lipwend.drift).

The study is at tt only, with the 1.25 V gate bias of the committed sizing. The clamp of the bias issue moves the gate's DC level to the negative peak of the drive, which changes the sign pattern of a3 and y3, and the study must be run again then. Corners, mismatch and the extracted interstage were not run.

The disagreements with the paper's section "Inductor-Capacitor(LC) Interstage" are:

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Paper
     - The paper has
     - We have
     - Effect on PA35
   * - 16
     - (3) and (4)
     - a1 to a3 and b1 to b3 are named the fundamental, second and third harmonics.
     - They are coefficients of a power series. The fundamental of (3) is a1 A + 3/4 a3 A^3 and the second harmonic a2 A^2 / 2.
     - lipwend.predistort fits the power series from the harmonic phasors with those factors.
   * - 17
     - (3) to (7)
     - Real, memoryless polynomials.
     - At 3.5 GHz a1, a3, b1 and b3 are complex (a1 at 98.7 degrees at tt). The envelope form gives ``a1 b3 + a3 b1 |b1|^2``.
     - The condition is solved in complex numbers, for AM-AM and AM-PM together.
   * - 18
     - (5)
     - The expansion keeps a1 b3 + a3 b1^2, a term 3 a3 b1^2 without a power of v_in, and a v_in^7 term, and drops the v_in^5 and v_in^9 terms.
     - (b1 v + b3 v^3)^3 = b1^3 v^3 + 3 b1^2 b3 v^5 + 3 b1 b3^2 v^7 + b3^3 v^9. The second-order terms also reach the third order, so the full coefficient is a1 b3 + 2 a2 b1 b2 + a3 b1^3.
     - The a2 b2 term is left out of the model and is part of its difference from the sweeps.
   * - 19
     - (7) and (8)
     - a1 = b1 = 1, so b3 = -a3.
     - b1 is the lift from drain to gate, 1.785 for PA35 (0.106 from the driver's EMF), not 1.
     - The condition is used in the form z_gate = a3 / (a1 y3), which holds at any b1.
   * - 20
     - Section text
     - The LC interstage is a passive predistortion linearizer that produces an anti-phase and cancels the PA's distortion.
     - The T is linear. Its b3 is the gate's own cubic current through z_gate. At tt and 1.25 V of bias the cancellation needs z_gate = -10.7 - j66.5 ohm, which is not passive.
     - The interstage is sized for the gate swing and the least residue (1.40). The condition is not met, a listed miss.
