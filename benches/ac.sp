KOTIA transimpedance: .ac of the parked circuit, dark and at 5 uA of DC light, confirmed by the running circuit's tones
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* settling from power-up with the pump running, before the tones (the parked run adds the park edge's time)
* 12 us: 24 us moved Zt 0.01 % and bw 0.01 % at ss_hot (runs build/runs/x_ac_a_ss_hot, x_ac_b_ss_hot)
.param t_settle_s = 12u
.csparam t_settle = {t_settle_s}
* The DC light is 0, then 5 uA, the PRBS's mean: Mfb's resistance rises with its Vds, so both states are
* measured and each is held to the rows. Each state settles from power-up, since after a step of light Mfb's
* gate takes microseconds to return from its bootstrap to vgfb.
ilight iin 0 dc 0 ac 1
* Two tones of the running circuit, 0.2 uA each: 1 MHz, and the whole MHz nearest the .ac's -3 dB frequency
* (1 us holds whole periods of each). Ten tones at once (2 uA peak) read the 1 MHz value 2.3 % low at ff_cold.
iph iin 0 dc 0 sin(0 0.2u 1meg)
iph_near iin 0 dc 0 sin(0 0.2u 100meg)
* kotia's leaves with the top's wiring, the park input brought out
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 out out outd outd vgfb vgfb park vdd vdd vdd vdd vdd vdd kotia_wired
* the park drive (timer, trigger, 10 kOhm and 0.1 pF into the pin)
.include park_drive.spice
.control
* The running circuit's tones confirm the .ac in this deck (rows linear_ac_zt and linear_ac_bw); the model bench,
* which reads only the .ac's bandwidth, runs the deck with this at 0.
set confirm_tones = 1
* zt_tones.dat holds the .ac's curve for the datasheet: light in uA, frequency in MHz, Zt in kOhm;
* tone_checks.txt the tones for scripts/tone_fit.tcl, which prints each tone's Zt and its difference from the .ac.
echo "* light_ua freq_mhz zt_kohm" > zt_tones.dat
echo "* error_name tone_name wave from to amplitude linear_kohm tone_hz other_tone_hz" > tone_checks.txt
* the park edge: the timer RC's half-way point from power-up (the pulse generator's trigger), then 0.15 us of
* parked pump before the linearisation (the reservoir droops about 0.1 V meanwhile)
let t_freeze = ln(2)*@rtimer[resistance]*@ctimer[capacitance] + 0.15e-6
set t_freeze = "$&t_freeze"
foreach light 0 5e-6
  let lit = $light*1e6
  set lit_ua = "$&lit"
  set wave = tones_dark.dat
  if $light > 0
    set wave = tones_lit.dat
  end
  * Parked: power-up to 0.15 us after the park edge, then the .ac at 100 points a decade. In the dark Mfb sits
  * at Vds = 0, where BSIM4's small-signal response differs on its two sides and an .ac takes one; a tone of any
  * size swings across both, so the dark state is the mean of .ac runs at 1 nA of light either way.
  if $light > 0
    set sides = ( $light )
  else
    set sides = ( 1e-9 -1e-9 )
  end
  set n_side = 0
  save v(outp) v(outn)
  foreach side $sides
    alter ilight dc = $side
    optran 0 0 0 10n $t_freeze 0
    ac dec 100 100k 1g
    let zc = v(outp) - v(outn)
    if $n_side > 0
      let zc = (zc + {$side_plot}.zc)/2
    end
    set side_plot = $curplot
    set n_side = 1
  end
  alter ilight dc = $light
  let zt = abs(zc)/1000
  let f_mhz = frequency/1e6
  let n = length(zt)
  let k = 0
  while k < n
    let z_k = zt[$&k]
    let f_k = real(f_mhz[$&k])
    echo "$lit_ua $&f_k $&z_k" >> zt_tones.dat
    let k = k + 1
  end
  * Zt at the grid's 1 MHz point; peaking: the largest Zt from there up against it
  let k1 = 0
  while real(frequency[$&k1]) < 0.999e6
    let k1 = k1 + 1
  end
  let zt_1m = zt[$&k1]
  let zt_hi = zt[$&k1,$&n - 1]
  let peaking_db = 20*log10(vecmax(zt_hi)/zt_1m)
  let zt_3db = zt_1m/sqrt(2)
  meas ac f3db when zt=$&zt_3db fall=1 from=1meg
  let bw = f3db/1e6
  let f_near = floor(bw + 0.5)*1e6
  meas ac zt_near find zt at=$&f_near
  set zt_1m = "$&zt_1m"
  set zt_near = "$&zt_near"
  set f_near = "$&f_near"
  echo "light_ua = $lit_ua"
  echo "zt_kohm = $&zt_1m"
  echo "bw_mhz = $&bw"
  echo "peaking_db = $&peaking_db"
  echo "zt_near_ac_kohm = $&zt_near"
  * Both states print under the rows' names, so each is judged; the lit state also under its own names.
  if $light > 0
    echo "zt_lit_kohm = $&zt_1m"
    echo "bw_lit_mhz = $&bw"
    echo "peaking_lit_db = $&peaking_db"
  end
  * Running: the settling, then both tones fitted together over 0.2-1.2 us with the window's mean and linear
  * trend (scripts/tone_fit.tcl). A 100 ps step cap in place of 50 ps moved the two differences under 0.04 points
  * at ss_cold and ss_hot (runs build/runs/w_x_ac100_*).
  if $confirm_tones = 1
    alter @iph_near[sin] = [ 0 0.2e-6 $f_near ]
    optran 0 0 0 10n $&t_settle 0
    tran 100p 1.2u 0 100p
    let vdiff = v(outp) - v(outn)
    wrdata $wave vdiff
    echo "zt_confirm_pct zt_tone_kohm $wave 0.2e-6 1.2e-6 0.2e-6 $zt_1m 1e6 $f_near" >> tone_checks.txt
    echo "bw_confirm_pct zt_near_tone_kohm $wave 0.2e-6 1.2e-6 0.2e-6 $zt_near $f_near 1e6" >> tone_checks.txt
  end
end
.endc
.end
