* kotia instantiates a leaf that no file defines
.subckt kotia iin outp outn ibias vdd vss
xtop iin vdd vss kotia_wired
.ends
