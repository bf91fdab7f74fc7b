KOTIA PRBS7 at 155.52 Mb/s: whole TIA on transistors, 0-10 uA photocurrent from a 0.5 pF photodiode
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
.subckt prbs_source pd_a pd_k
.include ../build/stim/prbs7.spice
.ends prbs_source
* 0 before 0.3 us (dark: offset), then 381 bits with 200 ps edges; the last 254 are scored
xphoto iin 0 prbs_source
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) i(vdd) v(iin) v(xdut.xtop.vgb) v(xdut.out) v(xdut.vgfb) v(xdut.xtop.vgu) v(xdut.xtop.vgs) v(xdut.xtop.xbuf.fdr) v(xdut.xtop.rbot) v(xdut.xtop.stop) v(xdut.xtop.din) v(xdut.outd)
.include ../build/oxide/oxide_save.inc
* Operating point: the end of an 8 us transient from power-up. Twice that moved DCD 0.007-0.012 points and the
* thin-oxide peak 2 mV at ss_hot and ss_cold (runs build/runs/prbs_s8_*, prbs_s16_*); a 100 ps cap on the step
* in place of 20 ps moved DCD 0.031 points at ss_cold (run build/runs/prbs20p_s8_ss_cold) and 0.008 at tt (on a
* stand-in pump), and takes about half the time.
optran 0 0 0 10n 8u 0
tran 100p 2.75u 0 100p
let vdiff = v(outp) - v(outn)
meas tran offset_v avg vdiff from=0.1u to=0.29u
meas tran idd_a avg i(vdd) from=1.1u to=2.75u
* Largest voltage across any two terminals of every thin-oxide device that shares a net with the pumped
* rail's domain, the list generated from the netlists (scripts/oxide_list.tcl)
.include ../build/oxide/oxide_meas.inc
let offset_mv = offset_v*1000
let idd_ma = -idd_a*1000
echo "offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"
wrdata prbs.dat vdiff
.endc
.end
