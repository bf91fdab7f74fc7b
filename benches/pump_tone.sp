KOTIA pump tone: the charge pump's ripple at the differential output and on the nodes it passes through
* dark and at 5 uA of DC light, from a running transient of the whole TIA
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
ilight iin 0 dc 0
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn) v(vdd) v(xdut.xtop.xpump.r0) v(xdut.xtop.vpump) v(xdut.vgfb) v(xdut.xtop.vgs) v(xdut.xtop.vgb)
+ v(xdut.xtop.vgu)
.include pump_tone_window.inc
.endc
.end
