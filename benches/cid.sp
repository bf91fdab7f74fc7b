KOTIA consecutive identical digits: PRBS7 at 155.52 Mb/s with 72 ones and 72 zeros inserted, whole TIA on transistors
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
.subckt cid_source pd_a pd_k
.include ../build/stim/cid.spice
.ends cid_source
* 0 before 0.3 us, then one PRBS7 period to settle, 63 PRBS7 bits, the 72 ones and 72 zeros (463 ns each, the
* SDH/SONET receiver test's length), and the rest of the period; bits 127 on are scored
xphoto iin 0 cid_source
* the light's mean (5 uA) from power-up until the pattern starts, as under steady light: Mfb's gate takes its DC
* share of the mean in about 1.4 us, longer than the settling period; from a dark start the creep read 7.99 % at
* ss_cold and 4.97 % at tt, with the mean 5.99 and 4.08 % at 8 us of settling (runs build/runs/cidm_*), 6.64 and
* 4.09 % at 16 us (build/runs/cid16)
imean iin 0 pwl(0 5u 0.3u 5u 0.3002u 0)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) v(iin) v(xdut.xtop.vgb) v(xdut.out) v(xdut.vgfb) v(xdut.xtop.vgu) v(xdut.xtop.vgs) v(xdut.xtop.xbuf.fdr) v(xdut.xtop.rbot) v(xdut.xtop.stop) v(xdut.xtop.din) v(xdut.outd)
.include ../build/oxide/oxide_save.inc
* settled 16 us from power-up: with the light's mean on from power-up Mfb's gate still drifts at 8 us, which read the
* creep 5.99 against 6.64 % at ss_cold (16 and 24 us alike; review R10's copies of the deck)
optran 0 0 0 10n 16u 0
tran 100p 2.95u 0 100p
let vdiff = v(outp) - v(outn)
* On the long run of ones Mfb's gate climbs with the output through its bootstrap
* Largest voltage across any two terminals of every thin-oxide device that shares a net with the pumped
* rail's domain, the list generated from the netlists (scripts/oxide_list.tcl)
.include ../build/oxide/oxide_meas.inc
wrdata cid.dat vdiff
.endc
.end
