# Datasheet picture of the tia_core layout: Magic flattens build/gds/tia_core.gds and writes CIF, whose boxes
# become an SVG of the main layers; ImageMagick turns it into doc/plots/tia_core_layout.png.

set px_per_um 20.0
# CIF layer, fill colour, opacity; drawn bottom up.
set styles {
    DNWELL #c8c8c8 0.5   NWELL #9ccc65 0.35   DIFF #2e7d32 0.6   TAP #1b5e20 0.6   POLY #d32f2f 0.6
    LI #8e24aa 0.35      MET1 #1e88e5 0.4     MET2 #f06292 0.4   MET3 #00acc1 0.4  CAPM #6d4c41 0.6
    MET4 #fb8c00 0.45
}

gds read build/gds/tia_core.gds
load tia_core
flatten tia_core_flat
load tia_core_flat
file mkdir build/plot
cif write build/plot/tia_core_flat

# CIF boxes: "B length width centre_x centre_y;" in the units of "DS n a b" (a/b centimicrons).
set cif [open build/plot/tia_core_flat.cif]
set layer ""
set um_per_unit 0.01
array set boxes {}
while {[gets $cif line] >= 0} {
    set line [string trim $line " ;"]
    if {[regexp {^DS \d+ (\d+) (\d+)} $line -> a b]} { set um_per_unit [expr {0.01 * $a / $b}] }
    if {[regexp {^L (\S+)} $line -> layer]} continue
    if {[regexp {^B (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> w h cx cy]} {
        lappend boxes($layer) [lmap v [list $w $h $cx $cy] {expr {$v * $um_per_unit}}]
    }
}
close $cif
if {![info exists boxes(DNWELL)] || ![info exists boxes(MET1)]} { error "no boxes read from the CIF" }

set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
foreach {name colour opacity} $styles {
    foreach bx [expr {[info exists boxes($name)] ? $boxes($name) : {}}] {
        lassign $bx w h cx cy
        set x0 [expr {min($x0, $cx - $w / 2)}]; set x1 [expr {max($x1, $cx + $w / 2)}]
        set y0 [expr {min($y0, $cy - $h / 2)}]; set y1 [expr {max($y1, $cy + $h / 2)}]
    }
}
set margin 1.0
set width [expr {round(($x1 - $x0 + 2 * $margin) * $px_per_um)}]
set height [expr {round(($y1 - $y0 + 2 * $margin) * $px_per_um)}]
set svg [open build/plot/tia_core_layout.svg w]
puts $svg "<svg xmlns='http://www.w3.org/2000/svg' width='$width' height='$height'>"
puts $svg "<rect width='100%' height='100%' fill='white'/>"
foreach {name colour opacity} $styles {
    if {![info exists boxes($name)]} continue
    puts $svg "<g fill='$colour' fill-opacity='$opacity'>"
    foreach bx $boxes($name) {
        lassign $bx w h cx cy
        set x [expr {($cx - $w / 2 - $x0 + $margin) * $px_per_um}]
        set y [expr {($y1 - $cy - $h / 2 + $margin) * $px_per_um}]
        puts $svg [format "<rect x='%.1f' y='%.1f' width='%.1f' height='%.1f'/>" $x $y \
            [expr {$w * $px_per_um}] [expr {$h * $px_per_um}]]
    }
    puts $svg "</g>"
}
puts $svg "</svg>"
close $svg
file mkdir doc/plots
exec convert build/plot/tia_core_layout.svg -strip doc/plots/tia_core_layout.png
puts "tia_core layout: drawn layers span [format %.1f [expr {$x1 - $x0}]] x [format %.1f [expr {$y1 - $y0}]] um"
quit -noprompt
