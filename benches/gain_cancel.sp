KOTIA gain_cancel on the block fixture: its DC states, power-up and light steps, its enabling, both loops' crossover and margin, and its off state
.include ../build/xschem/fb_gate.spice
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/out_stage.spice
.param vdd=1.8
.include gain_fixture.spice
* A lone copy of the canceller, off as at steps 0-5, for its capacitance and leakage on the input: its in at the
* fixture's dark input level, its out and din likewise, on the fixture's bias line.
xoff cin cout cdin vdd ibias vdd 0 gain_cancel
xwell_off_nc 0 xoff.nc junction_ps2nw area=90 pj=38 vr=0.9
xwell_off_xi 0 xoff.xi junction_ps2nw area=20 pj=18 vr=0.8
vcin cin 0 dc 0.7 ac 0
vcout cout 0 dc 0.7
vcdin cdin 0 dc 0.7
* Every DC solve starts from the first cut's latched state (the canceller full on, the input at 1.5 V), so a
* second state, if there were one, would be the one found.
* 200 Newton iterations a continuation step (50 by default): with the whole overload clamp in the fixture the mean
* of step 6 failed gmin and source stepping and fell back on a transient's point with the canceller off (canceller
* 6.2 against 265.5 uA at tt); with 200 it solved, and stayed solved with any one of the clamp's devices taken out.
* The solve is on an edge, so the loop below stops on a state with the canceller off.
.option itl2=200
.nodeset v(xgain.xcancel.vgc)=0.2 v(in)=1.5 v(out)=1.6 v(fb)=1.6
.control
save v(vdd) v(in) v(out) v(outp) v(outn) v(fb) v(din) v(stop) v(rbot) v(rcopy) v(vgs) v(xgain.xcancel.vgc) i(vcin) i(vm1)
save @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id] @m.xgain.xcancel.xmsi.msky130_fd_pr__pfet_01v8_lvt[id]
op
let supply_v = v(vdd)
set supply = "$&supply_v"
* the tracking loop's state at the top step, and again at the low steps' raised load, as gain_steps sets it
set vgs_hi = 2.8
set vgs_lo = 1.6
.include gain_vgfb.spice
let vin_top_v = v(in)
set vin_top = "$&vin_top_v"
foreach k 1 2 3 4 5
  alter vword$k dc = 0
end
op
let vgs_hi_v = $vgs_v + 0.25
let vgs_lo_v = $vgs_v - 0.05
set vgs_hi = "$&vgs_hi_v"
set vgs_lo = "$&vgs_lo_v"
.include gain_vgfb.spice

* Off (step 5, the highest step with the canceller off): MCO's and MSI's current into the input at the fixture's
* point; the lone copy's leakage and capacitance at the top step's input level.
op
let leak_fix = abs(@m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xgain.xcancel.xmsi.msky130_fd_pr__pfet_01v8_lvt[id])
let leak_fix_na = leak_fix*1e9
echo "off_leak_step5_na = $&leak_fix_na"
alter vcin dc = $vin_top
alter vcout dc = $vin_top
alter vcdin dc = $vin_top
alter vcin ac = 1
ac lin 1 1meg 1meg
let cap_ff = abs(imag(i(vcin)))/(2*pi*1e6)*1e15
echo "off_cap_ff = $&cap_ff"
alter vcin ac = 0
op
let leak_na = abs(i(vcin))*1e9
echo "off_leak_na = $&leak_na"

* Steps 6 and 7: each DC solve (from the latched start) at dark, the step's mean, 1.5 x the mean and, at step 7,
* the 3 mA p-p aim's mean; the canceller's current against the light, M1's current.
foreach step 6 7
  alter vword6 dc = 0
  if $step = 7
    alter vword7 dc = 0
  end
  let i_mean_v = 5e-6*2^$step
  set i_mean = "$&i_mean_v"
  let i_15 = 1.5*i_mean_v
  set lights = ( 0 $i_mean $&i_15 )
  if $step = 7
    set lights = ( $lights 1.6e-3 )
  end
  foreach light $lights
    alter iph dc = $light
    op
    let icancel = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
    let err_ua = (icancel - $light)*1e6
    let err_abs = abs(err_ua)
    let dv_mv = (v(out) - v(in))*1e3
    let m1_ua = i(vm1)*1e6
    let light_ua = $light*1e6
    let icancel_ua = icancel*1e6
    let vgc = v(xgain.xcancel.vgc)
    let vin = v(in)
    echo "step $step light $&light_ua uA: canceller $&icancel_ua uA (off the light $&err_ua uA), out - in $&dv_mv mV, M1 $&m1_ua uA, in $&vin V, vgc $&vgc V"
    echo "cancel_err_ua = $&err_abs"
    echo "dv_mv = $&dv_mv"
    * the mean and 1.5 x it solve on an edge (itl2 above): a state with the canceller off is a failed solve, not a
    * figure (the 3 mA aim's mean at step 7 is the latch of design review R7-1, and prints its error)
    if ($light > 0) & ($light < 1.5e-3)
      if icancel < 0.5*$light
        echo "gain_cancel: step $step at $&light_ua uA the canceller carries $&icancel_ua uA: a DC state with it off"
        quit 1
      end
    end
  end
  * loop gain from the feedback's own drop: (out - in)/iph = Z_hf/(1 + T), Z_hf read at 20 MHz, where the
  * canceller no longer acts and the TIA is flat
  alter iph dc = $i_mean
  alter iph ac = 1
  ac dec 40 1k 20meg
  alter iph ac = 0
  let z = v(out) - v(in)
  let z_hf = z[length(z) - 1]
  let t = z_hf/z - 1 + 1e-9
  let t_db = db(t)
  let t_deg = 180*cph(t)/pi
  meas ac fc_ac when t_db=0 fall=1
  meas ac ph_c find t_deg when t_db=0 fall=1
  let fc_khz = fc_ac/1e3
  let pm = 180 + ph_c
  echo "fc_ac_khz = $&fc_khz"
  echo "loop_pm_deg = $&pm"
  * The fast start's loop (the same pair on its 6 uA tail for 15-23 us after enabling or power-up), its tail held
  * on through rhold_ta, at the step's mean and at 1.5 x it, where MCS's larger gm lifts the crossover towards the
  * sense's pole and the margin is least (design review R9-1): crossover and margin from the same drop, and the
  * overshoot of the canceller's current after a light step of 5 % with the tail still held (13 % at 55 degrees).
  let i_fast15 = 1.5*$i_mean
  set fast_lights = ( $i_mean $&i_fast15 )
  alter rhold_ta = 1
  foreach f_light $fast_lights
    alter iph dc = $f_light
    op
    alter iph ac = 1
    ac dec 40 1k 20meg
    alter iph ac = 0
    let z = v(out) - v(in)
    let z_hf = z[length(z) - 1]
    let t = z_hf/z - 1 + 1e-9
    let t_db = db(t)
    let t_deg = 180*cph(t)/pi
    meas ac fc_fast when t_db=0 fall=1
    meas ac ph_fast find t_deg when t_db=0 fall=1
    let fast_khz = fc_fast/1e3
    let fast_pm = 180 + ph_fast
    echo "fast_fc_khz = $&fast_khz"
    echo "fast_pm_deg = $&fast_pm"
    let i_up = 1.05*$f_light
    * kept as a string: each analysis below opens a plot of its own
    set i_up_s = "$&i_up"
    alter @iph[pwl] = [ 0 $f_light 0.5e-6 $f_light 0.501e-6 $i_up_s ]
    tran 5n 10u
    let icancel = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
    meas tran i_before find icancel at=0.49u
    meas tran i_peak max icancel from=0.5u to=10u
    meas tran i_after find icancel at=9.9u
    let fast_os = 100*(i_peak - i_after)/(i_after - i_before)
    echo "fast_overshoot_pct = $&fast_os"
  end
  alter rhold_ta = 1e12
  alter iph dc = $i_mean
  let i_up = 1.05*$i_mean
  set i_up_s = "$&i_up"
  * The slow loop's crossover from a transient at the .ac's own light: a step of 5 % of the mean up at 1 us and
  * back down at 121 us (small signal: the 1.5 x step below is a large one, whose decay reads a slower loop at
  * ss_cold, 10.5 against 13.8 kHz), each drop's decay to 1/e in one time constant, 1/(2 pi fc); step 7 only.
  * 120 us is four time constants at ss_hot's 5.7 kHz: with 60 us the down step's decay read 18 % slow there.
  if $step = 7
    alter @iph[pwl] = [ 0 $i_mean 1e-6 $i_mean 1.001e-6 $i_up_s 121e-6 $i_up_s 121.001e-6 $i_mean ]
    tran 100n 241u
    let dv = v(out) - v(in)
    foreach edge 1 121
      let t_edge = $edge*1e-6
      let t_pre = t_edge - 0.01e-6
      let t_win = t_edge + 0.1e-6
      let t_from = t_edge + 0.02e-6
      meas tran dv_pre find dv at=$&t_pre
      meas tran dv_hi max dv from=$&t_edge to=$&t_win
      meas tran dv_lo min dv from=$&t_edge to=$&t_win
      if $edge = 1
        let dv_pk = dv_hi
        let dv_e = dv_pre + (dv_pk - dv_pre)/exp(1)
        meas tran t_e when dv=$&dv_e fall=1 from=$&t_from
      else
        let dv_pk = dv_lo
        let dv_e = dv_pre + (dv_pk - dv_pre)/exp(1)
        meas tran t_e when dv=$&dv_e rise=1 from=$&t_from
      end
      let fc_small = 1/(2*pi*(t_e - t_edge))/1e3
      echo "fc_tran_small_khz = $&fc_small"
    end
  end
  alter @iph[pwl] = [ 0 0 1 0 ]
  * Zt with light against the dark Zt, differential: from 1 MHz up the canceller must leave the signal band as it
  * is; below, its high-pass (0.1-0.6 MHz), at the mean and 1.5 x the mean
  alter iph dc = 0
  alter iph ac = 1
  ac dec 20 100k 100meg
  let zt_ref = vm(outp, outn)
  set darkplot = $curplot
  let i_15v = 1.5*$i_mean
  set i_15s = "$&i_15v"
  foreach light $i_mean $i_15s
    alter iph dc = $light
    ac dec 20 100k 100meg
    let r = vm(outp, outn)/{$darkplot}.zt_ref
    meas ac r_max max r from=1e6 to=100e6
    meas ac r_min min r from=1e6 to=100e6
    meas ac r_100k find r at=100e3
    meas ac r_300k find r at=300e3
    meas ac r_600k find r at=600e3
    let up_pct = (r_max - 1)*100
    let down_pct = (1 - r_min)*100
    let low_100k = (r_100k - 1)*100
    let low_300k = (r_300k - 1)*100
    let low_600k = (r_600k - 1)*100
    let light_ua = $light*1e6
    echo "step $step light $&light_ua uA: Zt lit against dark from 1 MHz up, most above $&up_pct %, most below $&down_pct %; at 0.1, 0.3, 0.6 MHz $&low_100k, $&low_300k, $&low_600k %"
    echo "lit_zt_up_pct = $&up_pct"
    echo "lit_zt_down_pct = $&down_pct"
  end
  alter iph ac = 0
end

* Power-up with the light on: from every node at zero, the supply and bias on, step 7, its mean light; a step to
* 1.5 x the mean at 40 us, and to half the mean at 120 us (1 ns edges), each held about five loop time constants. The core's bias comes up in about 2.5 us,
* the input held below ground by the light until then (the input's floor is the clamps' business). The errors are
* off the light, so they hold the built-in offset over Rf (the DC solves' cancel_err_ua).
alter iph dc = 640e-6
alter @iph[pwl] = [ 0 640e-6 40e-6 640e-6 40.001e-6 960e-6 120e-6 960e-6 120.001e-6 320e-6 ]
tran 10n 200u uic
let icancel = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
let dv = v(out) - v(in)
meas tran i_pwr find icancel at=39.9u
meas tran i_hi find icancel at=119.9u
meas tran i_lo find icancel at=199.9u
let pwr_err_ua = abs(i_pwr - 640e-6)*1e6
echo "powerup_err_ua = $&pwr_err_ua"
let hi_err_ua = abs(i_hi - 960e-6)*1e6
let lo_err_ua = abs(i_lo - 320e-6)*1e6
echo "step_err_ua = $&hi_err_ua"
echo "step_err_ua = $&lo_err_ua"
* the drop's decay after the step up: to 1/e of its first value in one loop time constant, 1/(2 pi fc)
meas tran dv_pre find dv at=39.99u
meas tran dv_pk max dv from=40.0u to=40.1u
let dv_e = dv_pre + (dv_pk - dv_pre)/exp(1)
meas tran t_e when dv=$&dv_e fall=1 from=40.02u
let fc_tran_khz = 1/(2*pi*(t_e - 40e-6))/1e3
echo "fc_tran_khz = $&fc_tran_khz"
* settling of the step up to within 2 % of the step
let band = 0.02*320e-6
let off_hi = abs(icancel - i_hi)
meas tran t_hi when off_hi=$&band cross=last from=40u to=119.9u
let settle_step_us = (t_hi - 40e-6)*1e6
echo "step_settle_us = $&settle_step_us"

* Enabling: at step 5 with step 6's mean light on the shunts, the word to step 6 at 1 us (1 ns edge); the time
* for the canceller to come within 2 % of its final current.
alter @iph[pwl] = [ 0 320e-6 1 320e-6 ]
alter iph dc = 320e-6
alter vword6 dc = $supply
alter vword7 dc = $supply
alter @vword6[pulse] = [ $supply 0 1u 1n 1n 1 2 ]
tran 10n 120u
let icancel = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i_end find icancel at=119.9u
let band = 0.02*i_end
let off_end = abs(icancel - i_end)
meas tran t_en when off_end=$&band cross=last from=1u to=119.9u
let settle_en_us = (t_en - 1e-6)*1e6
echo "enable_settle_us = $&settle_en_us"
rusage all
.endc
.end
