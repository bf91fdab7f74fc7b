* KOTIA's reverse-biased well junctions, written as their depletion capacitance at the bias point.
* Why not the kit's diode element: after a transient operating point (optran), ngspice's diode keeps its
* capacitance's integration conductance (2C/h of the last time step) in its small-signal model, so each junction
* read 10-40 kOhm to its rail in .ac and .noise (design notes, "The linearisation's error traced to the junction
* diodes"). These junctions stay reverse biased in every run (their DC current is under 1 fA), so only the charge
* matters; it is the kit's own: the equations and numbers of the kit's parasitic junction models
* sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor and _ps2nw_noresistor (level 3, tlevc 1, tref 30 C),
* C = area cj (1 + cta dT) / (1 + vr/(pb - tpb dT))^mj + pj cjsw (1 + ctp dT) / (1 + vr/(php - tphp dT))^mjsw,
* dT = T - 30 C, with the library's corner multipliers. area in um2, pj in um, vr the junction's reverse bias at
* the typical corner (V); between the supply corners a node's own bias moves its capacitance under 5 %.
* Each is a plain capacitor: its value at 27 C, and tc1, tc2 (ngspice's capacitor temperature coefficients, about
* the circuit's tnom of 27 C) through the equation's values at -40 and 105 C, so it is exact at the three corner
* temperatures. (An expression on temper would make ngspice build the capacitor from controlled sources.)
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj/9.155e-05}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_func_nw_pw_cj}

.func c_pw2dn(a, p, v, t) = {1e-12*0.00038945*sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult*a
+ *(1 + 0.0016157*(t - 30))*(1 + v/(0.58758 - 0.0025003*(t - 30)))**(-0.33982)
+ + 1e-6*3.743e-10*sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult*p
+ *(1 + 0.0008*(t - 30))*(1 + v/(0.5348 - 0.001675*(t - 30)))**(-0.23357)}
.func c_ps2nw(a, p, v, t) = {1e-12*9.155e-05*sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult*a
+ *(1 + 0.00165*(t - 30))*(1 + v/(0.5348 - 0.0022563*(t - 30)))**(-0.4509)
+ + 1e-6*5.822e-10*sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult*p
+ *(1 + 0.0008*(t - 30))*(1 + v/(0.5348 - 0.00165*(t - 30)))**(-0.2433)}
* the quadratic through C(-40), C(27) and C(105): g = C(t)/C(27) - 1 at t - 27 = -67 and 78
.func tc2_fit(gm, gp) = {(gp/78 + gm/67)/145}
.func tc1_fit(gm, gp) = {-gm/67 + 67*tc2_fit(gm, gp)}

* p-well island in deep n-well: pw is the island, dnw the deep n-well
.subckt junction_pw2dn pw dnw area=1 pj=1 vr=1
.param c27 = {c_pw2dn(area, pj, vr, 27)}
.param gm = {c_pw2dn(area, pj, vr, -40)/c27 - 1}
.param gp = {c_pw2dn(area, pj, vr, 105)/c27 - 1}
cj pw dnw {c27} tc1={tc1_fit(gm, gp)} tc2={tc2_fit(gm, gp)}
.ends junction_pw2dn

* n-well in the p substrate: ps is the substrate, nw the well
.subckt junction_ps2nw ps nw area=1 pj=1 vr=1
.param c27 = {c_ps2nw(area, pj, vr, 27)}
.param gm = {c_ps2nw(area, pj, vr, -40)/c27 - 1}
.param gp = {c_ps2nw(area, pj, vr, 105)/c27 - 1}
cj ps nw {c27} tc1={tc1_fit(gm, gp)} tc2={tc2_fit(gm, gp)}
.ends junction_ps2nw

* tia_core's p-well islands in deep n-well on vdd, as drawn (size in cells/dimensions.spice, which the including
* deck reads): Mfb's on the input, each replica unit's on its own source (rbot, then the string's taps s1-s7), at
* the reverse bias of each node at the typical corner's operating point (vdd less its level).
.subckt tia_core_islands in rbot s1 s2 s3 s4 s5 s6 s7 vdd
xisl_fb in vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.15
xisl_r1 rbot vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.35
xisl_r2 s1 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.31
xisl_r3 s2 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.27
xisl_r4 s3 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.22
xisl_r5 s4 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.18
xisl_r6 s5 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.13
xisl_r7 s6 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.08
xisl_r8 s7 vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.03
.ends tia_core_islands
