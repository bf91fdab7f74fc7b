* a leaf instantiated with one node too few
.subckt leaf a b c
r1 a b 1k
.ends
.subckt kotia iin outp outn ibias vdd vss
xl iin vdd leaf
.ends
