* Sets gain_fixture.spice's vgs where the replica string's drop equals Vref, as the tracking loop does, with rbot at
* V(din) - Vref/2 as track_ref holds it; run again when the word changes the load. The deck sets the window,
* $vgs_hi (the string's drop under Vref) down to $vgs_lo (over it). Leaves $vgs_v and $vref_v.
op
let vref_r = v(rcopy)
set vref_v = "$&vref_r"
let vrbot_set = v(din) - vref_r/2
alter vrbot dc = $&vrbot_set
* vgs by bisection: 2 + 14 solves (to 1.2 V/2^14, 73 uV, in the widest window), then a straight line between the
* last two. Each point of a DC sweep of this fixture misses its Newton pass and goes on to gmin stepping, as a
* lone solve does, so the 121- and 41-point sweeps that this replaces took about ten times as many such solves.
set g_lo = $vgs_lo
set g_hi = $vgs_hi
alter vgs dc = $g_lo
op
let e_v = v(stop) - v(rbot) - $vref_v
set e_lo = "$&e_v"
alter vgs dc = $g_hi
op
let e_v = v(stop) - v(rbot) - $vref_v
set e_hi = "$&e_v"
* the window must bracket the crossing (a ">" in a let is a redirection in ngspice: the tests are ifs)
if $e_lo <= 0
  echo "gain_vgfb: the string's drop minus Vref is $e_lo V at the window's low end, vgs $g_lo V: no crossing"
  quit 1
end
if $e_hi >= 0
  echo "gain_vgfb: the string's drop minus Vref is $e_hi V at the window's high end, vgs $g_hi V: no crossing"
  quit 1
end
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let g_mid = ($g_lo + $g_hi)/2
  alter vgs dc = $&g_mid
  op
  let g_mid = ($g_lo + $g_hi)/2
  let e_v = v(stop) - v(rbot) - $vref_v
  if e_v > 0
    set g_lo = "$&g_mid"
    set e_lo = "$&e_v"
  else
    set g_hi = "$&g_mid"
    set e_hi = "$&e_v"
  end
end
let vgs_set = $g_lo + ($e_lo)*($g_hi - $g_lo)/(($e_lo) - ($e_hi))
set vgs_v = "$&vgs_set"
echo "vgs_set = $vgs_v"
alter vgs dc = $vgs_v
op
* din moves a little with vgu; one more pass puts rbot back at V(din) - Vref/2
let vrbot_set = v(din) - $vref_v/2
alter vrbot dc = $&vrbot_set
op
