* a subcircuit that never ends
.subckt kotia iin outp outn ibias vdd vss
r1 iin vdd 1k
