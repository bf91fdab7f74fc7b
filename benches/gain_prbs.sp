KOTIA stepped PRBS7: the whole TIA held at gain step {step}, pump running, fs_share x the step's full scale p-p
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
.param vdd=1.8
* The row's step and amplitude: step s's full scale is 10 uA x 2^s p-p (steps 0-7).
.param step=7
.param fs_share=1
.param ipp={fs_share*10u*2**step}
.csparam ipp={ipp}
.csparam step_n={step}
xword g1n g2n g3n g4n g5n g6n g7n gain_word step={step}
* PRBS7 of a unit amplitude (scripts/prbs.tcl, 200 ps edges), scaled to ipp: 0 before 50 ns, then 254 bits, the
* first PRBS7 period to settle the light's mean, the second scored
.subckt prbs_unit pd_a pd_k
.include ../build/stim/prbs7_unit.spice
.ends prbs_unit
xunit unit 0 prbs_unit
vunit 0 unit 0
fphoto iin 0 vunit {ipp}
* The light's mean (half of ipp) from power-up until the pattern starts, as under steady light: Mfb's gate takes
* its DC share of the mean in about 1.4 us, the canceller's slow loop (about 10 kHz) at steps 6-7 in the optran.
* With the light dark until the pattern, step 0's gate sat 29 mV high in the scored period at ss_cold and steps 4-5
* read DCD 1.7 points low there (design review).
imean iin 0 pwl(0 {ipp/2} 50n {ipp/2} 50.2n 0)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
* M1's drain current, read from a copy of M1 (tia_core's schematic size) held at M1's gate and drain voltages by
* ideal buffers that draw nothing from the circuit: the drawn M1 is sixteen extracted fingers with no fixed names
esense_gate m1_gate 0 iin 0 1
esense_drain m1_drain_drv 0 xdut.xtop.xcore.n1 0 1
vsense_m1 m1_drain_drv m1_drain 0
xm1_copy m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
+ nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
.control
save v(outp) v(outn) i(vsense_m1)
.include ../build/oxide/oxide_save.inc
* Operating point: the end of the settling transient from power-up at the step (below). When it was 12 us with the
* light dark until the pattern: at step 5, 1.5 x, at ss_cold and ff_hot, 24 us moved DCD 0.008 points, the thin-oxide peak 0.6 mV and M1's least current 0.7 %; 4 us left the oxide peak
* 0.14 V low at ff_hot. A 200 ps cap on the step took a third off the time but moved DCD 0.25 points at ss_cold; 100 ps
* is within 0.14 points of 50 ps (runs build/runs/gp5_*, the optran's step capped at 5 ns; 10 ns as the other
* benches of the running TIA).
* At steps 6-7 the canceller's fast start runs 15-23 us after power-up (ff_cold to ss_hot): their settling is 25 us.
* At steps 0-5, with the light's mean on from power-up, 12 us read step 4's DCD at ss_cold 4.92 against 4.74 % at 24 us
* (review R10): 20 us.
set settle = 20u
if step_n >= 6
  set settle = 25u
end
optran 0 0 0 10n $settle 0
tran 100p 1.69u 0 100p
let vdiff = v(outp) - v(outn)
* over the whole run, the pattern's first edges included
meas tran m1_min_a min i(vsense_m1)
.include ../build/oxide/oxide_meas.inc
let m1_min_ua = m1_min_a*1e6
let ipp_ua = ipp*1e6
echo "ipp_ua = $&ipp_ua"
echo "m1_min_ua = $&m1_min_ua"
wrdata gain_prbs.dat vdiff
rusage all
.endc
.end
