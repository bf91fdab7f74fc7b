KOTIA model eye15 deck: the Verilog-A model with this corner's fitted parameters, 0.5 pF photodiode, 150 fF loads
* Written into each corner's folder by scripts/eye15.tcl, which adds the osdi load first and the sources and analysis last.
* The fit holds the photodiode already; its 0.5 pF on the 1 Ohm virtual ground changes nothing.
.include kotia_model.spice
cpd iin 0 0.5p
nkotia iin outp outn 0 kotia_fit
cloadp outp 0 150f
cloadn outn 0 150f
.end
