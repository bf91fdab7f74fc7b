* gain_ctrl: the stepped gain control's wiring, one subcircuit shared by the TIA (cells/kotia.spice) and the block
* benches (benches/gain_fixture.spice, benches/model_core.sp), so that every run carries the same cells, junctions
* and wire loads. The word g1n..g7n is active low (step s: g1n..g<s>n at vss).
* - gain_shunts: seven feedback shunts across Mfb (in to fb), in Mfb's island;
* - shunt_gate: their own gate line vgl, from vgs like Mfb's vgb;
* - shunt_drive: each shunt's gate switch between vgl and vss;
* - gain_load: the raised load of steps 4-7 on the core's output and the dummy's, on the core's supply pin;
* - gain_cancel: the DC photocurrent canceller of steps 6-7 into the input, on the core's supply pin, its off copy
*   on the dummy's input.
* The top step's overload clamp is not in here: cells/ovl_clamp_wired.spice, beside gain_ctrl in the TIA, with a
* load model of it in the block benches (benches/ovl_clamp_load.spice).
* Ports: in fb (Mfb's source and drain sides), vgs (gate_buf's output), out outd (the core's and the dummy's
* outputs), din (the dummy's input), ibias (bias_gen's reference line), vbp vcas (the shared load and cascode
* bias), the word, vdd_core (the core's supply pin), vdd (the deep n-well's bias) and vss.
.subckt gain_ctrl in fb vgs out outd din ibias vbp vcas g1n g2n g3n g4n g5n g6n g7n vdd_core vdd vss
xshunts in fb sg1 sg2 sg3 sg4 sg5 sg6 sg7 vss gain_shunts
xsgate vgs vgl fb vss shunt_gate
xsdrive g1n g2n g3n g4n g5n g6n g7n sg1 sg2 sg3 sg4 sg5 sg6 sg7 vgl vss shunt_drive
xload out outd vbp vcas g4n vdd_core vss gain_load
xcancel in out din g6n ibias vdd_core vss gain_cancel
* Mfb's island grown by the shunts (about 140 um2 more, perimeter 54 um, a layout estimate) on the input; the
* shunt drivers' PMOS n-wells on vgl (about 3 um tall with their guards, 3 um wide for the W 0.42 passes and 3.4,
* 4.3 and 5.1 um for MP5-MP7) to the substrate.
xisl_shunts in vdd junction_pw2dn area=140 pj=54 vr=1.15
xwell_vgl vss vgl junction_ps2nw area=75 pj=92 vr=1.8
* the canceller's switch wells to the substrate, each on its switch's source: MCO's and MND's on nc (about 10 x 9 um with
* the guard), MSI's and MHI's on xi (about 5 x 4 um); both stand at out's level off, nc at in + MCO's drop on
xwell_cancel_nc vss xcancel.nc junction_ps2nw area=90 pj=38 vr=0.9
xwell_cancel_xi vss xcancel.xi junction_ps2nw area=20 pj=18 vr=0.8
* Estimated wire loads, 0.1 fF/um: the shunts' input and fb taps, the line vgl (about 50 um), and each shunt's
* gate wire from its driver (about 20 um).
cw_shunt_in in vss 3f
cw_shunt_fb fb vss 3f
cw_vgl vgl vss 5f
cw_sg1 sg1 vss 2f
cw_sg2 sg2 vss 2f
cw_sg3 sg3 vss 2f
cw_sg4 sg4 vss 2f
cw_sg5 sg5 vss 2f
cw_sg6 sg6 vss 2f
cw_sg7 sg7 vss 2f
* the canceller's taps: MCO and MSI at the input (about 20 um), RSO at out, its off copy at din
cw_cancel_in in vss 2f
cw_cancel_out out vss 2f
cw_cancel_din din vss 1f
.ends gain_ctrl
