KOTIA out_stage start-up: supply and bias ramped from 0 in 10 us; the pair's tail current at 20 us against its settled value
.include ../build/xschem/out_stage.spice
.include ../build/xschem/bias_gen.spice
.param vdd=1.8
* DC values for the settled operating point, ramps for the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias 0 ibias dc 20u pwl(0 0 10u 20u)
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vcas ibp_ref ibn_ota ibn_pump ibp_out vdd 0 bias_gen
vterm_ref ibp_ref vdd 0
vterm_ota ibn_ota 0 0
vterm_pump ibn_pump 0 0
* Inputs at the TIA's dark level from a copy of its input device, fed from the same ramp; inp through the
* TIA's output resistance, inn through vref's filter.
icm_diode vdd cm_diode dc 40u pwl(0 0 10u 40u)
xcm_diode cm_diode cm_diode 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
rsrc cm_diode inp 1k
rvref cm_diode inn 200k
cvref inn 0 3.3p
xdut inp inn outp outn ibp_out vdd 0 out_stage
cloadp outp 0 150f
cloadn outn 0 150f
.include out_wells.spice
.control
save v(vdd) v(xdut.nd4) v(xdut.vgu) v(xdut.nsu) @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmtn.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmsui.msky130_fd_pr__nfet_01v8[id]
* Settled value: the operating point at the full supply and bias, which the start-up leg makes unique.
op
let itail_op = @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id]
let itail_99 = 0.99*itail_op
set itail_op_v = "$&itail_op"
set itail_99_v = "$&itail_99"
let itail_op_n = @m.xdut.xmtn.msky130_fd_pr__pfet_01v8[id]
set itail_op_n_v = "$&itail_op_n"
* From all nodes at 0 (uic): the power-up itself, the multiplier's zero-current state included.
tran 5n 20u 0 5n uic
let itail = @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id]
meas tran itail_p_20u avg itail from=19.9u to=20u
meas tran itail_n_20u avg @m.xdut.xmtn.msky130_fd_pr__pfet_01v8[id] from=19.9u to=20u
meas tran istart_20u avg @m.xdut.xmsui.msky130_fd_pr__nfet_01v8[id] from=19.9u to=20u
meas tran t_99 when itail=$itail_99_v rise=1
* Ringing of the multiplier after the ramp would show as a peak above the settled value.
meas tran itail_peak max itail from=10u to=20u
let bias_ratio = itail_p_20u/$itail_op_v
let bias_ratio_n = itail_n_20u/$itail_op_n_v
let itail_ua = 1e6*$itail_op_v
let itail_20u_ua = 1e6*itail_p_20u
let t_settle_us = 1e6*t_99
let overshoot_pct = 100*(itail_peak/$itail_op_v - 1)
let start_leak_pa = 1e12*istart_20u
echo "bias_ratio = $&bias_ratio"
echo "bias_ratio_n = $&bias_ratio_n"
echo "itail_settled_ua = $&itail_ua"
echo "itail_20us_ua = $&itail_20u_ua"
echo "t_99pct_us = $&t_settle_us"
echo "overshoot_pct = $&overshoot_pct"
echo "start_leak_pa = $&start_leak_pa"
.endc
.end
