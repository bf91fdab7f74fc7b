KOTIA gain walk: the whole TIA, pump running, walks the gain word from the top step to the lowest and back up
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* The word, a thermometer, active low, from logic drivers through 1 kOhm with 1 ns edges: down a step every 3 us
* (2 us for the shunts' line to recover, then a period of the 1 MHz tone), but 6 us at step 4, where the raised load
* moves the input's level and the tracking loop re-centres; back up a step every 0.5 us, but 5 us after the load
* goes off; then 2.5 us at the top step again. scripts/gain_walk.tcl holds the same table.
vword1 word1 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 34.5u 0 34.501u {vdd})
vword2 word2 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 34u 0 34.001u {vdd})
vword3 word3 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 33.5u 0 33.501u {vdd})
vword4 word4 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 28.5u 0 28.501u {vdd})
vword5 word5 0 pwl(0 {vdd} 18u {vdd} 18.001u 0 28u 0 28.001u {vdd})
vword6 word6 0 pwl(0 {vdd} 21u {vdd} 21.001u 0 27.5u 0 27.501u {vdd})
vword7 word7 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 27u 0 27.001u {vdd})
rword1 word1 g1n 1k
rword2 word2 g2n 1k
rword3 word3 g3n 1k
rword4 word4 g4n 1k
rword5 word5 g5n 1k
rword6 word6 g6n 1k
rword7 word7 g7n 1k
* Dark, and a 1 MHz tone of 0.2 uA peak times 2^step on the way down, so that each step's output tone is the same
* 4 mV or so; off on the way up, where only the switching is watched; on again at the returned top step. The
* amplitude changes at the switch times, where the sine is at zero.
bph iin 0 i = 0.2e-6*sin(2*pi*1e6*time)*pwl(time, 0u, 1, 3u, 1, 3.001u, 2, 6u, 2, 6.001u, 4, 9u, 4, 9.001u, 8,
+ 12u, 8, 12.001u, 16, 18u, 16, 18.001u, 32, 21u, 32, 21.001u, 64, 24u, 64, 24.001u, 128, 27u, 128, 27.001u, 0,
+ 34.5u, 0, 34.501u, 1, 1, 1)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) v(xdut.out) v(xdut.xtop.vgb) v(xdut.xtop.xgain.vgl) v(xdut.xtop.vpump) v(xdut.xtop.vgs) i(vdd)
.include ../build/oxide/oxide_save.inc
* settling from power-up with the pump running, at the top step
optran 0 0 0 5n 12u 0
tran 2n 37u 0 2n
let vdiff = v(outp) - v(outn)
* the shunts' gate line and Mfb's gate against fb, which they follow at the tone's frequency
let line_fb = v(xdut.xtop.xgain.vgl) - v(xdut.out)
let gate_fb = v(xdut.xtop.vgb) - v(xdut.out)
let headroom = v(xdut.xtop.vpump) - v(xdut.xtop.vgs)
wrdata walk_vdiff.dat vdiff
wrdata walk_line.dat line_fb
wrdata walk_gate.dat gate_fb
meas tran vpump_min_v min v(xdut.xtop.vpump)
meas tran headroom_min_v min headroom
.include ../build/oxide/oxide_meas.inc
echo "vpump_min_v = $&vpump_min_v"
echo "headroom_min_v = $&headroom_min_v"
.endc
.end
