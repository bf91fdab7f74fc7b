KOTIA input noise: .noise to the differential output, referred to the photocurrent, 1 Hz to 120 MHz, dark and lit
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* settling from power-up with the pump running, before the tone (the parked run adds the park edge's time)
* 12 us: 24 us moved the dark noise 0.28 nA and linear_noise 0.04 points at ss_hot (runs build/runs/x_noise_a/b_ss_hot)
.param t_settle_s = 12u
.csparam t_settle = {t_settle_s}
iph iin 0 dc 0 ac 1
* 0.2 uA at 1 MHz for the running circuit's Zt; transient only
itone iin 0 dc 0 sin(0 0.2u 1meg)
* kotia's leaves with the top's wiring, the park input brought out
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 out out outd outd vgfb vgfb park vdd vdd vdd vdd vdd vdd kotia_wired
* the park drive (timer, trigger, 10 kOhm and 0.1 pF into the pin)
.include park_drive.spice
.control
* An estimate: ngspice has no periodic noise, so the circuit is linearised with the pump parked 0.15 us after
* a power-up transient's park edge, in a defined static state, and the devices' noise is taken as stationary.
* Each state also fits Zt at 1 MHz in a transient with the pump running (scripts/tone_fit.tcl) against the
* parked circuit's: the check on the linearisation (a diode element would upset it after optran, so kotia's
* well junctions are capacitors, cells/junctions.spice). Dark, then at 5 uA of DC light, the PRBS's mean.
echo "* error_name tone_name wave from to amplitude linear_kohm tone_hz" > tone_checks.txt
foreach light 0 5e-6
  alter iph dc = $light
  let light_ua = $light*1e6
  set lit_ua = "$&light_ua"
  * Running: the settling, then the tone fitted over 1.2-2.2 us by scripts/tone_fit.tcl (tone_checks.txt); the
  * window starts late so that the tracking loop's ringing from the optran's hand-over has decayed. The park
  * edge follows at 2.26 us.
  set wave = tone_dark.dat
  if $light > 0
    set wave = tone_lit.dat
  end
  optran 0 0 0 10n $&t_settle 0
  save v(outp) v(outn) v(park) v(vdd)
  tran 1n 2.3u 0 1n
  let vdiff = v(outp) - v(outn)
  wrdata $wave vdiff
  let park_half = v(vdd)[0]/2
  meas tran t_park when v(park)=park_half rise=1
  * Parked: the same power-up to 0.15 us after the edge (the reservoir droops about 0.1 V meanwhile).
  * .noise needs every node saved.
  let t_freeze = t_settle + t_park + 0.15e-6
  delete all
  optran 0 0 0 10n $&t_freeze 0
  noise v(outp,outn) iph dec 20 1 120meg
* the current plot holds the integrated noise, the one before it the spectra
  let in_rms_na = inoise_total*1e9
  set in_na = "$&in_rms_na"
  setplot previous
  let zt_frozen = onoise_spectrum/inoise_spectrum
  let k = 0
  while frequency[k] < 0.999e6
    let k = k + 1
  end
  let zt_frozen_kohm = zt_frozen[k]/1000
  echo "zt_err_pct zt_tran_kohm $wave 1.2e-6 2.2e-6 0.2e-6 $&zt_frozen_kohm 1e6" >> tone_checks.txt
  echo "light_ua = $lit_ua"
  echo "in_rms_na = $in_na"
  echo "zt_frozen_kohm = $&zt_frozen_kohm"
  if $light > 0
    echo "in_lit_rms_na = $in_na"
  end
end
.endc
.end
