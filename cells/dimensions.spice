* KOTIA dimensions that several netlists, benches and the layout script share; each reads them from here.
* Rref: each half of track_ref's res_high_po reference, um at W 1.41 (Zt centred in 15-26 kOhm, dark and lit)
.param rref_half_l = 348
* tia_core's p-well islands around Mfb and each replica unit, as layout/tia_core.tcl draws them, um: the unit's
* L 5 and W 1.45 plus the guard tap and 0.3 um to the n-well walls
.param island_x = 7.2
.param island_y = 3.79
.param island_area = {island_x*island_y}
.param island_perim = {2*(island_x + island_y)}
* gain_shunts: each shunt's length, um, and for shunts 4-7 its finger count (W 1.45 um a finger); shunts 1-3 are W 1.0
* fingers, 1 and 2 strings of 4 and 2. Step s's Zt at 1 MHz is 2^-s of the top step's at tt, the 1/gm1 term included
* (steps 4-7 on gain_load, the real raised load, with its vcas lift).
.param shunt1_l = 0.87
.param shunt2_l = 0.895
.param shunt3_l = 0.935
.param shunt4_nf = 1
.param shunt4_l = 0.651
.param shunt5_nf = 2
.param shunt5_l = 0.738
.param shunt6_nf = 4
.param shunt6_l = 0.835
.param shunt7_nf = 6
.param shunt7_l = 0.837
