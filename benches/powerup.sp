KOTIA power-up time: the feedback ratio against its settled value after the supply and bias step on, 1 uA of light
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* From all nodes at 0 with the supply and bias on at once, as every bench's settling transient starts: the time
* after which the ratio stays within 0.1 % (and 1 %) of its value 30 us in. Datasheet only; no row reads it.
* 1 uA of DC light puts 20 mV on Mfb, so its resistance shows at DC (the startup bench's reading).
iph iin 0 1u
xdut iin outp outn ibias vdd 0 kotia
iref_copy 0 rcopy 2.5u
xrcopy_top rcopy rcopy_mid 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
xrcopy_bot rcopy_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l={rref_half_l}
.control
save v(iin) v(xdut.out) v(rcopy)
tran 5n 30u 0 5n uic
let ratio = (v(xdut.out) - v(iin))/1e-6/(v(rcopy)/2.5e-6/8)
meas tran ratio_end avg ratio from=29u to=30u
let dev = abs(ratio/ratio_end - 1)
* the last time outside each band; a band never left reads 0
let out_01 = (dev gt 1e-3)
let out_1 = (dev gt 1e-2)
let t_01_us = vecmax(time*out_01)*1e6
let t_1_us = vecmax(time*out_1)*1e6
let settled_err_pct = 100*abs(ratio_end - 1)
echo "powerup_01_us = $&t_01_us"
echo "powerup_1_us = $&t_1_us"
echo "settled_ratio_err_pct = $&settled_err_pct"
.endc
.end
