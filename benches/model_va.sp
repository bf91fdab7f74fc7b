KOTIA model's AC run: the Verilog-A model with this corner's fitted parameters, dark and at 5 uA of light
* Run by scripts/model_bench.tcl, which compiles model/kotia.va and writes kotia_model.spice in the run folder.
* The model's input is a virtual ground whose fit holds the 0.5 pF photodiode: it takes the photocurrent alone.
.include kotia_model.spice
iph iin 0 dc 0 ac 1
nkotia iin outp outn 0 kotia_fit
cloadp outp 0 150f
cloadn outn 0 150f
.control
set wr_singlescale
set wr_vecnames
ac dec 100 100k 1g
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
wrdata model_dark.ac zt_re zt_im
alter iph dc = 5e-6
ac dec 100 100k 1g
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
wrdata model_lit.ac zt_re zt_im
* Input-referred noise at the working photocurrent, 1 Hz to 120 MHz.
noise v(outp,outn) iph dec 20 1 120meg 1
echo "in_lit_rms = $&inoise_total"
.endc
.end
