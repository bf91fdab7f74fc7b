KOTIA loop steps: a small step in series with each feedback wire in turn, pump running; each loop's overshoot
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* kotia's leaves with the top's wiring, park on 0 so the pump runs, dark. Each step source sits in a feedback wire,
* from the driving side (out, outd, vota) to the loaded side (fb, fbd, vgfb); the driving side answers the step
* with the loop's closed-loop response, -T/(1+T) of it, whose overshoot follows the phase margin.
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 out fb outd fbd vota vgfb 0 vdd vdd vdd vdd vdd vdd kotia_wired
* Tracking loop first: 20 mV in 1 ns at 2 us, against a crossover of 0.1-1.5 MHz (the OTA's input stays within
* about 15 mV); the TIA steps move the units' gate through fb_gate's dividers, so they come after its window.
* TIA loops: 5 mV in 50 ps at 16 us (main) and 10 mV at 16.6 us (dummy), against a closed-loop bandwidth of
* 150-250 MHz; their breakpoint grid is set in .control. The dummy's output carries the pump's ripple: at ff, 105 C,
* 1.62 V its residual after the fitted line reached 0.14 mV, 2.8 % of a 5 mV step, over the 2 % that reads as failed.
vs_track vgfb vota pwl(0 0 2u 0 2.001u 20m)
vs_tia fb out pwl(0 0 16u 0 16.00005u 5m)
vs_dummy fbd outd pwl(0 0 16.6u 0 16.60005u 10m)
.control
save v(out) v(outd) v(vota) v(xdut.xpump.clka)
* Breakpoints every 100 ps for 20 ns after each TIA edge hold the time step under the 1-3 ns hump; with only the
* 1 ns cap, tia_overshoot_pct read 3.44 % at tt against 3.22 % on a 100 or 50 ps grid. Elsewhere the step is capped
* at 5 ns (the tracking loop is read on a 1 ns grid by interpolation): against a 1 ns cap the overshoots moved at
* most 0.41 points (the dummy's, whose output carries the pump's ripple; runs build/runs/w_loop_steps_*).
let starts = vector(2)
let starts[0] = 16u
let starts[1] = 16.6u
let steps = vector(2)
let steps[0] = 5m
let steps[1] = 10m
let i = 0
foreach loop tia dummy
  let t0 = starts[i]
  let npts = 200
  let pts = vector(2*npts + 6)
  let pts[0] = 0
  let pts[1] = 0
  let pts[2] = t0
  let pts[3] = 0
  let pts[4] = t0 + 50p
  let pts[5] = steps[i]
  let k = 1
  while k <= npts
    let pts[4 + 2*k] = t0 + 50p + k*100p
    let pts[5 + 2*k] = steps[i]
    let k = k + 1
  end
  alter @vs_{$loop}[pwl] = pts
  let i = i + 1
end
* Power-up from all nodes at 0, then the steps with the pump running.
* 16 us of settling ahead of the tracking step at 2 us: with the gain shunts' line on vgs and its off passes' leakage,
* 12 us left the loop drifting 3.6 %/us of the step at ff, 105 C, 1.62 V (read as failed); the drift there halves
* about every 2 us (with the passes at L 2: 2.2, 0.89 and 0.17 %/us at 12, 14 and 28 us, the track overshoot 0 and
* the dummy's 3.85 then 1.59 %; runs lsf14, lsf28; this length's run: lsf16)
optran 0 0 0 10n 16u 0
tran 1n 17.1u 0 5n
* The pump's clock period: the averages below run over whole periods of it.
meas tran clk_ten trig v(xdut.xpump.clka) val=0.8 rise=2 targ v(xdut.xpump.clka) val=0.8 rise=12
let tp = clk_ten/10
let pump_mhz = 1e-6/tp
echo "pump_mhz = $&pump_mhz"
* TIA loops. Settled level: a line (mean and trend, for the slow tail of Mfb's gate and of the tracking loop)
* fitted from 30 ns after the step over the whole pump periods in 150 ns, and one period where it is longer: a
* period is 200-420 ns, and a window of part of one would take the ripple's slope as the loop's (at outd the ripple
* is up to 1.4 % of the dummy's step; with a 150 ns window at ss_hot its 1.5 % overshoot read 0); overshoot: the largest
* excursion past that line in the first 30 ns, as a share of the settled change; settling: the last time outside
* 2 % of it.
let i = 0
foreach loop tia dummy
  if i eq 0
    let x = v(out)
  else
    let x = v(outd)
  end
  let t0 = starts[i]
  let pre = t0 - 100n
  meas tran base avg x from=$&pre to=$&t0
  let fit_from = t0 + 30n
  let fit_to = fit_from + tp
  if tp < 150n
    let fit_to = fit_from + tp*floor(150n/tp)
  end
  * least squares with every sum from the same integration, so that the 0.65 V level cancels
  let tc = (fit_from + fit_to)/2
  let xs = x - base
  let tau = time - tc
  let one = tau*0 + 1
  let xs_tau = xs*tau
  let tau_sq = tau*tau
  meas tran i0 integ one from=$&fit_from to=$&fit_to
  meas tran i1 integ tau from=$&fit_from to=$&fit_to
  meas tran i2 integ tau_sq from=$&fit_from to=$&fit_to
  meas tran j0 integ xs from=$&fit_from to=$&fit_to
  meas tran j1 integ xs_tau from=$&fit_from to=$&fit_to
  let slope = (i0*j1 - i1*j0)/(i0*i2 - i1*i1)
  let level = (j0 - slope*i1)/i0
  let chg = level + slope*(t0 - tc)
  let span = abs(chg)
  let sdev = 100*(xs - level - slope*tau)*chg/span/span
  meas tran peak max sdev from=$&t0 to=$&fit_from
  meas tran peak_t max_at sdev from=$&t0 to=$&fit_from
  let over = (peak + abs(peak))/2
  let in_fit = (time gt fit_from)*(time le fit_to)
  let floor_pct = vecmax(abs(sdev)*in_fit)
  let outside = (abs(sdev) gt 2)*(time ge t0)*(time le fit_to)
  let settle_ns = (vecmax(time*outside) - t0)*1e9
  let peak_ns = (peak_t - t0)*1e9
  * ring: from the zero crossing before the first peak to the one after it, half a period; read only where the
  * undershoot after the peak stands clear of the floor
  let before = (sdev lt 0)*(time ge t0)*(time le peak_t)
  let after = (sdev lt 0)*(time gt peak_t)*(time le fit_from)
  let t_up = vecmax(time*before)
  let t_down = vecmin(time*after + (1 - after))
  let undershoot = -vecmin(sdev*after)
  let ring_mhz = 0
  if over > 0.01
    if undershoot > 0.1 + 2*floor_pct
      let ring_mhz = 0.5e-6/(t_down - t_up)
    end
  else
    let peak_ns = 0
  end
  let gain = span/steps[i]
  let tail_pct_us = 100*abs(slope)*1u/span
  * a loop that has not settled by the fit window, or barely answers, reads as failed
  let settled = (settle_ns lt 30)*(floor_pct le 2)*(gain gt 0.5)
  if settled < 0.5
    echo "$loop loop did not settle: settle_ns $&settle_ns floor_pct $&floor_pct gain $&gain"
    let over = 100
  end
  if over < 0.001
    let over = 0
  end
  echo "{$loop}_overshoot_pct = $&over"
  echo "{$loop}_gain = $&gain"
  echo "{$loop}_peak_ns = $&peak_ns"
  echo "{$loop}_ring_mhz = $&ring_mhz"
  echo "{$loop}_settle_ns = $&settle_ns"
  echo "{$loop}_floor_pct = $&floor_pct"
  echo "{$loop}_tail_pct_us = $&tail_pct_us"
  echo "{$loop}_settled = $&settled"
  let i = i + 1
end
* Tracking loop, on vota averaged over one pump period (a 1 ns grid, the window rounded to whole steps), which
* takes the pump's ripple out and leaves the ring. Slow modes (the power-up's tail before the step, the loop's own
* after it) are carried by lines: mean and trend over 0.1-2 us before the step, and from 7 us after it (the hot
* corners cross over at 60-75 kHz, a 2-3 us time constant) to the
* TIA steps for the settled level. The pump's slower wander of vota (up to about 2 % of the step at ff_cold)
* stays in, so settling is read at 5 %; a drift over 2 % of the change per us on either side, or a level not
* reached by 7 us, reads as failed.
set tp_text = "$&tp"
linearize v(vota)
let tp = $tp_text
let t0 = 2u
let x = v(vota)
let n = length(x)
let m = floor(tp/1n + 0.5)
let csum = avg(x)*(vector(n) + 1)
let top = n - 1 - m
let last = n - 1
let smooth = (csum[m,last] - csum[0,top])/m
let tmid = time[0,top] + (m + 1)*1n/2
let in_pre = (tmid ge 0.1u)*(tmid lt t0)
let pre_c = mean(tmid*in_pre)/mean(in_pre)
let pre_mean = mean(smooth*in_pre)/mean(in_pre)
let tau = tmid - pre_c
let pre_slope = mean((smooth - pre_mean)*tau*in_pre)/mean(tau*tau*in_pre)
let in_fit = (tmid ge t0 + 7u)*(tmid lt 16u - tp)
let fit_c = mean(tmid*in_fit)/mean(in_fit)
let fit_mean = mean(smooth*in_fit)/mean(in_fit)
let tau = tmid - fit_c
let fit_slope = mean((smooth - fit_mean)*tau*in_fit)/mean(tau*tau*in_fit)
let chg = fit_mean + fit_slope*(t0 - fit_c) - pre_mean - pre_slope*(t0 - pre_c)
let span = abs(chg)
let sdev = 100*(smooth - fit_mean - fit_slope*tau)*chg/span/span
let in_step = (tmid ge t0)*(tmid lt t0 + 7u)
let peak = vecmax(sdev*in_step)
let over = (peak + abs(peak))/2
let at_peak = (sdev eq peak)*in_step
let peak_t = vecmin(tmid*at_peak + (1 - at_peak))
let peak_us = (peak_t - t0)*1e6
let floor_pct = vecmax(abs(sdev)*in_fit)
let in_window = (tmid ge t0)*(tmid lt 16u - tp)
let outside = (abs(sdev) gt 5)*in_window
let settle_us = (vecmax(tmid*outside) - t0)*1e6
let before = (sdev lt 0)*(tmid ge t0)*(tmid le peak_t)
let after = (sdev lt 0)*(tmid gt peak_t)*in_window
let t_up = vecmax(tmid*before)
let t_down = vecmin(tmid*after + (1 - after))
let undershoot = -vecmin(sdev*after)
let ring_mhz = 0
if over > 0.01
  if undershoot > 0.1 + 2*floor_pct
    let ring_mhz = 0.5e-6/(t_down - t_up)
  end
else
  let peak_us = 0
end
let gain = span/20m
let drift_pre = 100*abs(pre_slope)*1u/span
let drift_post = 100*abs(fit_slope)*1u/span
let settled = (settle_us lt 7)*(floor_pct le 5)*(drift_pre le 2)*(drift_post le 2)*(gain gt 0.5)
if settled < 0.5
  echo "track loop did not settle: settle_us $&settle_us floor_pct $&floor_pct drift_pre $&drift_pre drift_post $&drift_post gain $&gain"
  let over = 100
end
if over < 0.001
  let over = 0
end
echo "track_overshoot_pct = $&over"
echo "track_gain = $&gain"
echo "track_peak_us = $&peak_us"
echo "track_ring_mhz = $&ring_mhz"
echo "track_settle_us = $&settle_us"
echo "track_floor_pct = $&floor_pct"
echo "track_drift_pre_pct_us = $&drift_pre"
echo "track_drift_post_pct_us = $&drift_post"
echo "track_settled = $&settled"
* CPU seconds, for the log
rusage time
.endc
.end
