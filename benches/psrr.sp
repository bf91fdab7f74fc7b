KOTIA supply rejection: 10 mV of 1 MHz ripple on vdd against the differential output, in a transient
.include ../cells/kotia.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* Transient, not AC: the pump's clock frozen in a linearisation gives no valid supply path.
vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg 1u)
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
cpd iin 0 0.5p
cloadp outp 0 150f
cloadn outn 0 150f
iph iin 0 dc 0
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn)
* settled 8 us from power-up: 16 us moved psrr_db 0.01 dB at ss_hot (runs build/runs/x_psrr_a/b_ss_hot)
optran 0 0 0 10n 8u 0
* a 2 ns step cap: against 0.5 ns psrr_db moved 0.006 dB at ff_cold (run build/runs/u_x_psrr2_ff_cold)
tran 2n 5u 0 2n
* 1 MHz component over four whole periods, which also averages out the pump's ripple
let vdiff = v(outp) - v(outn)
let vsin = vdiff*sin(2*pi*1e6*(time - 1e-6))
let vcos = vdiff*cos(2*pi*1e6*(time - 1e-6))
meas tran sin_part integ vsin from=1u to=5u
meas tran cos_part integ vcos from=1u to=5u
let out_amp = sqrt(sin_part^2 + cos_part^2)*2/4e-6
let psrr_db = 20*log10(10e-3/out_amp)
echo "psrr_db = $&psrr_db"
.endc
.end
