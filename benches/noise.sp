KOTIA input noise: .noise to the differential output, referred to the photocurrent, 1 Hz to 120 MHz, dark and lit
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
iph iin 0 dc 0 ac 1
xdut iin outp outn ibias vdd 0 kotia
.control
* An estimate: ngspice has no periodic noise, so the pump's clock is frozen at the end of a 16 us settling
* transient and its devices' noise is taken as stationary. A state frozen mid-edge can upset the
* linearisation (doc/design_notes.md), so each run also prints the frozen circuit's Zt at 1 MHz, to set
* beside the transient figure of the ac bench. Dark, then at 5 uA of DC light, the PRBS's mean.
foreach light 0 5e-6
  alter iph dc = $light
  let light_ua = $light*1e6
  set lit_ua = "$&light_ua"
  optran 0 0 0 1n 16u 0
  noise v(outp,outn) iph dec 20 1 120meg
* the current plot holds the integrated noise, the one before it the spectra
  let in_rms_na = inoise_total*1e9
  set in_na = "$&in_rms_na"
  setplot previous
  let zt_frozen = onoise_spectrum/inoise_spectrum
  let k = 0
  while frequency[k] < 1e6
    let k = k + 1
  end
  let zt_frozen_kohm = zt_frozen[k]/1000
  echo "light_ua = $lit_ua"
  echo "in_rms_na = $in_na"
  echo "zt_frozen_kohm = $&zt_frozen_kohm"
  if $light > 0
    echo "in_lit_rms_na = $in_na"
  end
end
.endc
.end
