KOTIA out_stage alone: differential gain at 1 MHz, -3 dB bandwidth, large-signal gain at 0.22 V, input noise
.include ../build/xschem/out_stage.spice
.include ../build/xschem/bias_gen.spice
.param vdd=1.8
vdd vdd 0 {vdd}
* The stage's own supply current through a 0 V probe.
vdd_stage vdd vdd_os 0
* Bias current through its source impedance, as the TIA's benches feed it; the unused mirror outputs
* terminate on the rail they would sink from or source to.
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* Copy of the TIA's input device at its density (M1 is W 80 at 400 uA): its Vgs is the TIA's dark output level.
icm_diode vdd cm_diode 40u
xcm_diode cm_diode cm_diode 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
* The common mode is set to that level after a first operating point; inp through the TIA's closed-loop
* output resistance, inn through vref's 200 kOhm / 3.3 pF filter.
vcm cm 0 dc 0.65
vsig sig cm dc 0 ac 1
rsrc sig inp 1k
rvref cm inn 200k
cvref inn 0 3.3p
xdut inp inn outp outn ibp_out vdd_os 0 out_stage
cloadp outp 0 150f
cloadn outn 0 150f
.include out_wells.spice
.control
save v(inp) v(inn) v(outp) v(outn) v(cm_diode) v(vdd_os) i(vdd_stage) v(xdut.lsp) v(xdut.lsn) v(xdut.sp)
+ v(xdut.sn) v(xdut.dp) v(xdut.dn)
+ @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmtn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[gm]
op
let vcm_set = v(cm_diode)
set vcm_v = "$&vcm_set"
alter vcm dc = $vcm_v
op
let itail_ua = 1e6*@m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id]
let idd_ma = 1e3*i(vdd_stage)
* Headroom above saturation (Vds - Vdsat) dark: tail, pair, level-shift sink.
let tail_margin = v(vdd_os) - v(xdut.sp) - @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[vdsat]
let pair_margin = v(xdut.sp) - v(xdut.dp) - @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[vdsat]
let sink_margin = v(xdut.lsp) - @m.xdut.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let gm_ms = 1e3*@m.xdut.xmpp.msky130_fd_pr__pfet_01v8[gm]
let offset_mv = 1e3*(v(outp) - v(outn))
let pair_gate = v(xdut.lsp)
echo "vcm_v = $vcm_v"
echo "itail_ua = $&itail_ua"
echo "pair_gm_ms = $&gm_ms"
echo "idd_ma = $&idd_ma"
echo "tail_margin_v = $&tail_margin"
echo "pair_margin_v = $&pair_margin"
echo "sink_margin_v = $&sink_margin"
echo "pair_gate_v = $&pair_gate"
echo "offset_mv = $&offset_mv"
* Small signal: gain at 1 MHz, -3 dB bandwidth, peaking; gains of the three sections (level shift, pair,
* followers) at 1 MHz.
ac dec 50 100k 10g
let vid = v(inp) - v(inn)
let gain_ac = mag((v(outp) - v(outn))/vid)
let shift_ac = mag((v(xdut.lsp) - v(xdut.lsn))/vid)
let pair_ac = mag((v(xdut.dn) - v(xdut.dp))/(v(xdut.lsp) - v(xdut.lsn)))
let follower_ac = mag((v(outp) - v(outn))/(v(xdut.dn) - v(xdut.dp)))
meas ac gain_1m find gain_ac at=1e6
meas ac shift_1m find shift_ac at=1e6
meas ac pair_1m find pair_ac at=1e6
meas ac follower_1m find follower_ac at=1e6
let gain_3db = gain_1m/sqrt(2)
meas ac f3db when gain_ac=$&gain_3db fall=1 from=1e6
meas ac gain_max max gain_ac from=1e6 to=10e9
let bw_mhz = f3db/1e6
let peaking_db = 20*log10(gain_max/gain_1m)
* A flat response reads 0: the max's window starts at 1 MHz, where find interpolates a hair higher.
if peaking_db < 0
  let peaking_db = 0
end
echo "gain = $&gain_1m"
echo "shift_gain = $&shift_1m"
echo "pair_gain = $&pair_1m"
echo "follower_gain = $&follower_1m"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
* Large signal: inp swept 0 to 0.25 V above the dark level (the output rises with light, so one-sided),
* gain as the chord from 0 to 0.22 V against the slope at 0.
dc vsig 0 0.25 0.005
let vod = v(outp) - v(outn)
let vid_dc = v(inp) - v(inn)
meas dc vod_0 find vod at=0
meas dc vod_5m find vod at=0.005
meas dc vod_22 find vod at=0.22
meas dc vid_22 find vid_dc at=0.22
let vls = v(xdut.lsp) - v(xdut.lsn)
let vpd = v(xdut.dn) - v(xdut.dp)
meas dc vls_0 find vls at=0
meas dc vls_5m find vls at=0.005
meas dc vls_22 find vls at=0.22
meas dc vpd_0 find vpd at=0
meas dc vpd_5m find vpd at=0.005
meas dc vpd_22 find vpd at=0.22
let shift_large_ratio = ((vls_22 - vls_0)/vid_22)/((vls_5m - vls_0)/0.005)
let pair_large_ratio = ((vpd_22 - vpd_0)/(vls_22 - vls_0))/((vpd_5m - vpd_0)/(vls_5m - vls_0))
let follower_large_ratio = ((vod_22 - vod_0)/(vpd_22 - vpd_0))/((vod_5m - vod_0)/(vpd_5m - vpd_0))
let gain_dc0 = (vod_5m - vod_0)/0.005
let gain_large = (vod_22 - vod_0)/vid_22
let large_ratio = gain_large/gain_dc0
echo "gain_dc = $&gain_dc0"
echo "gain_large = $&gain_large"
echo "large_ratio = $&large_ratio"
echo "shift_large_ratio = $&shift_large_ratio"
echo "pair_large_ratio = $&pair_large_ratio"
echo "follower_large_ratio = $&follower_large_ratio"
* The saves above would keep the noise analysis's vectors out.
delete all
* Input-referred noise, 1 kHz to 120 MHz: in all, and the stage's own (less the bench's 1 kOhm and vref filter).
noise v(outp,outn) vsig dec 20 1k 120meg 1
let noise_uv = inoise_total*1e6
let noise_na = inoise_total/20e3*1e9
let src_sq = onoise_total_rsrc^2 + onoise_total_rvref^2
let noise_stage_uv = 1e6*sqrt(onoise_total^2 - src_sq)*inoise_total/onoise_total
echo "noise_uv = $&noise_uv"
echo "noise_na_20k = $&noise_na"
echo "noise_stage_uv = $&noise_stage_uv"
.endc
.end
