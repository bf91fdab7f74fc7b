KOTIA pump tone through the package: pump_tone's window with the IP's supply pin fed through a bond wire
* (1 nH, 0.5 Ohm; no decoupling on or off the chip), dark and at 5 uA of DC light; vss stays the bench's ground
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* the bond wire: the pump's charging edges set vdd_pin ringing on it (package model, not part of the IP)
rbond vdd vdd_wire 0.5
lbond vdd_wire vdd_pin 1n
ilight iin 0 dc 0
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd_pin 0 kotia
.control
save v(outp) v(outn) v(vdd) v(vdd_pin) v(xdut.xtop.xpump.r0) v(xdut.xtop.vpump) v(xdut.vgfb) v(xdut.xtop.vgs)
+ v(xdut.xtop.vgb) v(xdut.xtop.vgu)
.include pump_tone_window.inc
* the supply pin's own ripple over the lit run's window
unlet pin_pp
meas tran pin_pp pp v(vdd_pin) from=$&t_start to=$&t_end
let pin_mvpp = pin_pp*1e3
echo "vdd_pin_lit_mvpp = $&pin_mvpp"
.endc
.end
