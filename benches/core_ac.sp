KOTIA tia_core alone: closed-loop Zt, -3 dB bandwidth and peaking from a 0.5 pF photodiode, Mfb at its replicas' share of Rref
.include ../build/xschem/fb_gate.spice
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/out_stage.spice
.param vdd=1.8
.include core_fixture.spice
.include core_vgfb.spice
.control
ac dec 100 100k 10g
let zt = vm(out)
meas ac zt_1meg find zt at=1e6
let zt_3db = zt_1meg/sqrt(2)
meas ac f3db when zt=$&zt_3db fall=1 from=1e6
meas ac zt_max max zt from=1e6 to=10e9
let zt_kohm = zt_1meg/1000
let bw_mhz = f3db/1e6
let peaking_db = 20*log10(zt_max/zt_1meg)
* A flat response reads 0: the max's window starts at 1 MHz, where find interpolates a hair higher.
if peaking_db < 0
  let peaking_db = 0
end
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
