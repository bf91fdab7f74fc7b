KOTIA DC transfer: a slow photocurrent ramp 0 to 10 uA, differential output against its least-squares line
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* settling from power-up (the pump holds vgfb only while it runs)
* 12 us: 24 us moved lin_dev_pct and lin10_dev_pct under 0.001 points at ss_cold (runs build/runs/x_dc_a/b_ss_cold)
.param t_settle_s = 12u
.csparam t_settle = {t_settle_s}
* 0.2 uA/us (0.2 A/s) from 1 us. Mfb's gate lags a ramp, which flattens the bend a little: at ss_cold 0.2, 0.1
* and 0.05 uA/us read 2.33, 2.39 and 2.43 % over 0-5 uA and 4.30, 4.42, 4.48 % over 0-10 uA (design notes): within
* a tenth of the linearity row's margin of the slowest rate (0.10 points against 0.16), just over it for dc_range
* (0.18 against 0.16), the faster ramp reading low. The lag grows near Mfb's saturation and is not odd
* in the rate there, so a ramp up and down averaged at equal current does not cancel it (1 and 0.5 uA/us read
* 0.58 and 0.19 points above 0.1 uA/us over 0-5 uA). The pump's ripple on the differential output is under 10 uV.
.param ramp_rate = 0.2
.param t_end = {1u + 10u/ramp_rate}
.csparam ramp_rate = {ramp_rate}
.csparam t_end = {t_end}
.csparam t_stop = {t_end + 0.2u}
iph iin 0 pwl(0 0 1u 0 {t_end} 10u)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn)
* the optran's step capped at 10 ns, as in the other benches of the running TIA (benches/ratio.sp)
optran 0 0 0 10n $&t_settle 0
* the step capped at 10 ns: against 4 ns lin_dev_pct moved 0.0007 points at tt and under 0.0001 at ss_cold (runs
* build/runs/u_x_dc10_*)
tran 2n $&t_stop 0 10n
let vdiff = v(outp) - v(outn)
* sampled every 0.025 uA: 201 points over 0-5 uA (the specification's range), 401 over 0-10 uA (the PRBS's)
let level_ua = vector(401)*0.025
let out_v = vector(401)
let k = 0
while k < 401
  let t_k = 1e-6 + level_ua[$&k]*1e-6/ramp_rate
  meas tran v_k find vdiff at=$&t_k
  let out_v[$&k] = v_k
  let k = k + 1
end
* 0-5 uA
let x5 = level_ua[0,200]
let y5 = out_v[0,200]
let xm = mean(x5)
let ym = mean(y5)
let slope5 = mean((x5 - xm)*(y5 - ym))/mean((x5 - xm)^2)
let fit5 = ym + slope5*(x5 - xm)
let lin_dev_pct = 100*vecmax(abs(y5 - fit5))/abs(slope5*5)
let zt_dc_kohm = slope5*1000
* 0-10 uA
let xm = mean(level_ua)
let ym = mean(out_v)
let slope10 = mean((level_ua - xm)*(out_v - ym))/mean((level_ua - xm)^2)
let fit10 = ym + slope10*(level_ua - xm)
let lin10_dev_pct = 100*vecmax(abs(out_v - fit10))/abs(slope10*10)
* monotonic: the smallest rise over any 0.25 uA step (ten samples), as a share of the mean rise over 0-10 uA
let rise = out_v[10,400] - out_v[0,390]
let min_rise_ratio = vecmin(rise)/(slope10*0.25)
let zt_dc10_kohm = slope10*1000
echo "lin_dev_pct = $&lin_dev_pct"
echo "zt_dc_kohm = $&zt_dc_kohm"
echo "lin10_dev_pct = $&lin10_dev_pct"
echo "zt_dc10_kohm = $&zt_dc10_kohm"
echo "min_rise_ratio = $&min_rise_ratio"
wrdata dc_transfer.dat out_v
.endc
.end
