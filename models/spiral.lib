* Octagonal TopMetal2 coil of lipwend.spiral, named as the kit's LVS deck extracts it

* Benches must set rsh_tm1 and rsh_tm2 (ohm/sq at 27 C) for their corner. The lib gives no default
* for them, so a bench that leaves them out stops with an error instead of running at typical values.

* R_ac / R_dc of a strip, skin layer on both faces (Yue and Wong, "Physical modeling of spiral
* inductors on silicon", section II, applied to each face with half the thickness)
.func spiral_skin(rsh, t, f) = {f > 0 ? (t / 2) / (sqrt(rsh * t / (3.14159265358979 * f * 1.25663706143592e-6))
+ * (1 - exp(-(t / 2) / sqrt(rsh * t / (3.14159265358979 * f * 1.25663706143592e-6))))) : 1}

* series R at a temperature: TopMetal2 turns, TopMetal1 under them when strapped, TopMetal1 crossovers
.func spiral_strip(rsh, tc, temp, t, f, len, w) = {rsh * (1 + tc * (temp - 27)) * spiral_skin(rsh * (1 + tc * (temp - 27)), t, f) * len / w}
.func spiral_r(temp, rsh2, rsh1, f, len2, len1, w, under) = {(under > 0
+ ? 1 / (1 / spiral_strip(rsh2, 3800e-6, temp, 3e-6, f, len2, w) + 1 / spiral_strip(rsh1, 3700e-6, temp, 2e-6, f, len2, w))
+ : spiral_strip(rsh2, 3800e-6, temp, 3e-6, f, len2, w)) + spiral_strip(rsh1, 3700e-6, temp, 2e-6, f, len1, w)}

.subckt inductor2 LA LB SUB w=2u s=2u d=15.48u nr_r=1 cox=1 tm1_under=0 freq=3.5e9

* MODIFIED WHEELER
.param dmean = {d + nr_r * w + (nr_r - 1) * s}
.param fill = {(nr_r * w + (nr_r - 1) * s) / dmean}
.param lcoil = {2.25 * 1.25663706143592e-6 * nr_r * nr_r * dmean / (1 + 3.55 * fill)}

* CENTRE-LINE LENGTHS
.param pitch = {w + s}
.param outer = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param len_tm2 = {8 * 0.414213562373095 * (nr_r * (outer - w) - pitch * nr_r * (nr_r - 1)) + (nr_r - 1) * (1.41421356237310 - 2) * pitch}
.param len_tm1 = {(nr_r - 1) * 1.41421356237310 * pitch}

* SERIES R
* tc1 and tc2 are fitted through -40, 27 and 125 C, the corner temperatures, so R is exact there
* with the skin depth following the resistivity.
.param r_nom = {spiral_r(27, rsh_tm2, rsh_tm1, freq, len_tm2, len_tm1, w, tm1_under)}
.param slope_cold = {(spiral_r(-40, rsh_tm2, rsh_tm1, freq, len_tm2, len_tm1, w, tm1_under) / r_nom - 1) / -67}
.param slope_hot = {(spiral_r(125, rsh_tm2, rsh_tm1, freq, len_tm2, len_tm1, w, tm1_under) / r_nom - 1) / 98}
.param tc2_fit = {(slope_hot - slope_cold) / 165}
.param tc1_fit = {slope_cold + 67 * tc2_fit}

* CROSSOVER VIAS
* two TopVia2 landings of 1.1 ohm cuts at each crossover, as many cuts across the turn as fit, squared
.param across = {floor((w - 1.0e-6 + 1.06e-6) / 1.96e-6 + 1e-9)}
.param r_vias = {(nr_r - 1) * 2 * 1.1 / (across * across)}

* OXIDE CAPACITANCE
* TopMetal2 sits 11.23 um and TopMetal1 6.43 um above the silicon, eps_r 4.1. The winding is one plate
* over its band, with a Sakurai-Tamaru edge term on its outer and inner outline.
.param height = {tm1_under > 0 ? 6.43e-6 : 11.23e-6}
.param thick = {tm1_under > 0 ? 7.8e-6 : 3e-6}
.param band = {0.828427124746190 * (outer * outer - d * d)}
.param outline = {8 * 0.414213562373095 * (outer + d)}
.param coxide = {8.8541878128e-12 * 4.1 * (band / height + 1.40 * pwr(thick / height, 0.222) * outline
+ + len_tm1 * w / 6.43e-6)}

L1 LA mid {lcoil}
R1 mid vias {r_nom} tc1={tc1_fit} tc2={tc2_fit}
R2 vias LB {r_vias}
C1 LA SUB {cox * coxide / 2}
C2 LB SUB {cox * coxide / 2}
.ends inductor2
