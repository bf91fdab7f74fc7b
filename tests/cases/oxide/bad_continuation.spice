+ a continuation line with no element before it
.subckt kotia iin outp outn ibias vdd vss
.ends
