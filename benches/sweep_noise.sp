KOTIA input noise spectrum: .noise to the differential output, referred to the photocurrent, lit, 1 Hz to 1 GHz
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
iph iin 0 dc 5u ac 1
xdut iin outp outn ibias vdd 0 kotia
.control
* The noise bench's estimate at 5 uA of DC light, swept on to 1 GHz: the pump's clock is frozen at the end of
* a 16 us settling transient and its devices' noise taken as stationary. From 1 Hz so that scripts/sweeps.tcl
* can integrate the specification's 1 Hz to 120 MHz band from the same spectrum.
optran 0 0 0 1n 16u 0
noise v(outp,outn) iph dec 20 1 1g
* the current plot holds the integrated noise, the one before it the spectra
let in_rms_1g_na = inoise_total*1e9
echo "in_rms_1g_na = $&in_rms_1g_na"
setplot previous
let zt_frozen = onoise_spectrum/inoise_spectrum
let k = 0
while frequency[k] < 1e6
  let k = k + 1
end
let zt_frozen_kohm = zt_frozen[k]/1000
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
echo "zt_frozen_kohm = $&zt_frozen_kohm"
.endc
.end
