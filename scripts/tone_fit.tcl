# Tone fit of the running circuit's transients, the linearised benches' check (a signoff post script): each tone's
# amplitude is fitted jointly with the window's mean and linear trend, and printed beside the linearised Zt.

namespace eval tone_fit {}

# A wrdata file of one vector: time and value a line, an optional line of names first.
proc tone_fit::read_wave {path} {
    if {![file exists $path]} { error "no $path" }
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set times {}; set values {}
    foreach line $lines {
        if {[llength $line] != 2} { error "$path: unreadable line '$line'" }
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            if {![llength $times] && ![string is double -strict $t]} continue
            error "$path: unreadable line '$line'"
        }
        if {[llength $times] && $t <= [lindex $times end]} { error "$path: time not increasing at $t" }
        lappend times $t; lappend values $v
    }
    if {[llength $times] < 16} { error "$path: [llength $times] samples" }
    return [list $times $values]
}

# Least squares over from..to (trapezoid weights, the window's ends interpolated) on the mean, the trend and a
# sine and cosine of each tone, phase from the window's centre. Returns {sine cosine} of each tone, in order.
proc tone_fit::fit {times values from to tones_hz} {
    if {$from >= $to} { error "empty window $from..$to" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from..$to outside the wave's [lindex $times 0]..[lindex $times end]"
    }
    # the window's samples, its ends interpolated
    set ts {}; set vs {}
    set previous_t {}; set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne ""} {
            foreach edge [list $from $to] {
                if {$previous_t < $edge && $t > $edge} {
                    lappend ts $edge
                    lappend vs [expr {$previous_v + ($v - $previous_v)*($edge - $previous_t)/($t - $previous_t)}]
                }
            }
        }
        if {$t >= $from && $t <= $to} { lappend ts $t; lappend vs $v }
        set previous_t $t; set previous_v $v
    }
    set n [llength $ts]
    if {$n < 8} { error "$n samples in the window $from..$to" }
    set centre [expr {($from + $to)/2.0}]
    set half [expr {($to - $from)/2.0}]
    set size [expr {2 + 2*[llength $tones_hz]}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} { set gram($i,$j) 0.0 }
        set rhs($i) 0.0
    }
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $ts $k]
        set weight [expr {(($k < $n - 1 ? [lindex $ts $k+1] : $t) - ($k > 0 ? [lindex $ts $k-1] : $t))/2.0}]
        set tau [expr {$t - $centre}]
        set basis [list 1.0 [expr {$tau/$half}]]
        foreach f $tones_hz {
            lappend basis [expr {sin(2*acos(-1)*$f*$tau)}] [expr {cos(2*acos(-1)*$f*$tau)}]
        }
        set v [lindex $vs $k]
        for {set i 0} {$i < $size} {incr i} {
            set bi [expr {$weight*[lindex $basis $i]}]
            set rhs($i) [expr {$rhs($i) + $bi*$v}]
            for {set j $i} {$j < $size} {incr j} { set gram($i,$j) [expr {$gram($i,$j) + $bi*[lindex $basis $j]}] }
        }
    }
    for {set i 0} {$i < $size} {incr i} { for {set j 0} {$j < $i} {incr j} { set gram($i,$j) $gram($j,$i) } }
    # Gaussian elimination with partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i $col} {$i < $size} {incr i} { if {abs($gram($i,$col)) > abs($gram($pivot,$col))} { set pivot $i } }
        if {abs($gram($pivot,$col)) < 1e-12*($to - $from)} { error "tones $tones_hz cannot be told apart in $from..$to" }
        if {$pivot != $col} {
            for {set j 0} {$j < $size} {incr j} {
                set swap $gram($col,$j); set gram($col,$j) $gram($pivot,$j); set gram($pivot,$j) $swap
            }
            set swap $rhs($col); set rhs($col) $rhs($pivot); set rhs($pivot) $swap
        }
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            set ratio [expr {$gram($i,$col)/$gram($col,$col)}]
            for {set j $col} {$j < $size} {incr j} { set gram($i,$j) [expr {$gram($i,$j) - $ratio*$gram($col,$j)}] }
            set rhs($i) [expr {$rhs($i) - $ratio*$rhs($col)}]
        }
    }
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $rhs($i)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} { set sum [expr {$sum - $gram($i,$j)*$x($j)}] }
        set x($i) [expr {$sum/$gram($i,$i)}]
    }
    set result {}
    for {set i 2} {$i < $size} {incr i 2} { lappend result [list $x($i) $x([expr {$i + 1}])] }
    return $result
}

# One check line: ERROR_NAME TONE_NAME WAVE FROM TO AMPLITUDE LINEAR_KOHM TONE_HZ [OTHER_TONE_HZ ...]. The first
# tone is the one checked, the others are fitted with it. Returns {tone_kohm error_pct}.
proc tone_fit::check {fields folder} {
    if {[llength $fields] < 8} { error "check line '$fields' has [llength $fields] fields, not at least 8" }
    lassign $fields error_name tone_name wave from to amplitude linear_kohm
    set tone [lindex $fields 7]
    set tones [list $tone]
    foreach other [lrange $fields 8 end] { if {$other != $tone} { lappend tones $other } }
    foreach number [lrange $fields 3 end] {
        if {![string is double -strict $number]} { error "check line '$fields': '$number' is no number" }
    }
    if {$amplitude <= 0 || $linear_kohm <= 0} { error "check line '$fields': amplitude and linearised Zt must be positive" }
    variable waves
    set path [file join $folder $wave]
    if {![info exists waves($path)]} { set waves($path) [read_wave $path] }
    lassign $waves($path) times values
    lassign [lindex [fit $times $values $from $to $tones] 0] sine cosine
    set tone_kohm [expr {hypot($sine, $cosine)/$amplitude/1000}]
    if {$tone_kohm <= 0} { error "$wave: no tone at [lindex $tones 0] Hz" }
    return [list $tone_kohm [expr {100*abs($linear_kohm/$tone_kohm - 1)}]]
}

proc tone_fit::main {argv} {
    if {[llength $argv] != 1} { error "usage: tclsh scripts/tone_fit.tcl CHECKFILE" }
    set path [lindex $argv 0]
    if {![file exists $path]} { error "no $path (the deck writes it)" }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    # A run that by design has no tones (a mismatch sample that reads only a DC ratio, say) says so in a line
    # "none REASON", alone: it prints no figure, so that a row reading one still fails for want of it.
    set checks {}
    set none {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "*"} continue
        if {[lindex $line 0] eq "none"} { lappend none [lrange $line 1 end]; continue }
        lappend checks $line
    }
    if {[llength $none]} {
        if {[llength $checks] || [llength $none] > 1 || ![llength [lindex $none 0]]} {
            error "$path: a line 'none REASON' must stand alone and give its reason"
        }
        puts "tone checks: none in this run, [lindex $none 0]"
        return
    }
    if {![llength $checks]} { error "$path holds no check" }
    foreach line $checks {
        lassign [check $line [file dirname $path]] tone_kohm error_pct
        puts [format "%s = %.6g" [lindex $line 1] $tone_kohm]
        puts [format "%s = %.6g" [lindex $line 0] $error_pct]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tone_fit::main $argv} message]} { puts stderr "tone_fit: $message"; exit 1 }
}
