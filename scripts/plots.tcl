# Datasheet curves: |Zt| against frequency at every corner (transistors' and the model's AC) and the PRBS7
# eye at tt, from a signoff run folder (make plots); writes the gnuplot scripts there and the PNGs into OUTFOLDER.
proc fail {message} { puts stderr "plots: $message"; exit 1 }
if {[llength $argv] != 2} { fail "usage: tclsh scripts/plots.tcl RUNFOLDER OUTFOLDER" }
lassign $argv run out
file mkdir $out
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# zt_tones.dat, written by the ac bench: DC light in uA, frequency in MHz, Zt in kOhm (the parked circuit's .ac, 100
# points a decade, plotted every tenth); dark solid, lit dashed
set curves {}
set colour 1
foreach corner $corners {
    set data [file join $run spec ac $corner zt_tones.dat]
    if {![file exists $data]} { fail "no $data" }
    set stream [open $data]
    set lights {}
    foreach line [split [read $stream] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} { fail "$data: unreadable line '$line'" }
        if {[lindex $line 0] ni $lights} { lappend lights [lindex $line 0] }
    }
    close $stream
    if {[llength $lights] != 2} { fail "$data: curves for [llength $lights] light levels, not 2" }
    lappend curves "'$data' using 2:(\$1 == 0 ? \$3 : 1/0) every 10 with points pt 7 ps 0.8 lc $colour title '$corner dark'"
    lappend curves "'$data' using 2:(\$1 > 0 ? \$3 : 1/0) every 10 with points pt 6 ps 0.8 lc $colour title '$corner 5 uA'"
    # the model bench's AC of the Verilog-A model at the same corner: frequency, Re and Im of Zt in Ohm
    foreach state {dark lit} dash {1 2} {
        set model [file join $run spec model $corner model_$state.ac]
        if {![file exists $model]} { fail "no $model" }
        lappend curves "'$model' using (\$1/1e6):(sqrt(\$2**2 + \$3**2)/1e3) every ::1 with lines lw 1 dt $dash lc $colour notitle"
    }
    incr colour
}
set script [open [file join $run zt.gp] w]
puts $script "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $out zt.png]'
set logscale x
set xrange \[0.8:500\]
set xlabel 'frequency (MHz)'
set ylabel '|Zt| (kOhm)'
set grid
set key bottom left font ',8'
set title \"KOTIA |Zt|, 0.5 pF photodiode\\npoints: transistors' .ac (ac bench, tia_core extracted)\\nlines: model (solid dark, dashed 5 uA)\"
plot [join $curves {, }]"
close $script

# eye: two unit intervals, folded after the measured delay
set wave [file join $run spec prbs tt prbs.dat]
if {![file exists $wave]} { fail "no $wave" }
# the stimulus's timing from its bits file, the delay from the prbs bench's measurement (its post.log)
array set stimulus {}
set stream [open [file join [file dirname [info script]] .. build stim prbs7.bits]]
foreach line [split [read $stream] \n] {
    if {[llength $line] == 2} { set stimulus([lindex $line 0]) [lindex $line 1] }
}
close $stream
foreach key {ui t0 score_from} {
    if {![info exists stimulus($key)]} { fail "no $key in build/stim/prbs7.bits" }
}
set ui $stimulus(ui); set t0 $stimulus(t0)
set post [file join $run spec prbs tt post.log]
if {![file exists $post]} { fail "no $post" }
set stream [open $post]
set found [regexp -line {^delay_ns = (\S+)} [read $stream] -> delay_ns]
close $stream
if {!$found} { fail "no delay_ns in $post" }
set delay [expr {$delay_ns*1e-9}]
set start [expr {$t0 + $stimulus(score_from)*$ui}]
set script [open [file join $run eye.gp] w]
puts $script "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $out eye.png]'
set xlabel 'time (UI)'
set ylabel 'outp - outn (mV)'
set grid
set title 'KOTIA PRBS7 eye at 155.52 Mb/s, 10 uA p-p, tt (tia_core extracted, prbs bench)'
plot '$wave' using ((\$1 > $start) ? (\$1 - $t0 - $delay)/$ui - 2*floor((\$1 - $t0 - $delay)/$ui/2) : 1/0):(\$2*1e3) with dots lc rgb '#1f5fa0' notitle"
close $script

foreach plot {zt eye} {
    if {[catch {exec gnuplot [file join $run $plot.gp]} message]} { fail "gnuplot: $message" }
}
puts "plots: wrote [file join $out zt.png] and [file join $out eye.png]"
