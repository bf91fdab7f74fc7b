* ovl_clamp_wired: the top step's overload clamp (ovl_clamp) with its well junction and estimated wire loads, beside
* gain_ctrl in the TIA (cells/kotia.spice). Not in gain_ctrl: the block benches carry a load model of it instead
* (benches/ovl_clamp_load.spice), as the whole cell's DC solve cost those benches 2.5 times their CPU (design notes).
* Ports: in fb (Mfb's source and drain sides), din (the dummy's input), g1n (armed at the top step, g1n high), vcas
* (the cascode bias), vdd_core (the core's supply pin) and vss.
.subckt ovl_clamp_wired in fb din g1n vcas vdd_core vss
xclamp in fb din g1n vcas vdd_core vss ovl_clamp
* the clamp's vsw n-well (MP1, MP3, MP5, MPI, MFZP: about 6 x 5 um with its guard) to the substrate
xwell_clamp_vsw vss xclamp.vsw junction_ps2nw area=30 pj=22 vr=1.7
* Estimated wire loads, 0.1 fF/um.
* the overload clamp's taps: MDI and MSW at the input and MSW at fb (about 20 um each), its din copies (10 um)
cw_clamp_in in vss 2f
cw_clamp_fb fb vss 2f
cw_clamp_din din vss 1f
* the clamp's own fast nodes, 0.1 fF/um in a cell about 15 x 12 um: det (six devices, about 8 um), the pair's tail
* (4 um), x2 to MP1 (6 um), the inverter's in and out (4 and 6 um), and ctl out to MSW beside the input (15 um)
cw_clamp_det xclamp.det vss 0.8f
cw_clamp_tl xclamp.tl vss 0.4f
cw_clamp_x2 xclamp.x2 vss 0.6f
cw_clamp_x3 xclamp.x3 vss 0.4f
cw_clamp_x3b xclamp.x3b vss 0.6f
cw_clamp_ctl xclamp.ctl vss 1.5f
* the hold's bound node bnd (MLAC, MNBR and MBD side by side, about 5 um)
cw_clamp_bnd xclamp.bnd vss 0.5f
.ends ovl_clamp_wired
