KOTIA transimpedance drift: Zt at 1 MHz at -40, 27 and 105 C, typical process and supply, in transients
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* A 0.2 uA tone at 1 MHz, fitted over two whole periods with the pump running (see the ac bench).
iph iin 0 dc 0 sin(0 0.2u 1meg)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn)
foreach celsius -40 27 105
  option temp = $celsius
  * settled 12 us from power-up: 24 us moved zt_drift_pct 0.009 points (runs build/runs/x_drift_a/b_tt)
  optran 0 0 0 10n 12u 0
  tran 1n 2.5u 0 1n
  * the tone is fitted jointly with the window's mean and linear trend, phase from the window's centre
  let vdiff = v(outp) - v(outn)
  let tau = time - 1.5e-6
  let odd = sin(2*pi*1e6*tau)
  let v_tau = vdiff*tau
  let tau_sq = tau^2
  let v_odd = vdiff*odd
  let v_even = vdiff*cos(2*pi*1e6*tau)
  let tau_odd = tau*odd
  meas tran vtau_int integ v_tau from=0.5u to=2.5u
  meas tran tau2_int integ tau_sq from=0.5u to=2.5u
  meas tran vodd_int integ v_odd from=0.5u to=2.5u
  meas tran veven_int integ v_even from=0.5u to=2.5u
  meas tran tauodd_int integ tau_odd from=0.5u to=2.5u
  let amp_odd = (tau2_int*vodd_int - tauodd_int*vtau_int)/(tau2_int*1e-6 - tauodd_int^2)
  let amp_even = veven_int/1e-6
  let zt_now = sqrt(amp_odd^2 + amp_even^2)/0.2e-6/1000
  set zt_at_$celsius = $&zt_now
end
let zt_cold_kohm = $zt_at_-40
let zt_room_kohm = $zt_at_27
let zt_hot_kohm = $zt_at_105
let zt_drift_pct = 100*max(abs(zt_cold_kohm/zt_room_kohm - 1), abs(zt_hot_kohm/zt_room_kohm - 1))
echo "zt_cold_kohm = $&zt_cold_kohm"
echo "zt_room_kohm = $&zt_room_kohm"
echo "zt_hot_kohm = $&zt_hot_kohm"
echo "zt_drift_pct = $&zt_drift_pct"
.endc
.end
