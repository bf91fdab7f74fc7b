KOTIA operating point for the datasheet: gate drive, pumped rail, feedback MOSFET overdrive, output-pair headroom
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
iph iin 0 dc 0
* The top level with each block's supply through a 0 V probe.
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 out out outd outd vgfb vgfb 0 vdd_core vdd_dummy vdd_ref vdd_pump vdd_out vdd_bias
+ kotia_wired
vprobe_core vdd vdd_core 0
vprobe_dummy vdd vdd_dummy 0
vprobe_ref vdd vdd_ref 0
vprobe_pump vdd vdd_pump 0
vprobe_out vdd vdd_out 0
vprobe_bias vdd vdd_bias 0
.control
optran 0 0 0 10n 12u 0
op
let vgfb_v = v(vgfb)
let vpump_v = v(xdut.vpump)
let vin_v = v(iin)
let vgs_v = v(xdut.vgs)
let vgb_v = v(xdut.vgb)
let buf_headroom_v = v(xdut.vpump) - v(xdut.vgs)
let mfb_vgs_v = v(xdut.vgb) - v(iin)
* Vth and the small-signal resistance from the dummy's Mfb: the same device on an equal gate (vgu = vgb in the
* dark) at the dark level
* (the main one sits in the drawn core, whose extracted devices have other names)
let mfb_vth_v = @m.xdut.xdummy.xmfb.msky130_fd_pr__nfet_01v8_lvt[vth]
let mfb_vov_v = mfb_vgs_v - mfb_vth_v
let mfb_r_kohm = 1/@m.xdut.xdummy.xmfb.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
* saturation current of a triode device with its body on the source, n = 1.25 as in the plan
let mfb_isat_ua = mfb_vov_v/(2*1.25*mfb_r_kohm*1000)*1e6
let pair_tail_vsd_p = v(vdd) - v(xdut.xout.sp)
let pair_tail_vsd_n = v(vdd) - v(xdut.xout.sn)
let cascode_node_v = v(xdut.xcore.n1)
let idd_ma = -i(vdd)*1000
echo "vgfb_v = $&vgfb_v"
echo "vgs_v = $&vgs_v"
echo "vgb_v = $&vgb_v"
echo "buf_headroom_v = $&buf_headroom_v"
echo "vpump_v = $&vpump_v"
echo "vin_v = $&vin_v"
echo "mfb_vgs_v = $&mfb_vgs_v"
echo "mfb_vth_v = $&mfb_vth_v"
echo "mfb_vov_v = $&mfb_vov_v"
echo "mfb_r_kohm = $&mfb_r_kohm"
echo "mfb_isat_ua = $&mfb_isat_ua"
echo "pair_tail_vsd_p = $&pair_tail_vsd_p"
echo "pair_tail_vsd_n = $&pair_tail_vsd_n"
echo "cascode_node_v = $&cascode_node_v"
echo "idd_ma = $&idd_ma"
* Supply current by block, mA, averaged over 0.2 us (6-10 pump cycles) of a transient from the same settled
* state, since the pump's ring has no DC current; track_ota runs from the pump's rail, so its share is the pump's.
tran 0.2n 0.2u 0 0.2n
meas tran i_core avg i(vprobe_core) from=0 to=0.2u
let idd_core_ma = i_core*1000
echo "idd_core_ma = $&idd_core_ma"
meas tran i_dummy avg i(vprobe_dummy) from=0 to=0.2u
let idd_dummy_ma = i_dummy*1000
echo "idd_dummy_ma = $&idd_dummy_ma"
meas tran i_ref avg i(vprobe_ref) from=0 to=0.2u
let idd_ref_ma = i_ref*1000
echo "idd_ref_ma = $&idd_ref_ma"
meas tran i_pump avg i(vprobe_pump) from=0 to=0.2u
let idd_pump_ma = i_pump*1000
echo "idd_pump_ma = $&idd_pump_ma"
meas tran i_out avg i(vprobe_out) from=0 to=0.2u
let idd_out_ma = i_out*1000
echo "idd_out_ma = $&idd_out_ma"
meas tran i_bias avg i(vprobe_bias) from=0 to=0.2u
let idd_bias_ma = i_bias*1000
echo "idd_bias_ma = $&idd_bias_ma"
meas tran i_total avg i(vdd) from=0 to=0.2u
let idd_avg_ma = -i_total*1000
echo "idd_avg_ma = $&idd_avg_ma"
.endc
.end
