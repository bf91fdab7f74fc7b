KOTIA loop stability: Tian's probe in the TIA's out-fb wire, the dummy's out-fb wire and the OTA-out-vgfb wire
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* kotia's leaves with the top's wiring; each feedback wire is cut by a probe: a series source from the driving
* side x_LOOP to the loaded side y_LOOP and a current source into y_LOOP.
xdut iin outp outn ibias vdd 0 x_tia y_tia x_dummy y_dummy x_track y_track park vdd vdd vdd vdd vdd vdd kotia_wired
vz_tia y_tia x_tia 0
iz_tia 0 y_tia 0
vz_dummy y_dummy x_dummy 0
iz_dummy 0 y_dummy 0
vz_track y_track x_track 0
iz_track 0 y_track 0
* photocurrent: AC for the parked circuit's Zt, a 0.2 uA tone at 1 MHz for the running circuit's
iph iin 0 dc 0 ac 0
itone iin 0 dc 0 sin(0 0.2u 1meg)
* the park drive (timer, trigger, 10 kOhm and 0.1 pF into the pin)
.include park_drive.spice
.control
save v(outp) v(outn) v(park) v(vdd)
save v(x_tia) v(y_tia) v(x_dummy) v(y_dummy) v(x_track) v(y_track) i(vz_tia) i(vz_dummy) i(vz_track)
* Running: 16 us from power-up, then the tone fitted over 1.2-2.2 us with the window's mean and linear trend
* (phase from its centre, the ac bench's method); the window starts late so that the tracking loop's ringing
* from the optran's hand-over has decayed. The park edge follows at 2.26 us.
optran 0 0 0 1n 16u 0
tran 1n 2.3u 0 1n
let vdiff = v(outp) - v(outn)
let tau = time - 1.7e-6
let odd = sin(2*pi*1e6*tau)
let v_tau = vdiff*tau
let tau_sq = tau^2
let v_odd = vdiff*odd
let v_even = vdiff*cos(2*pi*1e6*tau)
let tau_odd = tau*odd
meas tran vtau_int integ v_tau from=1.2u to=2.2u
meas tran tau2_int integ tau_sq from=1.2u to=2.2u
meas tran vodd_int integ v_odd from=1.2u to=2.2u
meas tran veven_int integ v_even from=1.2u to=2.2u
meas tran tauodd_int integ tau_odd from=1.2u to=2.2u
let amp_odd = (tau2_int*vodd_int - tauodd_int*vtau_int)/(tau2_int*0.5e-6 - tauodd_int^2)
let amp_even = veven_int/0.5e-6
let zt_tran_kohm = sqrt(amp_odd^2 + amp_even^2)/0.2e-6/1000
set zt_tran = "$&zt_tran_kohm"
let park_half = v(vdd)[0]/2
meas tran t_park when v(park)=park_half rise=1
* Operating point of every AC run below: the same power-up to 0.15 us after the park edge, the pump parked in
* a defined static state; the Zt pair checks the linearisation (a diode element would upset it after optran, so
* kotia's well junctions are capacitors, cells/junctions.spice).
let t_freeze = 16e-6 + t_park + 0.15e-6
optran 0 0 0 1n $&t_freeze 0
alter iph ac = 1
ac lin 1 1meg 1meg
alter iph ac = 0
let zt_frozen_kohm = abs(v(outp) - v(outn))/1000
let zt_err_pct = 100*abs(zt_frozen_kohm/$zt_tran - 1)
echo "zt_tran_kohm = $zt_tran"
echo "zt_frozen_kohm = $&zt_frozen_kohm"
echo "zt_err_pct = $&zt_err_pct"
foreach loop tia dummy track
  alter vz_$loop ac = 1
  ac dec 20 1e3 3e9
  let tvx = v(x_$loop)
  let tvy = v(y_$loop)
  set vplot = $curplot
  alter vz_$loop ac = 0
  alter iz_$loop ac = 1
  ac dec 20 1e3 3e9
  alter iz_$loop ac = 0
  * Middlebrook/Tian: Tv from the voltage run, Ti = Ix/Iy from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -{$vplot}.tvx/{$vplot}.tvy
  let ix = i(vz_$loop)
  let ti = ix/(1 - ix)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180*cph(t)/pi
  * a loop gain that never falls through 0 dB leaves these at 0 and -180, so the margin prints 0 and fails
  let f_cross = 0
  let ph_cross = -180
  meas ac f_cross when t_db=0 fall=1
  meas ac ph_cross find t_deg when t_db=0 fall=1
  let pm = 180 + ph_cross
  let fc_khz = f_cross/1000
  echo "{$loop}_pm_deg = $&pm"
  echo "{$loop}_fc_khz = $&fc_khz"
end
.endc
.end
