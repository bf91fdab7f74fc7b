KOTIA transimpedance: tones of photocurrent through the 0.5 pF photodiode, dark and at 5 uA of DC light
.include ../cells/kotia.spice
.include common.spice
.param vdd=1.8
* Small-signal tones of 0.2 uA each at whole MHz, so that 1 us holds whole periods of every one. A transient,
* not AC: with the pump's clock frozen, the linearised circuit gave Zt anywhere from 12 to 21 kOhm.
* The DC light is 0, then 5 uA, the PRBS's mean: Mfb's resistance rises with its Vds, so both states are
* measured and each is held to the rows. Each state settles from power-up, since after a step of light Mfb's
* gate takes microseconds to return from its bootstrap to vgfb.
ilight iin 0 dc 0
iph iin 0 dc 0 sin(0 0.2u 1meg)
iph2 iin 0 dc 0 sin(0 0.2u 50meg)
iph3 iin 0 dc 0 sin(0 0.2u 100meg)
iph4 iin 0 dc 0 sin(0 0.2u 125meg)
iph5 iin 0 dc 0 sin(0 0.2u 150meg)
iph6 iin 0 dc 0 sin(0 0.2u 175meg)
iph7 iin 0 dc 0 sin(0 0.2u 200meg)
iph8 iin 0 dc 0 sin(0 0.2u 250meg)
iph9 iin 0 dc 0 sin(0 0.2u 300meg)
iph10 iin 0 dc 0 sin(0 0.2u 400meg)
xdut iin outp outn ibias vdd 0 kotia
.control
save v(outp) v(outn)
* zt_tones.dat holds the tones for the datasheet's curve: light in uA, frequency in MHz, Zt in kOhm
echo "* light_ua tone_mhz zt_kohm" > zt_tones.dat
foreach light 0 5e-6
  alter ilight dc = $light
* Power-up settling: the OTA slews vgfb at its tail current, then vref's 0.7 us filter follows (settled to
* 0.1 mV by 12 us at ss_cold).
  optran 0 0 0 1n 16u 0
  tran 50p 1.1u 0 50p
  let lit = $light*1e6
  let vdiff = v(outp) - v(outn)
  let tone_mhz = vector(10)
  let tone_mhz[0] = 1
  let tone_mhz[1] = 50
  let tone_mhz[2] = 100
  let tone_mhz[3] = 125
  let tone_mhz[4] = 150
  let tone_mhz[5] = 175
  let tone_mhz[6] = 200
  let tone_mhz[7] = 250
  let tone_mhz[8] = 300
  let tone_mhz[9] = 400
  let zt_kohm = vector(10)
* Each tone is fitted over 0.1-1.1 us jointly with the window's mean and linear trend (what is left of the
* settling), with its phase taken from the window's centre so that the trend meets only the odd part.
  let tau = time - 0.6e-6
  let v_tau = vdiff*tau
  let tau_sq = tau^2
  meas tran vtau_int integ v_tau from=0.1u to=1.1u
  meas tran tau2_int integ tau_sq from=0.1u to=1.1u
  let k = 0
  while k < 10
    let omega = 2*pi*1e6*tone_mhz[$&k]
    let odd = sin(omega*tau)
    let even = cos(omega*tau)
    let v_odd = vdiff*odd
    let v_even = vdiff*even
    let tau_odd = tau*odd
    let odd_sq = odd^2
    let even_sq = even^2
    meas tran vodd_int integ v_odd from=0.1u to=1.1u
    meas tran veven_int integ v_even from=0.1u to=1.1u
    meas tran tauodd_int integ tau_odd from=0.1u to=1.1u
    meas tran odd2_int integ odd_sq from=0.1u to=1.1u
    meas tran even2_int integ even_sq from=0.1u to=1.1u
    let amp_odd = (tau2_int*vodd_int - tauodd_int*vtau_int)/(tau2_int*odd2_int - tauodd_int^2)
    let amp_even = veven_int/even2_int
    let zt_now = sqrt(amp_odd^2 + amp_even^2)/0.2e-6/1000
    let zt_kohm[$&k] = zt_now
    let f_now = tone_mhz[$&k]
    echo "$&lit $&f_now $&zt_now" >> zt_tones.dat
    let k = k + 1
  end
  let ztn = zt_kohm/zt_kohm[0]
  let peaking_db = abs(20*log10(vecmax(ztn)))
* -3 dB: first tone under 0.7071 of the 1 MHz value, interpolated in dB against log frequency
  let k = 1
  let f3db = 0
  while k < 10
    if ztn[$&k] < 0.70710678
      let f3db = tone_mhz[$&k - 1]*exp(ln(tone_mhz[$&k]/tone_mhz[$&k - 1])*(20*log10(ztn[$&k - 1]) + 3.0103)/(20*log10(ztn[$&k - 1]) - 20*log10(ztn[$&k])))
      let k = 10
    end
    let k = k + 1
  end
  let zt_1m = zt_kohm[0]
* Both states print under the rows' names, so each is judged; the lit state also under its own names.
  echo "light_ua = $&lit"
  echo "zt_kohm = $&zt_1m"
  echo "bw_mhz = $&f3db"
  echo "peaking_db = $&peaking_db"
  if lit > 0
    echo "zt_lit_kohm = $&zt_1m"
    echo "bw_lit_mhz = $&f3db"
    echo "peaking_lit_db = $&peaking_db"
  end
end
.endc
.end
