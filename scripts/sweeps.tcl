# KOTIA sweeps (make sweeps): linearity to 10 uA, Zt against temperature and input noise to 1 GHz, through
# signoff sim; tables in build/sweeps, PNGs in doc/plots, and each figure against its specification limit.
# -plot_only measures and draws the last runs again. Exits non-zero when a run or a check fails.
package require Tcl 8.6

namespace eval sweeps {}

# A finite number: ngspice prints nan or inf for a failed measure, and Tcl reads those as doubles.
proc sweeps::is_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

# Rows of a whitespace table (ngspice wrdata with wr_vecnames: one header line of names) as lists of numbers;
# fails on a missing file, a row of another width or a field that is not a number.
proc sweeps::read_table {path columns} {
    if {[catch {open $path} stream]} { error "$path: cannot read it" }
    set text [read $stream]
    close $stream
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$number == 1 && ![sweeps::is_number [lindex $fields 0]]} continue
        if {[llength $fields] != $columns} { error "$path: line $number has [llength $fields] fields, not $columns" }
        foreach field $fields {
            if {![sweeps::is_number $field]} { error "$path: line $number: '$field' is not a number" }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} { error "$path: no rows" }
    return $rows
}

# Least-squares line through (x, y) and the largest deviation from it as a percentage of the line's span over
# the x range (the output's full scale): dict slope, intercept, dev_pct, dev_at (the x of the worst point).
proc sweeps::linearity {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} { error "linearity: [llength $xs] levels but [llength $ys] outputs" }
    if {$count < 3} { error "linearity: $count points; a line needs 3 or more to judge" }
    foreach value [concat $xs $ys] {
        if {![sweeps::is_number $value]} { error "linearity: '$value' is not a number" }
    }
    set xm [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set ym [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xm)*($y - $ym)}]
        set sxx [expr {$sxx + ($x - $xm)**2}]
    }
    if {$sxx == 0} { error "linearity: every level is the same" }
    set slope [expr {$sxy / $sxx}]
    set span [expr {abs($slope*([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]))}]
    if {$span == 0} { error "linearity: the output does not change" }
    set intercept [expr {$ym - $slope*$xm}]
    set worst -1.0
    foreach x $xs y $ys {
        set dev [expr {abs($y - $intercept - $slope*$x)}]
        if {$dev > $worst} { set worst $dev; set worst_x $x }
    }
    return [dict create slope $slope intercept $intercept dev_pct [expr {100*$worst/$span}] dev_at $worst_x]
}

# Rms of a noise density (per root hertz) between f_lo and f_hi, from a spectrum on rising frequencies: each
# interval is integrated as a power law between its end points, as ngspice integrates its own noise.
proc sweeps::band_rms {freqs density f_lo f_hi} {
    if {[llength $freqs] != [llength $density]} { error "band_rms: [llength $freqs] frequencies, [llength $density] densities" }
    if {[llength $freqs] < 2} { error "band_rms: fewer than 2 points" }
    if {!($f_lo < $f_hi)} { error "band_rms: band $f_lo to $f_hi Hz is empty" }
    set previous 0
    foreach f $freqs d $density {
        if {![sweeps::is_number $f] || ![sweeps::is_number $d]} { error "band_rms: '$f $d' is not a number pair" }
        if {$f <= $previous} { error "band_rms: frequency $f does not rise" }
        if {$d < 0} { error "band_rms: negative density $d at $f Hz" }
        set previous $f
    }
    set tolerance [expr {1e-9*$f_hi}]
    if {$f_lo < [lindex $freqs 0] - $tolerance || $f_hi > [lindex $freqs end] + $tolerance} {
        error "band_rms: $f_lo to $f_hi Hz is not inside the spectrum's [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs $i-1]; set f2 [lindex $freqs $i]
        set s1 [expr {[lindex $density $i-1]**2}]; set s2 [expr {[lindex $density $i]**2}]
        set a [expr {$s1 > 0 && $s2 > 0 ? log($s2/$s1)/log($f2/$f1) : "linear"}]
        set lo [expr {max($f1, $f_lo)}]; set hi [expr {min($f2, $f_hi)}]
        if {$hi <= $lo} continue
        if {$a eq "linear"} {
            set s_lo [expr {$s1 + ($s2 - $s1)*($lo - $f1)/($f2 - $f1)}]
            set s_hi [expr {$s1 + ($s2 - $s1)*($hi - $f1)/($f2 - $f1)}]
            set total [expr {$total + 0.5*($s_lo + $s_hi)*($hi - $lo)}]
        } elseif {abs($a + 1) < 1e-9} {
            set total [expr {$total + $s1*$f1*log($hi/$lo)}]
        } else {
            set total [expr {$total + $s1*$f1/($a + 1)*(($hi/$f1)**($a + 1) - ($lo/$f1)**($a + 1))}]
        }
    }
    return [expr {sqrt($total)}]
}

# The worst of a dict of name -> value: the largest ("max") or the smallest ("min"), as {name value}.
proc sweeps::worst {values sense} {
    if {$sense ni {max min}} { error "worst: sense '$sense' is neither max nor min" }
    if {[dict size $values] == 0} { error "worst: no values" }
    set pick {}
    dict for {name value} $values {
        if {![sweeps::is_number $value]} { error "worst: $name is '$value'" }
        if {$pick eq "" || ($sense eq "max" ? $value > [lindex $pick 1] : $value < [lindex $pick 1])} {
            set pick [list $name $value]
        }
    }
    return $pick
}

# "name = value" lines of a run's log as a dict (the last value of each name).
proc sweeps::figures {path} {
    if {[catch {open $path} stream]} { error "$path: cannot read it" }
    set found {}
    foreach line [split [read $stream] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} { dict set found $key $value }
    }
    close $stream
    return $found
}

proc sweeps::figure {found key path} {
    if {![dict exists $found $key]} { error "$path: no $key" }
    set value [dict get $found $key]
    if {![sweeps::is_number $value]} { error "$path: $key is '$value'" }
    return $value
}

if {![info exists argv0] || [file normalize [info script]] ne [file normalize $argv0]} return

# ---- the runs ---------------------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/sweeps
set plots doc/plots
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set temps {}
for {set t -40} {$t <= 105} {incr t 5} { lappend temps $t }
set plot_only [expr {"-plot_only" in $argv}]
file mkdir $out $plots
set failures {}
proc fail_check {message} { lappend ::failures $message }

# signoff/kotia.toml lists the sweeps' benches; no row reads them, so the sign-off itself does not run them.
set config signoff/kotia.toml

# Two lanes, three simulations at most: the linearity staircases two at a time, and one at a time the drift
# bench, the noise and the fits at the corners, and the fit at each temperature.
set corner_list [join $corners ,]
set lanes [list \
    linearity [list sweep_linearity --corner $corner_list -j 2] \
    drift [list drift --corner tt -j 1] \
    corners [list sweep_noise model_fit --corner $corner_list -j 1] \
    temps [list model_fit --corner tt --at temp=[join $temps ,] -j 1]]
if {!$plot_only} {
    set started [clock seconds]
    set background [open |[list signoff sim $config {*}[dict get $lanes linearity] --out $out/linearity \
        > $out/linearity.log 2>@1] w]
    foreach lane {drift corners temps} {
        if {[catch {exec signoff sim $config {*}[dict get $lanes $lane] --out $out/$lane > $out/$lane.log 2>@1}]} {
            fail_check "signoff sim $lane failed (see $out/$lane.log)"
        }
    }
    if {[catch {close $background} message]} { fail_check "signoff sim linearity failed: $message (see $out/linearity.log)" }
    puts [format "sweeps: simulations took %.1f min" [expr {([clock seconds] - $started)/60.0}]]
}

# Runs a measurement; a failure is recorded as a failed check and gives "".
proc try_check {label script} {
    if {[catch {uplevel 1 $script} result]} { fail_check "$label: $result"; return "" }
    return $result
}

proc verdict {ok} { expr {$ok ? "pass" : "FAIL"} }

proc write_table {path header rows} {
    set stream [open $path w]
    puts $stream "# $header"
    foreach row $rows { puts $stream [join $row "  "] }
    close $stream
}

proc gnuplot {name script} {
    set path [file join $::out $name.gp]
    set stream [open $path w]
    puts $stream "set terminal pngcairo size 640,440 font ',10' noenhanced
set output '[file join $::plots $name.png]'
set grid
$script"
    close $stream
    if {[catch {exec gnuplot $path} message]} { fail_check "gnuplot $name: $message"; return }
    lappend ::pngs [file join $::plots $name.png]
}
set pngs {}
set colours {tt 1 ss_cold 2 ss_hot 3 ff_cold 4 ff_hot 6}

# ---- 1. linearity, 0 to 10 uA -----------------------------------------------------------------------------

puts "\nLinearity in 0.25 uA steps, whole TIA on transistors (limit: the specification's 4 % from the best-fit line over 0 to 5 uA;"
puts "  0 to 10 uA, beyond that range, is recorded with no limit)"
puts [format "  %-8s %10s %14s %14s %14s" corner "Zt (kOhm)" "0-10 uA (% FS)" "worst at (uA)" "0-5 uA (% FS)"]
set levels {}
set columns {}
set dev_by_corner {}
foreach corner $corners {
    set path $out/linearity/spec/sweep_linearity/$corner/linearity.dat
    set fit [try_check "linearity $corner" {
        set rows [sweeps::read_table $path 2]
        if {[llength $rows] != 41} { error "$path: [llength $rows] levels, not 41" }
        set xs [lmap row $rows {lindex $row 0}]
        set ys [lmap row $rows {lindex $row 1}]
        set fit [sweeps::linearity $xs $ys]
        dict set fit low [sweeps::linearity [lrange $xs 0 20] [lrange $ys 0 20]]
        dict set fit xs $xs
        dict set fit ys $ys
        set fit
    }]
    if {$fit eq ""} { puts [format "  %-8s %s" $corner "no result: FAIL"]; continue }
    set levels [dict get $fit xs]
    set slope [dict get $fit slope]; set intercept [dict get $fit intercept]
    dict set columns $corner [lmap x $levels y [dict get $fit ys] {
        list [expr {1e3*$y}] [expr {100*($y - $intercept - $slope*$x)/abs($slope*10)}]
    }]
    set dev [dict get $fit dev_pct]
    dict set dev_by_corner $corner [dict get $fit low dev_pct]
    set low [dict get $fit low dev_pct]
    if {$low > 4} { fail_check "linearity $corner: [format %.2f $low] % of full scale over 0 to 5 uA, above 4 %" }
    puts [format "  %-8s %10.3f %14.3f %14.2f %14.3f   %s" $corner [expr {1e3*$slope}] $dev [dict get $fit dev_at] \
        $low [verdict [expr {$low <= 4}]]]
}
if {[dict size $dev_by_corner] > 0} {
    lassign [sweeps::worst $dev_by_corner max] name value
    puts [format "  worst over 0 to 5 uA: %.3f %% at %s" $value $name]
    set present [dict keys $columns]
    set rows {}
    foreach x $levels i [lsearch -all $levels *] {
        set row [list $x]
        foreach corner $present { lappend row {*}[lindex [dict get $columns $corner] $i] }
        lappend rows $row
    }
    write_table $out/linearity.dat "level_ua then per corner out_mv dev_pct: [join $present { }]" $rows
    set out_curves {}; set dev_curves {}
    foreach corner $present n [lsearch -all $present *] {
        set c [dict get $colours $corner]
        lappend out_curves "'$out/linearity.dat' using 1:[expr {2*$n + 2}] with linespoints pt 7 ps 0.4 lc $c title '$corner'"
        lappend dev_curves "'$out/linearity.dat' using 1:[expr {2*$n + 3}] with linespoints pt 7 ps 0.4 lc $c notitle"
    }
    gnuplot sweep_linearity "set multiplot layout 2,1 title 'KOTIA linearity, whole TIA on transistors (sweep_linearity bench)'
set ylabel 'outp - outn (mV)'
set key top left font ',8'
plot [join $out_curves {, }]
set xlabel 'photocurrent (uA)'
set ylabel 'from the LSQ line (% FS)'
plot [join $dev_curves {, }], 4 with lines dt 2 lc 0 notitle, -4 with lines dt 2 lc 0 notitle
unset multiplot"
}

# ---- 2. Zt against temperature ----------------------------------------------------------------------------

puts "\nZt against temperature, -40 to 105 C at tt, Verilog-A model fitted at each temperature (limit: 15 to 26 kOhm)"
set rows {}
set zt_values {}
foreach t $temps {
    set path $out/temps/spec/model_fit/tt_temp_$t.0/command.log
    set row [try_check "model_fit at $t C" {
        set found [sweeps::figures $path]
        list $t {*}[lmap key {zt_dark_kohm zt_lit_kohm bw_dark_mhz bw_lit_mhz} {sweeps::figure $found $key $path}]
    }]
    if {$row eq ""} continue
    lappend rows $row
    dict set zt_values "$t C dark" [lindex $row 1]
    dict set zt_values "$t C lit" [lindex $row 2]
}
puts [format "  %-6s %14s %14s %12s %12s" "T (C)" "Zt dark (kOhm)" "Zt lit (kOhm)" "BW dark (MHz)" "BW lit (MHz)"]
foreach row $rows { puts [format "  %-6s %14.3f %14.3f %12.1f %12.1f" {*}$row] }
if {[llength $rows] > 0} {
    write_table $out/zt_temp.dat "temp_c zt_dark_kohm zt_lit_kohm bw_dark_mhz bw_lit_mhz (model, tt)" $rows
    lassign [sweeps::worst $zt_values min] low_name low
    lassign [sweeps::worst $zt_values max] high_name high
    set ok [expr {$low >= 15 && $high <= 26 && [llength $rows] == [llength $temps]}]
    if {!$ok} { fail_check "model Zt against temperature: [llength $rows] of [llength $temps] temperatures, $low to $high kOhm" }
    puts [format "  model: %d of %d temperatures, Zt from %.3f (%s) to %.3f kOhm (%s)   %s" [llength $rows] \
        [llength $temps] $low $low_name $high $high_name [verdict $ok]]
} else {
    puts "  model: no temperature gave a result   FAIL"
}
set path $out/drift/spec/drift/tt/run.log
set drift [try_check "drift bench" {
    set found [sweeps::figures $path]
    lmap key {zt_cold_kohm zt_room_kohm zt_hot_kohm zt_drift_pct} {sweeps::figure $found $key $path}
}]
if {$drift ne ""} {
    lassign $drift cold room hot drift_pct
    write_table $out/drift.dat "temp_c zt_dark_kohm (transistors, tt, drift bench)" [list [list -40 $cold] [list 27 $room] [list 105 $hot]]
    set ok [expr {min($cold, $room, $hot) >= 15 && max($cold, $room, $hot) <= 26}]
    if {!$ok} { fail_check "transistors' Zt against temperature outside 15 to 26 kOhm" }
    puts [format "  transistors (drift bench, dark, tt): %.3f at -40 C, %.3f at 27 C, %.3f at 105 C kOhm   %s" \
        $cold $room $hot [verdict $ok]]
    puts [format "  transistors' drift from 27 C: %.2f %% (the drift row's aim: at most 6 %%, a stretch row)   %s" \
        $drift_pct [expr {$drift_pct <= 6 ? "met" : "missed"}]]
}
if {[llength $rows] > 0} {
    set extra [expr {$drift ne "" ? ", '$out/drift.dat' using 1:2 with points pt 5 ps 1.2 lc 7 title 'transistors, dark (drift bench)'" : ""}]
    gnuplot sweep_zt_temp "set title 'KOTIA Zt at 1 MHz against temperature, tt (model fitted at each temperature)'
set xlabel 'temperature (C)'
set xrange \[-45:110\]
set ylabel 'Zt (kOhm)'
set yrange \[14:27\]
set key bottom right font ',8'
plot '$out/zt_temp.dat' using 1:2 with linespoints pt 7 ps 0.5 lc 1 title 'model, dark', \
 '$out/zt_temp.dat' using 1:3 with linespoints pt 7 ps 0.5 lc 2 title 'model, 5 uA', \
 15 with lines dt 2 lc 0 title 'limits', 26 with lines dt 2 lc 0 notitle$extra"
}

# ---- 3. input noise to 1 GHz ------------------------------------------------------------------------------

puts "\nInput noise at 5 uA of light (limit: rms 1 Hz to 120 MHz below 40 nA; transistors' .noise is an estimate with the pump frozen)"
puts "  (TIA: the transistors' spectrum integrated here; ngspice: its own 1 Hz to 1 GHz total; frozen Zt at 1 MHz)"
puts [format "  %-8s %14s %12s %15s %16s %16s" corner "TIA 120M (nA)" "TIA 1G (nA)" "ngspice 1G (nA)" "frozen Zt (kOhm)" "model 120M (nA)"]
set tia_curves {}; set model_curves {}; set frequencies {}
set tia_rms {}; set model_rms {}
foreach corner $corners {
    set dir $out/corners/spec/sweep_noise/$corner
    set tia [try_check "transistors' noise $corner" {
        set rows [sweeps::read_table $dir/noise.dat 3]
        set freqs [lmap row $rows {lindex $row 0}]
        set density [lmap row $rows {lindex $row 1}]
        set rms [sweeps::band_rms $freqs $density 1 120e6]
        set rms_1g [sweeps::band_rms $freqs $density 1 1e9]
        set found [sweeps::figures $dir/run.log]
        set ngspice [sweeps::figure $found in_rms_1g_na $dir/run.log]
        set frozen [sweeps::figure $found zt_frozen_kohm $dir/run.log]
        list $freqs $density [expr {1e9*$rms}] [expr {1e9*$rms_1g}] $ngspice $frozen
    }]
    # the model's density from model_fit's parameters at this corner
    set fit_dir $out/corners/spec/model_fit/$corner
    set model [try_check "model noise $corner" {
        if {$plot_only && [file exists $out/model_noise/$corner/model_noise.dat]} {
            set rows [sweeps::read_table $out/model_noise/$corner/model_noise.dat 3]
        } else {
            set dir_m $out/model_noise/$corner
            file delete -force $dir_m; file mkdir $dir_m
            file copy $fit_dir/kotia_model.spice $dir_m/kotia_model.spice
            file copy $fit_dir/kotia.osdi $dir_m/kotia.osdi
            file copy benches/sweep_model_noise.sp $dir_m/sweep_model_noise.sp
            if {[catch {exec sh -c "cd $dir_m && ngspice -b sweep_model_noise.sp > run.log 2>&1"}]} {
                error "ngspice failed (see $dir_m/run.log)"
            }
            set rows [sweeps::read_table $dir_m/model_noise.dat 3]
        }
        set fit_rms [sweeps::figure [sweeps::figures $fit_dir/command.log] noise_lit_na $fit_dir/command.log]
        list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] $fit_rms
    }]
    set cells {}
    if {$tia ne ""} {
        lassign $tia freqs density rms rms_1g ngspice frozen
        dict set tia_rms $corner $rms
        if {$rms >= 40} { fail_check "transistors' noise $corner: [format %.2f $rms] nA, not below 40 nA" }
        dict set tia_curves $corner [lmap f $freqs d $density {expr {$f >= 999 ? [list $f [expr {1e12*$d}]] : [continue]}}]
        lappend cells [format %14.2f $rms] [format %12.2f $rms_1g] [format %15.2f $ngspice] [format %16.2f $frozen]
    } else {
        lappend cells [format %14s -] [format %12s -] [format %15s -] [format %16s -]
    }
    if {$model ne ""} {
        lassign $model freqs density fit_rms
        dict set model_rms $corner $fit_rms
        if {$fit_rms >= 40} { fail_check "model noise $corner: [format %.2f $fit_rms] nA, not below 40 nA" }
        dict set model_curves $corner [lmap f $freqs d $density {list $f [expr {1e12*$d}]}]
        lappend cells [format %16.2f $fit_rms]
    } else {
        lappend cells [format %16s -]
    }
    set ok [expr {$tia ne "" && $model ne "" && [dict get $tia_rms $corner] < 40 && $fit_rms < 40}]
    puts [format "  %-8s %s   %s" $corner [join $cells " "] [verdict $ok]]
}
foreach {label found} [list transistors $tia_rms model $model_rms] {
    if {[dict size $found] > 0} {
        lassign [sweeps::worst $found max] name value
        puts [format "  worst, %s: %.2f nA at %s" $label $value $name]
    }
}
# one table each, frequency then the density in pA/rtHz at each corner; all corners share the frequencies
set curves {}
foreach {kind found style} [list tia $tia_curves 1 model $model_curves 2] {
    if {[dict size $found] == 0} continue
    set present [dict keys $found]
    set grid [lmap point [dict get $found [lindex $present 0]] {lindex $point 0}]
    set table [try_check "$kind noise table" {
        foreach corner $present {
            set other [lmap point [dict get $found $corner] {lindex $point 0}]
            if {[llength $other] != [llength $grid]} { error "$corner has [llength $other] frequencies, not [llength $grid]" }
            foreach f $grid g $other {
                if {abs($f - $g) > 1e-6*$f} { error "$corner's frequencies differ from [lindex $present 0]'s" }
            }
        }
        set rows {}
        foreach f $grid i [lsearch -all $grid *] {
            lappend rows [list $f {*}[lmap corner $present {lindex [dict get $found $corner] $i 1}]]
        }
        write_table $out/noise_$kind.dat "frequency_hz then input noise pA/rtHz at [join $present { }] ($kind, 5 uA)" $rows
    }]
    foreach corner $present n [lsearch -all $present *] {
        set name [expr {$kind eq "tia" ? "$corner transistors" : "$corner model"}]
        lappend curves "'$out/noise_$kind.dat' using 1:[expr {$n + 2}] with lines lw 2 dt $style lc [dict get $colours $corner] title '$name'"
    }
}
if {[llength $curves] > 0} {
    gnuplot sweep_noise "set title 'KOTIA input noise density at 5 uA (transistors solid, model dashed)'
set logscale xy
set xrange \[1e3:1e9\]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'input noise (pA/rtHz)'
set key top left font ',7' columns 2
plot [join $curves {, }]"
}

# ---- summary ----------------------------------------------------------------------------------------------

puts "\nPlots: [join $pngs {, }]"
if {[llength $failures] == 0} {
    puts "sweeps: every check passed"
    exit 0
}
puts "sweeps: [llength $failures] failed:"
foreach message $failures { puts "  $message" }
exit 1
