* Park drive for the linearised benches (ac, noise, stability, sweep_noise), bench parts only, into kotia_wired's
* park port on node park: a timer RC from a DC source (only DC sources act during optran, so the timer runs alike
* there and in tran), the pulse generator's trigger at half the source (tau ln 2 = the deck's t_settle_s + 2.26 us
* from power-up, a 2 ns edge), 10 kOhm into the pin with 0.1 pF of wire. The deck reads the edge's time from
* v(park) in its running transient.
vtimer timer_src 0 dc {vdd}
rtimer timer_src timer 1meg
ctimer timer 0 {(t_settle_s + 2.26u)/(1meg*ln(2))}
bpark park_drv 0 v = {vdd}/2*(1 + tanh((v(timer) - {vdd}/2)/({vdd}*2e-5)))
rpark park_drv park 10k
cpark park 0 0.1p
