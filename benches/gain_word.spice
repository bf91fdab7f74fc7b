* KOTIA's gain word g1n..g7n, active low, held at a step (0, the top step: all high; step s: g1n..g<s>n low) by
* logic drivers on the deck's supply level through 1 kOhm; a deck that steps the word drives the pins itself.
.subckt gain_word g1n g2n g3n g4n g5n g6n g7n step=0
vword1 word1 0 {step >= 1 ? 0 : vdd}
vword2 word2 0 {step >= 2 ? 0 : vdd}
vword3 word3 0 {step >= 3 ? 0 : vdd}
vword4 word4 0 {step >= 4 ? 0 : vdd}
vword5 word5 0 {step >= 5 ? 0 : vdd}
vword6 word6 0 {step >= 6 ? 0 : vdd}
vword7 word7 0 {step >= 7 ? 0 : vdd}
rword1 word1 g1n 1k
rword2 word2 g2n 1k
rword3 word3 g3n 1k
rword4 word4 g4n 1k
rword5 word5 g5n 1k
rword6 word6 g6n 1k
rword7 word7 g7n 1k
.ends gain_word
