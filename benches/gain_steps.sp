KOTIA gain steps on the block fixture: per step Zt at 1 MHz, bandwidth, peaking and Tian's margin, dark and lit
.include ../build/xschem/fb_gate.spice
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/out_stage.spice
.param vdd=1.8
.include gain_fixture.spice
* A tone of the fixture's transient from each state's DC point (the deck sets it): the whole MHz nearest the .ac's
* -3 dB frequency, 0.2 uA x 2^step.
itone_near in 0 dc 0 sin(0 0 100meg)
.csparam mismatch_run = {MC_MM_SWITCH}
.control
save v(vdd) v(outp) v(outn) v(in) v(out) v(fb) v(vgs) v(xgain.vgl) v(vgb) v(din) v(stop) v(rbot) v(rcopy) v(vref) v(xcore.n1)
save v(xgain.xcancel.vgc) i(vhold_gc)
save i(vz) i(vm1)
* The word's design ratio: step s is 2^-s of the top step's Zt, -6.0206 s dB, typed here, not read from a corner.
set design_db_step = -6.020600
* The light of each step: dark, its PRBS's mean (5 uA x 2^s) as DC, and its peak (10 uA x 2^s). Steps 0-5 carry the
* mean through the feedback, steps 6-7 through the canceller (gain_cancel), which the DC solve sets at the mean. At
* the peak the gate lines are held as the running circuit holds them: as DC they would take only their divider's
* share of Vds (at ss_cold even the top step saturates at 10 uA DC, its DC capacity 11.3 uA), where in a PRBS Cboot
* carries fb's rise from the mean onto them; and at steps 6-7 the canceller's gate is held at the mean's level (the
* fixture's rhold_gc), where as DC its loop would cancel the peak too. full = 0 (the gain walk's run of this deck)
* leaves the light and Tian's runs out: the walk reads only the dark Zt per step; so does a mismatch sample (the
* kit's MC_MM_SWITCH is 1 there), whose row reads only the dark ratio.
set full = 1
if mismatch_run > 0.5
  set full = 0
end
* tone_checks.txt: the tones for scripts/tone_fit.tcl (the bench's post), which prints each tone's Zt and its
* difference from the .ac; a run with full = 0 has none and says so.
echo "* error_name tone_name wave from to amplitude linear_kohm tone_hz other_tone_hz" > tone_checks.txt
if $full = 0
  echo "none a mismatch sample (and the gain walk's fixture run) reads only each step's dark Zt" >> tone_checks.txt
end
op
let supply_v = v(vdd)
set supply = "$&supply_v"
foreach step 0 1 2 3 4 5 6 7
  * the word: g1n..g<step>n at vss
  foreach k 1 2 3 4 5 6 7
    if $k <= $step
      alter vword$k dc = 0
    else
      alter vword$k dc = $supply
    end
  end
  alter iph dc = 0
  * the tracking loop's state at the top step, and again when the raised load moves the input (step 4)
  * vgs at the top step, where the string equals Vref: 1.89-2.45 V over the corners (datasheet, operating point)
  if $step = 0
    set vgs_hi = 2.8
    set vgs_lo = 1.6
    .include gain_vgfb.spice
  end
  * the raised load lifts the input about 0.1 V, and vgs with it
  if $step = 4
    let vgs_hi_v = $vgs_v + 0.25
    let vgs_lo_v = $vgs_v - 0.05
    set vgs_hi = "$&vgs_hi_v"
    set vgs_lo = "$&vgs_lo_v"
    .include gain_vgfb.spice
  end
  set lights = ( 0 )
  if $full = 1
    let i_mean = 5e-6*2^$step
    let i_peak = 10e-6*2^$step
    set lights = ( 0 $&i_mean $&i_peak )
  end
  * state: 0 dark, 1 the mean, 2 the peak
  set state = 0
  foreach light $lights
    if $light > 0
      let state_next = $state + 1
      set state = "$&state_next"
    end
    if $step >= 6
      if $state = 1
        * The canceller's DC state at the mean, found with its gate held through rhold_gc: vgc where the hold carries
        * no current, its OTA balanced (with vgc low the canceller over-cancels, the OTA drives vgc up and the hold
        * sinks it: i(vhold_gc) >= 0, so the bracket moves up).
        * A free solve of this point needs gmin and source stepping, and where those fail ngspice's transient
        * fallback stops with the integrator anywhere (at tt the canceller at 6 against 265 uA; design notes).
        * Bisection over 0.2-1.8 V, twelve halvings (0.4 mV); the state's analyses keep the hold, which carries no
        * DC current, so the canceller's loop (under 20 kHz) is out of its .ac, as at the peak.
        alter iph dc = $light
        alter rhold_gc = 1
        set g_lo = 0.2
        set g_hi = 1.8
        foreach pass 1 2 3 4 5 6 7 8 9 10 11 12
          let g_mid = ($g_lo + $g_hi)/2
          alter vhold_gc dc = $&g_mid
          op
          let g_mid = ($g_lo + $g_hi)/2
          if i(vhold_gc) < 0
            set g_hi = "$&g_mid"
          else
            set g_lo = "$&g_mid"
          end
        end
        let g_end = ($g_lo + $g_hi)/2
        * kept as a string: the op opens a plot of its own
        set g_end_s = "$&g_end"
        alter vhold_gc dc = $g_end_s
        op
        let hold_na = i(vhold_gc)*1e9
        echo "mean_gate_s{$step}: vgc $g_end_s V, the hold's current $&hold_na nA"
        * a root outside the bracket would end the search at its edge with a large current here (row gain_mean_hold)
        let hold_abs_na = abs(hold_na)
        echo "mean_hold_abs_na = $&hold_abs_na"
      end
    end
    if $state = 2
      * The pattern's peak: Mfb's gate at the mean's level plus the bootstrap's share of fb's rise from the mean
      * (vgb over fb at 20 MHz in the mean's .ac), set by moving vgs (the gate's error falls as vgs rises): bisection
      * over 0-0.4 V, eight halvings, then the chord. The shunts' line moves with vgs by the same divider ratio.
      alter iph dc = $light
      if $step >= 6
        alter vhold_gc dc = $vgc_mean
        alter rhold_gc = 1
      end
      set d_lo = 0
      set d_hi = 0.4
      foreach end_d $d_lo $d_hi
        let vgs_try = $vgs_v + $end_d
        alter vgs dc = $&vgs_try
        op
        let gate_err = $vgb_mean + $k_boot*(v(fb) - ($fb_mean)) - v(vgb)
        if $end_d = 0
          set e_lo = "$&gate_err"
        else
          set e_hi = "$&gate_err"
        end
      end
      * the bracket's ends, whose errors must differ in sign (a miss also leaves gain_peak_gate's residual large)
      echo "peak_bracket_s{$step}: gate error $e_lo V at vgs + 0, $e_hi V at vgs + 0.4 V"
      foreach pass 1 2 3 4 5 6 7 8
        let d_mid = ($d_lo + $d_hi)/2
        let vgs_try = $vgs_v + d_mid
        alter vgs dc = $&vgs_try
        op
        let gate_err = $vgb_mean + $k_boot*(v(fb) - ($fb_mean)) - v(vgb)
        * again: the op opened a plot of its own, where the last d_mid is not
        let d_mid = ($d_lo + $d_hi)/2
        if gate_err > 0
          set d_lo = "$&d_mid"
          set e_lo = "$&gate_err"
        else
          set d_hi = "$&d_mid"
          set e_hi = "$&gate_err"
        end
      end
      let d_end = $d_lo + ($e_lo)*($d_hi - $d_lo)/(($e_lo) - ($e_hi))
      let vgs_try = $vgs_v + d_end
      alter vgs dc = $&vgs_try
      op
      let gate_err_mv = 1000*($vgb_mean + $k_boot*(v(fb) - ($fb_mean)) - v(vgb))
      let vgs_shift_mv = 1000*($d_lo + ($e_lo)*($d_hi - $d_lo)/(($e_lo) - ($e_hi)))
      let vds_peak = v(fb) - v(in)
      echo "peak_gate_s{$step}: vgs moved $&vgs_shift_mv mV, gate line off its target by $&gate_err_mv mV, Mfb Vds $&vds_peak V, bootstrap $k_boot"
      * a bracket that held no root (the error of one sign at both ends) leaves a large residual here
      let gate_abs_mv = abs(gate_err_mv)
      echo "peak_gate_abs_mv = $&gate_abs_mv"
    end
    * Zt, differential, and the bandwidth and peaking above 1 MHz. In the dark Mfb and the on shunts sit at Vds = 0,
    * where BSIM4's small-signal response differs on their two sides and an .ac takes one (the solver's pivoting can
    * pick it); a signal of any size swings across both, so the dark state is the mean of .ac runs at 1 nA of light
    * either way (Vds about 20 uV at the top step), as in the TIA's ac bench. At tt one side alone read the top
    * step's bandwidth 5.6 % over its tone (run build/runs/gtone_tt).
    if $light > 0
      set sides = ( $light )
    else
      set sides = ( 1e-9 -1e-9 )
    end
    set n_side = 0
    foreach side $sides
      alter iph dc = $side
      op
      let n1_v = v(xcore.n1)
      set n1 = "$&n1_v"
      let vgc_v = v(xgain.xcancel.vgc)
      set vgc_state = "$&vgc_v"
      let fb_op = v(fb)
      let vgb_op = v(vgb)
      if $state = 1
        set fb_mean = "$&fb_op"
        set vgb_mean = "$&vgb_op"
        set vgc_mean = "$vgc_state"
      end
      * M1's current, and the canceller's into the input (zero at steps 0-5), before the .ac opens its plot
      let m1_ua = i(vm1)*1e6
      let cancel_ua = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
      set m1_s = "$&m1_ua"
      set cancel_s = "$&cancel_ua"
      alter iph ac = 1
      ac dec 50 100k 10g
      alter iph ac = 0
      if $state = 1
        let boot = abs(v(vgb)/v(fb))
        meas ac k_boot_m find boot at=20e6
        set k_boot = "$&k_boot_m"
      end
      let zc = v(outp) - v(outn)
      if $n_side > 0
        let zc = (zc + {$side_plot}.zc)/2
      end
      set side_plot = $curplot
      set n_side = 1
    end
    let zt = abs(zc)
    meas ac zt_1meg find zt at=1e6
    let zt_3db = zt_1meg/sqrt(2)
    meas ac f3db when zt=$&zt_3db fall=1 from=1e6
    meas ac zt_max max zt from=1e6 to=10e9
    let zt_kohm = zt_1meg/1000
    let bw = f3db/1e6
    let peaking = 20*log10(zt_max/zt_1meg)
    if peaking < 0
      let peaking = 0
    end
    let f_near = floor(bw + 0.5)*1e6
    meas ac zt_near find zt at=$&f_near
    let zt_near_kohm = zt_near/1000
    set f_near_s = "$&f_near"
    set zt_near_s = "$&zt_near_kohm"
    * kept as strings: each analysis below opens a plot of its own
    set zt_s = "$&zt_kohm"
    set bw_s = "$&bw"
    set peaking_s = "$&peaking"
    set tian_s = 0
    * the state itself for Tian's probe, the tone and the cascode node: a lit state is the last side's already,
    * the dark one sits between its two sides
    alter iph dc = $light
    if $light = 0
      op
      let n1_v = v(xcore.n1)
      set n1 = "$&n1_v"
      let vgc_v = v(xgain.xcancel.vgc)
      set vgc_state = "$&vgc_v"
      * and at the dark state itself
      let m1_ua = i(vm1)*1e6
      let cancel_ua = @m.xgain.xcancel.xmco.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
      set m1_s = "$&m1_ua"
      set cancel_s = "$&cancel_ua"
    end
    * At steps 6-7 Tian's runs and the tone hold the canceller's gate at this state's level (its loop crosses under
    * 20 kHz; the mean and the peak hold it already, the dark state from here): each analysis solves its own operating
    * point, and at step 6's mean at tt the tone's landed, by the transient fallback, with vgc 1.02 V against the
    * state's 0.82 V (Zt 12 % off the .ac; design notes).
    if $step >= 6
      if $state = 0
        alter vhold_gc dc = $vgc_state
        alter rhold_gc = 1
      end
    end
    if $full = 1
      * Tian's probe in the out-fb wire: Tv from the voltage run, Ti from the current run
      alter vz ac = 1
      ac dec 20 1e5 3e9
      alter vz ac = 0
      let tv = -v(out)/v(fb)
      set vplot = $curplot
      alter iz ac = 1
      ac dec 20 1e5 3e9
      alter iz ac = 0
      let ix = i(vz)
      let ti = ix/(1 - ix)
      let tv = {$vplot}.tv
      let t = (tv*ti - 1)/(tv + ti + 2)
      let t_db = db(t)
      let t_deg = 180*cph(t)/pi
      let f_cross = 0
      let ph_cross = -180
      meas ac f_cross when t_db=0 fall=1
      meas ac ph_cross find t_deg when t_db=0 fall=1
      let tian = 180 + ph_cross
      * the phase is unwrapped from 100 kHz: at steps 6-7 with light the canceller's loop adds a turn below its
      * crossover, so the margin is taken modulo 360
      while tian > 180
        let tian = tian - 360
      end
      while tian <= -180
        let tian = tian + 360
      end
      set tian_s = "$&tian"
      * The .ac against the fixture's transient from the same DC point: the tone fitted with the window's mean and
      * trend over 15-75 ns, 9.5 periods or more (scripts/tone_fit.tcl, row gain_bw_confirm). Each step's Zt at 1 MHz
      * is the gain walk's to confirm, in the running TIA.
      let tone_amp = 0.2e-6*2^$step
      set tone_amp_s = "$&tone_amp"
      alter @itone_near[sin] = [ 0 $tone_amp_s $f_near_s ]
      tran 50p 75n 0 50p
      alter @itone_near[sin] = [ 0 0 $f_near_s ]
      let vdiff = v(outp) - v(outn)
      let light_na = floor($light*1e9 + 0.5)
      set light_tag = "$&light_na"
      set wave = tones_s{$step}_{$light_tag}na.dat
      wrdata $wave vdiff
      echo "bw_confirm_pct zt_near_tone_kohm $wave 15e-9 75e-9 $tone_amp_s $zt_near_s $f_near_s" >> tone_checks.txt
    end
    if $step >= 6
      if $state < 2
        alter rhold_gc = 1e12
      end
    end
    let light_ua = $light*1e6
    echo "step $step light $&light_ua uA: zt $zt_s kOhm, bw $bw_s MHz, peaking $peaking_s dB, tian $tian_s deg, cascode node n1 $n1 V, M1 $m1_s uA, canceller $cancel_s uA"
    * M1's least current at the step's full scale: the signal's half swing (the mean, 5 uA x 2^s) taken from it
    if $state = 1
      let m1_least = $m1_s - light_ua
      let m1_ratio = $m1_s/m1_least
      echo "m1_least_s{$step}_ua = $&m1_least"
      echo "m1_ratio_s{$step} = $&m1_ratio"
    end
    * every step, dark, at its mean and at its peak, under the rows' names
    if $full = 1
      echo "bw_mhz = $bw_s"
      echo "peaking_db = $peaking_s"
      echo "tian_deg = $tian_s"
      echo "n1_v = $n1"
    end
    if $light = 0
      echo "zt_dark_s{$step}_kohm = $zt_s"
      echo "bw_dark_s{$step}_mhz = $bw_s"
      if $step = 0
        set zt_top = "$zt_s"
      end
      * the step's ratio to the top step against its design, dB (a magnitude), and the drop from the step above
      let dev_db = 20*log10($zt_s/$zt_top) - $step*($design_db_step)
      let err_db = abs(dev_db)
      echo "ratio_dev_s{$step}_db = $&dev_db"
      echo "ratio_err_db = $&err_db"
      if $step > 0
        let drop = 20*log10($zt_prev/$zt_s)
        echo "drop_s{$step}_db = $&drop"
        echo "drop_db = $&drop"
      end
      set zt_prev = "$zt_s"
    end
    * the tracking loop's vgs back for the next step, the canceller's gate free
    if $state = 2
      alter vgs dc = $vgs_v
      alter rhold_gc = 1e12
    end
  end
end
.endc
.end
