KOTIA linearity: 0 to 5 uA photocurrent in 0.5 uA steps, differential output against its least-squares line
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* Level k (0..10) starts at 3 us * k with a 20 ns ramp and is sampled over its last 0.4 us. Mfb's gate follows
* each step through Cboot and returns to vgfb with a 0.78 us time constant, so a level is held near four of them.
iph iin 0 pwl(0 0 3u 0 3.02u 0.5u 6u 0.5u 6.02u 1.0u 9u 1.0u 9.02u 1.5u 12u 1.5u 12.02u 2.0u
+ 15u 2.0u 15.02u 2.5u 18u 2.5u 18.02u 3.0u 21u 3.0u 21.02u 3.5u 24u 3.5u 24.02u 4.0u 27u 4.0u 27.02u 4.5u
+ 30u 4.5u 30.02u 5.0u)
xdut iin outp outn ibias vdd 0 kotia
.control
save v(outp) v(outn)
* Quasi-static sweep in a transient, since the pump holds vgfb only while it runs; settled by a 16 us optran.
* The pump's edges, not the step caps, set the step: 2 ns and 4 ns caps move lin_dev_pct by at most 0.005
* points (ff_cold) and 0.0002 at ss_cold, where it is nearest its limit.
optran 0 0 0 2n 16u 0
tran 1n 33u 0 4n
let vdiff = v(outp) - v(outn)
let level_ua = vector(11)*0.5
let out_v = vector(11)
let k = 0
while k < 11
  let t1 = 3e-6*k + 2.6e-6
  let t2 = 3e-6*k + 3.0e-6
  meas tran level_v avg vdiff from=$&t1 to=$&t2
  let out_v[$&k] = level_v
  let k = k + 1
end
let xm = mean(level_ua)
let ym = mean(out_v)
let slope = mean((level_ua - xm)*(out_v - ym))/mean((level_ua - xm)^2)
let fit = ym + slope*(level_ua - xm)
let lin_dev_pct = 100*vecmax(abs(out_v - fit))/abs(slope*5)
let zt_dc_kohm = slope*1000
echo "lin_dev_pct = $&lin_dev_pct"
echo "zt_dc_kohm = $&zt_dc_kohm"
.endc
.end
