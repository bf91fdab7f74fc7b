# tia_core layout: cascoded input stage, Mfb at the centre of a 3x3 common-centroid ring of its eight replica
# units (each in its own p-well island in one deep n-well), and the MIM Cf. Kit generators, plain paint.
# Writes build/gds/tia_core.gds.

# Mfb and replica unit size (um): the schematic's Mfb and R1..R8.
set unit_w 1.45
set unit_l 5

drc off
snap internal
load tia_core

# --- drawing helpers (um) ---------------------------------------------------------------------------------
proc grid5 {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [grid5 [expr {min($x1, $x2)}]]um [grid5 [expr {min($y1, $y2)}]]um \
        [grid5 [expr {max($x1, $x2)}]]um [grid5 [expr {max($y1, $y2)}]]um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Vias as Magic's contact areas, metals painted first with room for the end enclosures.
proc via1 {x y} { square m1 $x $y 0.36; square m2 $x $y 0.36; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.5; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32 }
# A generated device centred at x y (box values are Magic's internal units, 0.005 um here).
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set x0 [expr {[lindex $b 0] * 0.005 + $x - ([lindex $b 0] + [lindex $b 2]) * 0.0025}]
    set y0 [expr {[lindex $b 1] * 0.005 + $y - ([lindex $b 1] + [lindex $b 3]) * 0.0025}]
    move to [grid5 $x0]um [grid5 $y0]um
    select clear
}
# A 0.17 um tap ring (n or p) with contacts and a first-metal ring, as the generators draw guard rings.
proc tap_ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    # Contacts along each side, clear of the corners.
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $contact [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
    }
}
proc port_label {name layer x y} {
    box [grid5 $x]um [grid5 $y]um [grid5 $x]um [grid5 $y]um
    label $name c $layer
}

# --- the ring: Mfb and R1..R8 in a 3x3 array of p-well islands --------------------------------------------
# Unit geometry from the generator (nf 1, L along x): S/D first-metal strips at +-sd, gate strips at +-gy.
set sd [expr {$unit_l / 2.0 + 0.145}]
set gy [expr {$unit_w / 2.0 + 0.275}]
set gx 1.5                                      ;# gate via offset along the gate strip
# Island size from cells/dimensions.spice, which the island junctions in cells/kotia.spice read too; it must hold
# the unit with its guard tap and 0.3 um to the n-well: L + 2.2 by W + 2.34 um.
set dims [open [file join [file dirname [info script]] .. cells dimensions.spice]]
set dims_text [read $dims]
close $dims
foreach name {island_x island_y} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $dims_text -> value($name)]} {
        puts "tia_core: $name not found in cells/dimensions.spice"; exit 1
    }
}
if {abs($value(island_x) - ($unit_l + 2.2)) > 0.005 || abs($value(island_y) - ($unit_w + 2.34)) > 0.005} {
    puts "tia_core: island $value(island_x) x $value(island_y) um in cells/dimensions.spice does not fit the unit W $unit_w L $unit_l"
    exit 1
}
set hx [expr {$value(island_x) / 2.0}]          ;# island half size
set hy [expr {$value(island_y) / 2.0}]
set wall 1.0                                    ;# n-well wall between islands (nwell.1 0.84)
set px [expr {2 * $hx + $wall}]
set py [expr {2 * $hy + $wall}]
proc X {c} { global px; expr {($c - 1) * $px} }
proc Y {r} { global py; expr {($r - 1) * $py} }

# Column row name source-side (-1 left, +1 right): the string runs clockwise from R8 (drain on stop) to
# R1 (source on rbot), so all eight surround Mfb and the string's centroid is Mfb's.
set ring {
    {0 2 R8 1}  {1 2 R7 1}   {2 2 R6 1}
    {0 1 R1 1}  {1 1 Mfb -1} {2 1 R5 -1}
    {0 0 R2 -1} {1 0 R3 -1}  {2 0 R4 -1}
}
foreach unit $ring {
    lassign $unit c r name side
    set x [X $c]; set y [Y $r]
    set tie [expr {$side < 0 ? "viagl" : "viagr"}]
    place $name sky130_fd_pr__nfet_01v8_lvt $x $y w $unit_w l $unit_l nf 1 guard 1 $tie 100
    # Body on its own source: guard ring to the source strip.
    rect m1 [expr {$x + $side * 3.33}] [expr {$y - 0.2}] [expr {$x + $side * ($sd - 0.115)}] [expr {$y + 0.2}]
}
# Deep n-well under all nine islands, in an n-well ring (nwell.5a: 0.4 um out, 1.03 um in) whose walls
# part the islands: each island is p-well cut out of the n-well.
set ex [expr {[X 2] + $hx}]
set ey [expr {[Y 2] + $hy}]
rect nwell [expr {-$ex - 2.0}] [expr {-$ey - 2.0}] [expr {$ex + 2.0}] [expr {$ey + 2.0}]
foreach unit $ring {
    lassign $unit c r
    rect pwell [expr {[X $c] - $hx}] [expr {[Y $r] - $hy}] [expr {[X $c] + $hx}] [expr {[Y $r] + $hy}]
}
rect dnwell [expr {-$ex - 1.3}] [expr {-$ey - 1.3}] [expr {$ex + 1.3}] [expr {$ey + 1.3}]
# N-tap ring in the n-well ring, on vdd.
set tx [expr {$ex + 0.69}]
set ty [expr {$ey + 0.69}]
tap_ring nsd nsc -$tx -$ty $tx $ty

# String links. Along a row: first metal from one unit's source strip to the next one's drain strip.
proc m1_link {c1 c2 r} {
    global sd
    set y [Y $r]
    rect m1 [expr {[X $c1] + $sd - 0.115}] [expr {$y - 0.2}] [expr {[X $c2] - $sd + 0.115}] [expr {$y + 0.2}]
}
m1_link 0 1 2 ;# R8 s7 R7
m1_link 1 2 2 ;# R7 s6 R6
m1_link 1 2 0 ;# R3 s3 R4
m1_link 0 1 0 ;# R2 s2 R3
# Between rows: second metal.
proc m2_line {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
            [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}
set xr [expr {[X 2] + $sd}]
via1 $xr [Y 2]; via1 $xr [Y 1]; m2_line $xr [Y 2] $xr [Y 1]               ;# R6 s5 R5
set xl [expr {[X 2] - $sd}]
set ymid [expr {([Y 0] + [Y 1]) / 2.0}]
via1 $xl [Y 1]; via1 $xr [Y 0]
m2_line $xl [Y 1] $xl $ymid; m2_line $xl $ymid $xr $ymid; m2_line $xr $ymid $xr [Y 0]   ;# R5 s4 R4
set xl [expr {[X 0] - $sd}]
via1 $xl [Y 0]; via1 $xl [Y 1]; m2_line $xl [Y 0] $xl [Y 1]               ;# R2 s1 R1

# Replica gates (vgu) on third metal: a line along the top and bottom rows, stubs for R1 and R5, and a spine
# on each side over the n-tap ring.
foreach unit $ring {
    lassign $unit c r name
    if {$name eq "Mfb"} continue
    via1 [expr {[X $c] + $gx}] [expr {[Y $r] + $gy}]
    via2 [expr {[X $c] + $gx}] [expr {[Y $r] + $gy}]
}
proc m3_line {x1 y1 x2 y2} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
            [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
m3_line -$tx [expr {[Y 2] + $gy}] $tx [expr {[Y 2] + $gy}]
m3_line -$tx [expr {[Y 0] + $gy}] $tx [expr {[Y 0] + $gy}]
m3_line -$tx [expr {[Y 1] + $gy}] [expr {[X 0] + $gx}] [expr {[Y 1] + $gy}]
m3_line [expr {[X 2] + $gx}] [expr {[Y 1] + $gy}] $tx [expr {[Y 1] + $gy}]
m3_line -$tx [expr {[Y 0] + $gy}] -$tx [expr {[Y 2] + $gy}]
m3_line $tx [expr {[Y 0] + $gy}] $tx [expr {[Y 2] + $gy}]
port_label vgu m3 -$tx [Y 1]

# Ports leaving the ring on second metal: stop up, rbot and vgb down (in and fb go down to Cf below).
set ytop [expr {$ey + 2.5}]
set ybot [expr {-$ey - 2.5}]
set x [expr {[X 0] - $sd}]
via1 $x [Y 2]; m2_line $x [Y 2] $x $ytop; port_label stop m2 $x $ytop
set x [expr {[X 0] + $sd}]
via1 $x [Y 1]; m2_line $x [Y 1] $x $ybot; port_label rbot m2 $x $ybot
via1 [X 1] [expr {[Y 1] - $gy}]; m2_line [X 1] [expr {[Y 1] - $gy}] [X 1] $ybot; port_label vgb m2 [X 1] $ybot
# The string's inner nodes, named as in the schematic.
port_label s7 m1 [expr {([X 0] + [X 1]) / 2.0}] [Y 2]
port_label s6 m1 [expr {([X 1] + [X 2]) / 2.0}] [Y 2]
port_label s5 m2 [expr {[X 2] + $sd}] [expr {([Y 1] + [Y 2]) / 2.0}]
port_label s4 m2 [X 2] $ymid
port_label s3 m1 [expr {([X 1] + [X 2]) / 2.0}] [Y 0]
port_label s2 m1 [expr {([X 0] + [X 1]) / 2.0}] [Y 0]
port_label s1 m2 [expr {[X 0] - $sd}] [expr {([Y 0] + [Y 1]) / 2.0}]

# --- input stage, left of the ring: M1 (bottom), cascode M2, PMOS load M3 in its n-well (top) -------------
set xa -22.0
set ya3 3.5                                     ;# M3's guard on the vdd line, inside the n-tap ring's span
set ya2 [expr {$ya3 - 7.8}]                     ;# n-well.7: M3's n-well 4.5 um from the deep n-well
set ya1 [expr {$ya2 - 7.4}]

# M1: 16 fingers of 5 um, strips at 0.48 um pitch: sources (even) to vss, drains (odd) to n1.
place M1 sky130_fd_pr__nfet_01v8_lvt $xa $ya1 w 5 l 0.15 nf 16 guard 1 viagl 80 viagt 80
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$xa - 3.84 + 0.48 * $k}]
    via1 $x [expr {$ya1 + ($k % 2 ? 1.5 : -1.5)}]
}
m2_line [expr {$xa - 3.84}] [expr {$ya1 - 1.5}] [expr {$xa + 3.84}] [expr {$ya1 - 1.5}]
m2_line [expr {$xa - 3.36}] [expr {$ya1 + 1.5}] [expr {$xa + 3.36}] [expr {$ya1 + 1.5}]
rect m1 [expr {$xa - 4.5}] [expr {$ya1 - 0.2}] [expr {$xa - 3.74}] [expr {$ya1 + 0.2}]      ;# guard to source
# Gate contacts alternate top and bottom: a bar on each, joined on the right, then up to fourth metal.
rect m1 [expr {$xa - 3.265}] [expr {$ya1 + 2.66}] [expr {$xa + 5.05}] [expr {$ya1 + 2.89}]
rect m1 [expr {$xa - 3.745}] [expr {$ya1 - 2.89}] [expr {$xa + 5.05}] [expr {$ya1 - 2.66}]
rect m1 [expr {$xa + 4.75}] [expr {$ya1 - 2.89}] [expr {$xa + 5.05}] [expr {$ya1 + 2.89}]
via1 [expr {$xa + 4.9}] $ya1; via2 [expr {$xa + 4.9}] $ya1; via3 [expr {$xa + 4.9}] $ya1
port_label vss m2 [expr {$xa + 0.24}] [expr {$ya1 - 1.5}]

# M2: 4 fingers; sources (even) on n1, drains (odd) on out.
place M2 sky130_fd_pr__nfet_01v8_lvt $xa $ya2 w 5 l 0.15 nf 4 guard 1 viagb 100
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xa - 0.96 + 0.48 * $k}]
    via1 $x [expr {$ya2 + ($k % 2 ? 1.5 : -1.5)}]
}
m2_line [expr {$xa - 0.96}] [expr {$ya2 - 1.5}] [expr {$xa + 0.96}] [expr {$ya2 - 1.5}]
m2_line [expr {$xa - 0.48}] [expr {$ya2 + 1.5}] [expr {$xa + 0.48}] [expr {$ya2 + 1.5}]
rect m1 [expr {$xa - 1.0}] [expr {$ya1 + 3.2}] [expr {$xa + 1.0}] [expr {$ya2 - 3.2}]       ;# guard rings on vss
rect m1 [expr {$xa - 2.3}] [expr {$ya2 + 2.66}] [expr {$xa + 0.865}] [expr {$ya2 + 2.89}]
rect m1 [expr {$xa - 2.3}] [expr {$ya2 - 2.89}] [expr {$xa + 0.385}] [expr {$ya2 - 2.66}]
rect m1 [expr {$xa - 2.3}] [expr {$ya2 - 2.89}] [expr {$xa - 2.0}] [expr {$ya2 + 2.89}]
via1 [expr {$xa - 2.15}] $ya2; port_label vcas m2 [expr {$xa - 2.15}] [expr {$ya2 + 0.155}]
rect m2 [expr {$xa - 0.3}] [expr {$ya1 + 1.35}] [expr {$xa + 0.3}] [expr {$ya2 - 1.35}]      ;# n1
port_label n1 m2 $xa [expr {($ya1 + $ya2) / 2.0}]

# M3: 8 fingers at 0.79 um pitch; drains (odd) on out, sources (even) and the n-tap guard on vdd.
place M3 sky130_fd_pr__pfet_01v8 $xa $ya3 w 5 l 0.5 nf 8 guard 1 viagt 100
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xa - 3.16 + 0.79 * $k}]
    via1 $x [expr {$ya3 + ($k % 2 ? -1.5 : 1.5)}]
}
m2_line [expr {$xa - 2.37}] [expr {$ya3 - 1.5}] [expr {$xa + 2.37}] [expr {$ya3 - 1.5}]
m2_line [expr {$xa - 3.16}] [expr {$ya3 + 1.5}] [expr {$xa + 3.16}] [expr {$ya3 + 1.5}]
rect m2 [expr {$xa - 0.3}] [expr {$ya2 + 1.35}] [expr {$xa + 0.3}] [expr {$ya3 - 1.35}]      ;# out
port_label out m2 $xa [expr {($ya2 + $ya3) / 2.0}]
rect m1 [expr {$xa - 4.7}] [expr {$ya3 + 2.705}] [expr {$xa + 2.995}] [expr {$ya3 + 2.935}]
via1 [expr {$xa - 4.55}] [expr {$ya3 + 2.82}]; port_label vbp m2 [expr {$xa - 4.55}] [expr {$ya3 + 2.975}]
# vdd: sources to the guard ring, then along second metal to the ring's n-taps.
set yv [expr {$ya3 + 3.33}]
m2_line $xa [expr {$ya3 + 1.5}] $xa $yv
via1 $xa $yv
m2_line $xa $yv -$tx $yv
via1 -$tx $yv
port_label vdd m2 [expr {$xa + 0.4}] [expr {$ya3 + 1.5}]

# --- Cf below the ring: top plate (fourth metal) on in, bottom plate (third metal) on fb ------------------
# Cf 2.35 um square (schematic tia_core.sch): sets the top step's bandwidth beside the off gain shunts' 11 fF between
# in and fb. Its left edge stays where the 3 um one had it, so the straps below land as they did.
set cf_side 2.35
set xc [expr {[X 1] + 1.2 - (3 - $cf_side)/2.0}]
place Cf sky130_fd_pr__cap_mim_m3_1 $xc $ya1 w $cf_side l $cf_side
set x [expr {[X 1] + $sd}]
via1 $x [Y 1]; m2_line $x [Y 1] $x $ya1; via2 $x $ya1
port_label fb m2 $x [expr {$ybot + 0.5}]
set x [expr {[X 1] - $sd}]
via1 $x [Y 1]; m2_line $x [Y 1] $x $ya1; via2 $x $ya1; via3 $x $ya1
rect m4 [expr {$xa + 4.7}] [expr {$ya1 - 0.2}] [expr {[X 1] + 1.2 - 1.9}] [expr {$ya1 + 0.2}]
port_label in m4 [expr {$x - 2.0}] $ya1

# --- check and write --------------------------------------------------------------------------------------
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "tia_core: Magic DRC (full) errors: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 7] { puts "    at [lmap v $b {expr {$v * 0.005}}] um" }
    }
}
file mkdir build/gds
gds write build/gds/tia_core.gds
quit -noprompt
