* KOTIA pump tone window, shared by pump_tone.sp and pump_supply.sp: settles, then reads the tone and the ripples
* Four whole pump periods, started on the ring's second rising edge after 0.2 us of the running transient; 3 us of it
* holds 0.2 us and the six rises at the slowest corner (2.4 MHz at ss_cold)
set periods = 4
set rise_end = 6
foreach light 0 5e-6
  alter ilight dc = $light
* Power-up settling. The pump is up within 2-4 us; the slow nodes are the TIA's own: vgfb (the OTA slews
* Cc at its tail current), then Mfb's gate through fb_gate's divider, which under light still moves some
* mV/us at 12 us at ss_cold. What is left is a drift, taken out with the window's trend. Twice the settling
* moved the tone at most 2.7 uV (ss_hot, lit; 2.4 at ss_cold, lit; runs build/runs/q_pt_x2_ss_hot, x2_tone_ss_cold),
* under a tenth of the rows' margin: the figure is good to a few uV. The optran's 10 ns cap lets the step follow the
* few-MHz pump's edges alone (5 ns took 40 % off 2 ns, 10 ns 20 % off 5 ns: ratio.sp); the window keeps 2 ns.
  if $light = 0
    set state = dark
    set settle = 12u
  else
    set state = lit
    set settle = 16u
  end
  optran 0 0 0 10n $settle 0
  tran 1n 3u 0 2n
  unlet vdd_avg t_start t_end
  meas tran vdd_avg avg v(vdd) from=0 to=0.2u
  let vmid = vdd_avg/2
  meas tran t_start when v(xdut.xtop.xpump.r0)=$&vmid td=0.2u rise=2
  meas tran t_end when v(xdut.xtop.xpump.r0)=$&vmid td=0.2u rise=$rise_end
  let fpump_mhz = $periods/(t_end - t_start)/1e6
  echo "fpump_{$state}_mhz = $&fpump_mhz"
* Each node's peak to peak over the window, less the window's mean and linear trend (tau is centred, so the
* two fits are independent)
  let t_mid = (t_start + t_end)/2
  let tau = time - t_mid
  let tau_sq = tau^2
  unlet tau2_int
  meas tran tau2_int integ tau_sq from=$&t_start to=$&t_end
  let node_tone = v(outp) - v(outn)
  let node_ripple_vpump = v(xdut.xtop.vpump)
  let node_ripple_vgfb = v(xdut.vgfb)
  let node_ripple_vgs = v(xdut.xtop.vgs)
  let node_ripple_vgb = v(xdut.xtop.vgb)
  let node_ripple_vgu = v(xdut.xtop.vgu)
  foreach node tone ripple_vpump ripple_vgfb ripple_vgs ripple_vgb ripple_vgu
    let sig = node_$node
    let sig_tau = sig*tau
    unlet sig_avg sigtau_int sig_pp
    meas tran sig_avg avg sig from=$&t_start to=$&t_end
    meas tran sigtau_int integ sig_tau from=$&t_start to=$&t_end
    let residue = sig - sig_avg - tau*sigtau_int/tau2_int
    meas tran sig_pp pp residue from=$&t_start to=$&t_end
    let uvpp = sig_pp*1e6
    echo "{$node}_{$state}_uvpp = $&uvpp"
  end
  unlet vpump_avg
  meas tran vpump_avg avg v(xdut.xtop.vpump) from=$&t_start to=$&t_end
  echo "vpump_{$state}_v = $&vpump_avg"
end
