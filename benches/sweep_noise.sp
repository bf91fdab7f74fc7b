KOTIA input noise spectrum: .noise to the differential output, referred to the photocurrent, lit, 1 Hz to 1 GHz
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* settling from power-up with the pump running, before the tone (the parked run adds the park edge's time)
* 12 us, as the noise bench
.param t_settle_s = 12u
.csparam t_settle = {t_settle_s}
iph iin 0 dc 5u ac 1
* 0.2 uA at 1 MHz for the running circuit's Zt; transient only
itone iin 0 dc 0 sin(0 0.2u 1meg)
* kotia's leaves with the top's wiring, the park input brought out
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 out out outd outd vgfb vgfb park vdd vdd vdd vdd vdd vdd kotia_wired
* the park drive (timer, trigger, 10 kOhm and 0.1 pF into the pin)
.include park_drive.spice
.control
* The noise bench's estimate at 5 uA of DC light, swept on to 1 GHz: linearised with the pump parked 0.15 us
* after the park edge, the devices' noise taken as stationary. From 1 Hz so that scripts/sweeps.tcl can
* integrate the specification's 1 Hz to 120 MHz band from the same spectrum. The transient that finds the
* park edge also gives the running circuit's Zt at 1 MHz (1.2-2.2 us, scripts/tone_fit.tcl, as the noise bench).
optran 0 0 0 10n $&t_settle 0
save v(outp) v(outn) v(park) v(vdd)
tran 1n 2.3u 0 1n
let vdiff = v(outp) - v(outn)
wrdata tone_lit.dat vdiff
let park_half = v(vdd)[0]/2
meas tran t_park when v(park)=park_half rise=1
let t_freeze = t_settle + t_park + 0.15e-6
* .noise needs every node saved
delete all
optran 0 0 0 10n $&t_freeze 0
noise v(outp,outn) iph dec 20 1 1g
* the current plot holds the integrated noise, the one before it the spectra
let in_rms_1g_na = inoise_total*1e9
echo "in_rms_1g_na = $&in_rms_1g_na"
setplot previous
let zt_frozen = onoise_spectrum/inoise_spectrum
let k = 0
while frequency[k] < 0.999e6
  let k = k + 1
end
let zt_frozen_kohm = zt_frozen[k]/1000
echo "* error_name tone_name wave from to amplitude linear_kohm tone_hz" > tone_checks.txt
echo "zt_err_pct zt_tran_kohm tone_lit.dat 1.2e-6 2.2e-6 0.2e-6 $&zt_frozen_kohm 1e6" >> tone_checks.txt
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
echo "zt_frozen_kohm = $&zt_frozen_kohm"
.endc
.end
