KOTIA pump tone through the package: pump_tone's window with the IP's supply and ground pins each on a bond wire
* (1 nH, 0.5 Ohm; no decoupling on or off the chip), dark and at 5 uA of DC light
.include ../cells/kotia.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* The board: its ground is node 0; the supply, the bias current through its source impedance, the word's drivers
* and the next stage (150 fF an output) sit on it.
vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
cloadp outp 0 150f
cloadn outn 0 150f
* the bond wires: the pump's charging edges move vdd_pin and vss_pin against the board (package model, not the IP)
rbond vdd vdd_wire 0.5
lbond vdd_wire vdd_pin 1n
rbond_ss 0 vss_wire 0.5
lbond_ss vss_wire vss_pin 1n
* The photodiode (0.5 pF) returned to the IP's ground pin, as the datasheet asks: returned to the board's ground
* instead, the ground pin's bounce drives its 0.5 pF into the input (214-346 uV at ff, design review).
cpd iin vss_pin 0.5p
ilight iin vss_pin dc 0
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd_pin vss_pin kotia
.control
save v(outp) v(outn) v(vdd) v(vdd_pin) v(vss_pin) v(xdut.xtop.xpump.r0) v(xdut.xtop.vpump) v(xdut.vgfb) v(xdut.xtop.vgs)
+ v(xdut.xtop.vgb) v(xdut.xtop.vgu)
.include pump_tone_window.inc
* the supply pin's own ripple over the lit run's window
unlet pin_pp
meas tran pin_pp pp v(vdd_pin) from=$&t_start to=$&t_end
let pin_mvpp = pin_pp*1e3
echo "vdd_pin_lit_mvpp = $&pin_mvpp"
unlet pin_pp
meas tran pin_pp pp v(vss_pin) from=$&t_start to=$&t_end
let pin_mvpp = pin_pp*1e3
echo "vss_pin_lit_mvpp = $&pin_mvpp"
.endc
.end
