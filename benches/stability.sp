KOTIA loop stability: Tian's probe in the TIA's out-fb wire, the dummy's out-fb wire and the OTA-out-vgfb wire
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* settling from power-up with the pump running, before the tone (the parked runs add the park edge's time)
* 12 us: 24 us moved the tracking margin 0.01 degrees at ss_hot (runs build/runs/x_stability_a/b_ss_hot)
.param t_settle_s = 12u
.csparam t_settle = {t_settle_s}
* kotia's leaves with the top's wiring; each feedback wire is cut by a probe: a series source from the driving
* side x_LOOP to the loaded side y_LOOP and, where the cut drives more than a gate, a current source into y_LOOP.
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 x_tia y_tia x_dummy y_dummy x_track y_track park vdd vdd vdd vdd vdd vdd kotia_wired
vz_tia y_tia x_tia 0
iz_tia 0 y_tia 0
vz_dummy y_dummy x_dummy 0
iz_dummy 0 y_dummy 0
vz_track y_track x_track 0
* photocurrent: AC for the parked circuit's Zt, a 0.2 uA tone at 1 MHz for the running circuit's
iph iin 0 dc 0 ac 0
itone iin 0 dc 0 sin(0 0.2u 1meg)
* the park drive (timer, trigger, 10 kOhm and 0.1 pF into the pin)
.include park_drive.spice
.control
save v(outp) v(outn) v(park) v(vdd)
save v(x_tia) v(y_tia) v(x_dummy) v(y_dummy) v(x_track) v(y_track) i(vz_tia) i(vz_dummy)
* Running: the settling, then the tone fitted over 1.2-2.2 us by scripts/tone_fit.tcl (tone_checks.txt); the
* window starts late so that the tracking loop's ringing from the optran's hand-over has decayed. The park edge
* follows at 2.26 us.
optran 0 0 0 10n $&t_settle 0
tran 1n 2.3u 0 1n
let vdiff = v(outp) - v(outn)
wrdata tone_dark.dat vdiff
let park_half = v(vdd)[0]/2
meas tran t_park when v(park)=park_half rise=1
* Operating point of every AC run below: the same power-up to 0.15 us after the park edge, the pump parked in
* a defined static state; the Zt pair checks the linearisation (a diode element would upset it after optran, so
* kotia's well junctions are capacitors, cells/junctions.spice). Each ac reruns this optran, so the runs are
* as few as the figures allow.
let t_freeze = t_settle + t_park + 0.15e-6
set t_freeze = "$&t_freeze"
optran 0 0 0 10n $t_freeze 0
alter iph ac = 1
ac lin 1 1meg 1meg
alter iph ac = 0
let zt_frozen_kohm = abs(v(outp) - v(outn))/1000
echo "zt_frozen_kohm = $&zt_frozen_kohm"
echo "* error_name tone_name wave from to amplitude linear_kohm tone_hz" > tone_checks.txt
echo "zt_err_pct zt_tran_kohm tone_dark.dat 1.2e-6 2.2e-6 0.2e-6 $&zt_frozen_kohm 1e6" >> tone_checks.txt
* Middlebrook/Tian on the two TIA loops, whose cut drives Mfb's channel: Tv from the voltage run, Ti = Ix/Iy
* from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2). One pair of runs for both loops, both probes driven at
* once, read 3-5 degrees off at ff_cold (the loops couple), so each loop has its own pair. The
* OTA-out-to-vgfb cut drives only gate_buf's gate and 10 fF of wire, so Ti is near infinite there and T = Tv,
* the voltage run alone (0.11-0.17 degrees above Tian's at ss_hot, ss_cold, tt and ff_cold).
foreach loop tia dummy
  alter vz_$loop ac = 1
  ac dec 20 1e3 3e9
  alter vz_$loop ac = 0
  let tv = -v(x_$loop)/v(y_$loop)
  set vplot = $curplot
  alter iz_$loop ac = 1
  ac dec 20 1e3 3e9
  alter iz_$loop ac = 0
  let ix = i(vz_$loop)
  let ti = ix/(1 - ix)
  let tv = {$vplot}.tv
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
alter vz_track ac = 1
ac dec 20 1e3 3e9
let t = -v(x_track)/v(y_track)
let t_db = db(t)
let t_deg = 180*cph(t)/pi
let f_cross = 0
let ph_cross = -180
meas ac f_cross when t_db=0 fall=1
meas ac ph_cross find t_deg when t_db=0 fall=1
let pm = 180 + ph_cross
let fc_khz = f_cross/1000
echo "track_pm_deg = $&pm"
echo "track_fc_khz = $&fc_khz"
.endc
.end
