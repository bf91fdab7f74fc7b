KOTIA model's input noise spectrum: the Verilog-A model with one corner's fitted parameters, lit, 1 kHz to 1 GHz
* Run by scripts/sweeps.tcl in a folder holding kotia.osdi and model_fit's kotia_model.spice for the corner.
.control
set num_threads=1
pre_osdi kotia.osdi
.endc
.include kotia_model.spice
iph iin 0 dc 5u ac 1
nkotia iin outp outn 0 kotia_fit
cloadp outp 0 150f
cloadn outn 0 150f
.noise v(outp,outn) iph dec 20 1k 1g
.control
run
setplot previous
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
