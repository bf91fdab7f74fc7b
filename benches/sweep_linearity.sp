KOTIA linearity sweep: 0 to 10 uA photocurrent in 0.25 uA steps, differential output at each level (make sweeps)
.include ../cells/kotia.spice
.include common.spice
.include gain_word.spice
xword g1n g2n g3n g4n g5n g6n g7n gain_word step=0
.param vdd=1.8
* The dc bench's staircase at twice the range and half the step: level k (0..40) starts at 3 us * k with a
* 20 ns ramp and is sampled over its last 0.4 us, near four of the 0.78 us Cboot time constants after its step.
iph iin 0 pwl(0 0 3u 0 3.02u 0.25u 6u 0.25u 6.02u 0.5u 9u 0.5u 9.02u 0.75u 12u 0.75u 12.02u 1u 15u 1u
+ 15.02u 1.25u 18u 1.25u 18.02u 1.5u 21u 1.5u 21.02u 1.75u 24u 1.75u 24.02u 2u 27u 2u 27.02u 2.25u 30u 2.25u
+ 30.02u 2.5u 33u 2.5u 33.02u 2.75u 36u 2.75u 36.02u 3u 39u 3u 39.02u 3.25u 42u 3.25u 42.02u 3.5u 45u 3.5u
+ 45.02u 3.75u 48u 3.75u 48.02u 4u 51u 4u 51.02u 4.25u 54u 4.25u 54.02u 4.5u 57u 4.5u 57.02u 4.75u 60u 4.75u
+ 60.02u 5u 63u 5u 63.02u 5.25u 66u 5.25u 66.02u 5.5u 69u 5.5u 69.02u 5.75u 72u 5.75u 72.02u 6u 75u 6u
+ 75.02u 6.25u 78u 6.25u 78.02u 6.5u 81u 6.5u 81.02u 6.75u 84u 6.75u 84.02u 7u 87u 7u 87.02u 7.25u 90u 7.25u
+ 90.02u 7.5u 93u 7.5u 93.02u 7.75u 96u 7.75u 96.02u 8u 99u 8u 99.02u 8.25u 102u 8.25u 102.02u 8.5u 105u 8.5u
+ 105.02u 8.75u 108u 8.75u 108.02u 9u 111u 9u 111.02u 9.25u 114u 9.25u 114.02u 9.5u 117u 9.5u 117.02u 9.75u
+ 120u 9.75u 120.02u 10u)
xdut iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0 kotia
.control
save v(outp) v(outn)
* Quasi-static, as in the dc bench: the pump holds vgfb only while it runs; settled by a 12 us optran.
optran 0 0 0 10n 12u 0
tran 1n 123u 0 1n
let vdiff = v(outp) - v(outn)
let out_v = vector(41)
let k = 0
while k < 41
  let t1 = 3e-6*k + 2.6e-6
  let t2 = 3e-6*k + 3.0e-6
  meas tran level_v avg vdiff from=$&t1 to=$&t2
  let out_v[$&k] = level_v
  let k = k + 1
end
* the levels and their outputs as a two-column table in the run folder; scripts/sweeps.tcl fits the line
set tran_plot = "$curplot"
setplot new
let level_ua = vector(41)*0.25
let out_v = {$tran_plot}.out_v
setscale level_ua
set wr_singlescale
set wr_vecnames
wrdata linearity.dat out_v
let out_dark_v = out_v[0]
let out_full_v = out_v[40]
echo "out_dark_v = $&out_dark_v"
echo "out_full_v = $&out_full_v"
.endc
.end
