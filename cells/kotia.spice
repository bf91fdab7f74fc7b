* kotia: 20 kOhm differential TIA top level. kotia_wired holds the leaf cells, estimated wire loads and the
* junctions of the feedback MOSFETs', the replica units' and out_stage's wells;
* the three feedback wires (out-fb, dummy out-fb, OTA out-vgfb) are ports, so the stability bench can cut them, and
* each block's supply pin is a port of its own, so the operating-point bench can read the supply current by block.
.include dimensions.spice
.include junctions.spice
.include out_stage_wells.spice
.include gain_ctrl.spice
.include ovl_clamp_wired.spice
.subckt kotia_wired iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd vss out fb outd fbd vota vgfb park vdd_core vdd_dummy vdd_ref vdd_pump
+ vdd_out vdd_bias
* tia_core's port vgu is the units' gate line, driven from fb_gate's vgu
xcore iin fb out vgu vgb stop rbot vcas vbp vdd_core vss tia_core
xbuf vgfb vgs ibn_ota vpump vss vdd_pump gate_buf
xgate vgs vgb vgu fb outd vss fb_gate
xdummy din fbd outd vref vgu vcas vbp vdd_dummy vss tia_dummy
xref stop rtop din rbot ibp_ref vdd_ref vss track_ref
xota stop rtop vota ibn_ota vpump vss track_ota
xpump vpump ibn_pump vdd_pump vss park gate_pump
xout out vref outp outn ibp_out vdd_out vss out_stage
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd_bias vss bias_gen
* Gain control (cells/gain_ctrl.spice): the feedback shunts across Mfb in its island on their own gate line, their
* gate switches, the raised load of steps 4-7 for the core and the dummy, and the canceller of steps 6-7 (both on
* the core's supply pin).
xgain iin fb vgs out outd din ibias vbp vcas g1n g2n g3n g4n g5n g6n g7n vdd_core vdd vss gain_ctrl
* The top step's overload clamp (cells/ovl_clamp_wired.spice), on the core's supply pin
xclamp iin fb din g1n vcas vdd_core vss ovl_clamp_wired
* p-well/deep-n-well junctions (DNW on vdd) of the islands, as drawn: tia_core's ten (cells/junctions.spice) and the
* dummy feedback MOSFET's on din, each its kit junction's capacitance at its reverse bias vr at the typical corner.
xislands iin rbot xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.s7 vdd tia_core_islands
xisl_dummy din vdd junction_pw2dn area={island_area} pj={island_perim} vr=1.16
* out_stage's well junctions (cells/out_stage_wells.spice, shared with the stage's block benches)
xout_wells xout.lsp xout.lsn xout.sp xout.sn xout.nk outp outn vdd vss out_stage_wells
* gate_buf's n-wells off vdd, to the substrate: the follower's on vgs and the level-shift diode's on fdr (about
* 5 x 6 um each with the generator's guard)
xwell_vgs vss vgs junction_ps2nw area=30 pj=22 vr=2.05
xwell_fdr vss xbuf.fdr junction_ps2nw area=30 pj=22 vr=1.07
* Estimated wire loads of the routes between blocks, 0.1 fF/um. tia_core's own wiring comes from its extracted
* layout, so its input, output and string-top nets carry no estimate.
cw_vref vref vss 10f
cw_vgfb vgfb vss 10f
cw_vgu vgu vss 30f
cw_rtop rtop vss 8f
cw_din din vss 10f
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends kotia_wired

.subckt kotia iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd vss
xtop iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd vss out out outd outd vgfb vgfb vss vdd vdd vdd vdd vdd vdd kotia_wired
.ends kotia
