KOTIA CID at a gain step: PRBS7 with 72 ones and 72 zeros, the whole TIA held at step {step}, pump running
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
.param vdd=1.8
* The row's step and amplitude, as gain_prbs: step s's full scale is 10 uA x 2^s p-p; step 7 at 1 mA p-p.
.param step=7
.param fs_share=0.78125
.param ipp={fs_share*10u*2**step}
.csparam ipp={ipp}
xword g1n g2n g3n g4n g5n g6n g7n gain_word step={step}
* cid's pattern at a unit amplitude (scripts/prbs.tcl), scaled to ipp: 0 before 0.3 us, one PRBS7 period to settle,
* 63 PRBS7 bits, the 72 ones and 72 zeros (463 ns each), the rest of the period; bits 127 on are scored
.subckt cid_unit pd_a pd_k
.include ../build/stim/cid_unit.spice
.ends cid_unit
xunit unit 0 cid_unit
vunit 0 unit 0
fphoto iin 0 vunit {ipp}
* the light's mean (half of ipp) from power-up until the pattern starts, as under steady light: at steps 6-7 the
* canceller's slow loop (about 10 kHz) takes the mean in the optran, not in the run's 2.95 us
imean iin 0 pwl(0 {ipp/2} 0.3u {ipp/2} 0.3002u 0)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) v(iin) v(xdut.out) @m.xdut.xtop.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
.include ../build/oxide/oxide_save.inc
* settled 25 us from power-up, as gain_prbs at steps 6-7 (the canceller's fast start runs its first 15-23 us)
optran 0 0 0 10n 25u 0
tran 100p 2.95u 0 100p
let vdiff = v(outp) - v(outn)
* the canceller's current: its mean over the scored period, and how far it moves across the 72 ones (bits 190-261,
* 1.522-1.985 us) and across the 72 zeros (to 2.448 us), a share of ipp (the two runs' means would read an
* integrator's ramp up and back down as no move)
let icancel = @m.xdut.xtop.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran cancel_avg avg icancel from=1.117u to=2.95u
meas tran cancel_ones_start find icancel at=1.522u
meas tran cancel_ones_end find icancel at=1.985u
meas tran cancel_zeros_end find icancel at=2.448u
let cancel_ua = cancel_avg*1e6
let cancel_ones_move_pct = (cancel_ones_end - cancel_ones_start)/ipp*100
let cancel_zeros_move_pct = (cancel_zeros_end - cancel_ones_end)/ipp*100
echo "cancel_ua = $&cancel_ua"
echo "cancel_ones_move_pct = $&cancel_ones_move_pct"
echo "cancel_zeros_move_pct = $&cancel_zeros_move_pct"
.include ../build/oxide/oxide_meas.inc
wrdata gain_cid.dat vdiff
rusage all
.endc
.end
