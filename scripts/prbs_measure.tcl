# PRBS figures of the TIA from an ngspice wrdata waveform of the differential
# output against the sent bits: bit errors, delay, duty-cycle distortion, swing,
# and the creep across long runs of identical digits where the bits hold any.

namespace eval prbs {
    variable bits_keys {ui t0 edge low high score_from bits}
    variable search_ui 8      ;# delay search range, UI
    variable fine_steps 100   ;# delay resolution, steps per UI
    variable coarse_stride 10 ;# fine steps per coarse step
    variable min_corr_bits 10 ;# bits correlated when the waveform ends early
    variable long_run 16      ;# a run of at least this many equal bits is scored for creep
    variable creep_from 2     ;# creep is read from this bit of the run (0-based): past the edge's settling
}

proc prbs::is_number {x} {
    # rejects NaN and Inf, which expr cannot use
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < Inf}} finite] && $finite}
}

# wrdata text -> {times values}: column 1 time, column 2 the output, others ignored
proc prbs::parse_wave {text} {
    # NaN and Inf would pass as numbers but break the arithmetic
    if {[regexp -nocase -indices {(^|\s)[-+]?(nan|inf)} $text where]} {
        set lineno [expr {[regexp -all \n [string range $text 0 [lindex $where 1]]] + 1}]
        error "line $lineno holds a value that is not finite"
    }
    set times {}
    set values {}
    set lineno 0
    set header_allowed 1
    set previous -Inf
    foreach line [split $text \n] {
        incr lineno
        # two numbers, then nothing or whitespace before any further columns
        set n [scan $line "%e %e%c" t v next]
        if {$n != 2 && !($n == 3 && [string is space [format %c $next]])} {
            if {$n == -1} continue ;# blank line
            if {$header_allowed && ![catch {llength $line}]
                    && [lsearch -not -exact [lmap f $line {string is double -strict $f}] 0] < 0} {
                set header_allowed 0
                continue ;# vector names
            }
            error "line $lineno is not time and value: [string range [string trim $line] 0 60]"
        }
        set header_allowed 0
        if {$t <= $previous} {
            error "line $lineno: time $t does not increase"
        }
        set previous $t
        lappend times $t
        lappend values $v
    }
    if {[llength $times] == 0} {
        error "no samples"
    }
    if {[llength $times] < 2} {
        error "fewer than 2 samples"
    }
    return [list $times $values]
}

proc prbs::read_text {path} {
    if {[catch {open $path r} f]} {
        error "cannot read $path"
    }
    set failed [catch {read $f} text]
    close $f
    if {$failed} {
        error "cannot read $path"
    }
    return $text
}

proc prbs::read_wave {path} {
    if {[catch {parse_wave [read_text $path]} wave]} {
        error "$path: $wave"
    }
    return $wave
}

# bits file text -> dict with ui t0 edge low high score_from bits
proc prbs::parse_bits {text} {
    variable bits_keys
    set result {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "line $lineno is not 'key value'"
        }
        dict set result $key $value
    }
    foreach key $bits_keys {
        if {![dict exists $result $key]} {
            error "no '$key' line"
        }
    }
    dict with result {}
    foreach key {ui t0 edge low high} {
        if {![is_number [dict get $result $key]]} {
            error "$key [dict get $result $key] is not a number"
        }
    }
    if {$ui <= 0} {
        error "ui $ui must be positive"
    }
    if {![regexp {^[01]+$} $bits]} {
        error "bits must be a string of 0 and 1"
    }
    if {![string is entier -strict $score_from]
        || $score_from < 0 || $score_from >= [string length $bits]} {
        error "score_from $score_from must index a bit (0 to [expr {[string length $bits] - 1}])"
    }
    set scored [string range $bits $score_from end]
    if {[string first 0 $scored] < 0 || [string first 1 $scored] < 0} {
        error "the scored bits must hold both 0s and 1s"
    }
    return [dict create ui $ui t0 $t0 edge $edge low $low high $high \
        score_from $score_from bits $bits]
}

proc prbs::read_bits {path} {
    if {[catch {parse_bits [read_text $path]} result]} {
        error "$path: $result"
    }
    return $result
}

# Largest i with times[i] <= t, kept within 0..n-2 so i+1 is a valid sample.
proc prbs::locate {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# Linear interpolation; holds the end values outside the waveform.
proc prbs::value_at {times values t} {
    set i [locate $times $t]
    set ta [lindex $times $i]
    set tb [lindex $times $i+1]
    set va [lindex $values $i]
    set vb [lindex $values $i+1]
    if {$t <= $ta} {return $va}
    if {$t >= $tb} {return $vb}
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# Running trapezoid integral of the waveform read at increasing grid times,
# in one sweep; only differences of the result are meaningful.
proc prbs::integral_at {times values grid} {
    set first [locate $times [lindex $grid 0]]
    set last [expr {[locate $times [lindex $grid end]] + 1}]
    set ta [lindex $times $first]
    set va [lindex $values $first]
    set area 0.0
    set result {}
    set ng [llength $grid]
    set gi 0
    set g [lindex $grid 0]
    foreach tb [lrange $times $first+1 $last] vb [lrange $values $first+1 $last] {
        while {$g <= $tb} {
            set vg [expr {$va + ($vb - $va) * ($g - $ta) / ($tb - $ta)}]
            lappend result [expr {$area + 0.5 * ($g - $ta) * ($va + $vg)}]
            if {[incr gi] == $ng} {
                return $result
            }
            set g [lindex $grid $gi]
        }
        set area [expr {$area + 0.5 * ($tb - $ta) * ($va + $vb)}]
        set ta $tb
        set va $vb
    }
    # grid points past the last sample (rounding): hold the last value
    foreach g [lrange $grid $gi end] {
        lappend result [expr {$area + ($g - $ta) * $va}]
    }
    return $result
}

# Correlation at delay step j from the running integral on the fine grid.
proc prbs::correlation {area coeffs fine_steps j} {
    set sum 0.0
    set m $j
    foreach c $coeffs {
        set sum [expr {$sum + $c * [lindex $area $m]}]
        incr m $fine_steps
    }
    return $sum
}

# Output delay from the peak of the signed cross-correlation between the output
# and the sent NRZ over the scored bits, 0 to search_ui UI; mean removal is
# implicit since the NRZ weights sum to zero.
proc prbs::find_delay {times values bitsinfo} {
    variable search_ui
    variable fine_steps
    variable coarse_stride
    variable min_corr_bits
    dict with bitsinfo {}
    set nbits [string length $bits]
    set tend [lindex $times end]
    set step [expr {$ui / $fine_steps}]

    # correlate the bits that stay inside the waveform at the largest delay
    set span [expr {$search_ui * $ui}]
    set last [expr {min($nbits - 1, int(floor(($tend - $t0 - $span) / $ui)) - 1)}]
    if {$last < min($nbits - 1, $score_from + $min_corr_bits - 1)} {
        set last [expr {min($nbits - 1, $score_from + $min_corr_bits - 1)}]
        set span [expr {max(0.0, $tend - $t0 - ($last + 1) * $ui)}]
    }
    set nsteps [expr {min($search_ui * $fine_steps, int(floor($span / $step)))}]
    set ncorr [expr {$last - $score_from + 1}]

    set corrbits [string range $bits $score_from $last]
    set mean [expr {double([regexp -all 1 $corrbits]) / $ncorr}]
    if {$mean == 0 || $mean == 1} {
        error "the correlated bits are all [string index $corrbits 0]"
    }
    # C(j) = sum_k w_k * (S(end of bit k + j) - S(start of bit k + j))
    #      = sum_k (w_{k-1} - w_k) * S(start of bit k + j)
    set coeffs {}
    set previous 0.0
    foreach b [split $corrbits ""] {
        set w [expr {$b - $mean}]
        lappend coeffs [expr {$previous - $w}]
        set previous $w
    }
    lappend coeffs $previous

    set start [expr {$t0 + $score_from * $ui}]
    set grid {}
    for {set m 0} {$m <= $ncorr * $fine_steps + $nsteps} {incr m} {
        lappend grid [expr {$start + $m * $step}]
    }
    set area [integral_at $times $values $grid]

    set coarse {}
    for {set j 0} {$j <= $nsteps} {incr j $coarse_stride} {
        dict set coarse $j [correlation $area $coeffs $fine_steps $j]
    }
    set peak [tcl::mathfunc::max {*}[dict values $coarse]]
    set lowest [tcl::mathfunc::min {*}[dict values $coarse]]
    set best [lindex [dict filter $coarse value $peak] 0]
    set fine [dict create $best $peak]
    for {set j [expr {max(0, $best - $coarse_stride)}]} \
            {$j <= min($nsteps, $best + $coarse_stride)} {incr j} {
        dict set fine $j [correlation $area $coeffs $fine_steps $j]
        if {[dict get $fine $j] > $peak} {
            set best $j
            set peak [dict get $fine $j]
        }
    }
    # DCD makes the peak a plateau between the rising- and falling-edge delays:
    # take the middle of the steps within 0.2 % of the peak-to-floor range
    set near [expr {$peak - 0.002 * ($peak - $lowest)}]
    set left $best
    set right $best
    while {$left > 0} {
        set j [expr {$left - 1}]
        if {![dict exists $fine $j]} {
            dict set fine $j [correlation $area $coeffs $fine_steps $j]
        }
        if {[dict get $fine $j] < $near} break
        set left $j
    }
    while {$right < $nsteps} {
        set j [expr {$right + 1}]
        if {![dict exists $fine $j]} {
            dict set fine $j [correlation $area $coeffs $fine_steps $j]
        }
        if {[dict get $fine $j] < $near} break
        set right $j
    }
    if {$left < $right} {
        return [expr {0.5 * ($left + $right) * $step}]
    }
    # single-step peak: parabolic refinement between fine steps
    set offset 0.0
    if {$best > 0 && $best < $nsteps} {
        set cm [dict get $fine [expr {$best - 1}]]
        set cp [dict get $fine [expr {$best + 1}]]
        set curve [expr {$cm - 2.0 * $peak + $cp}]
        if {$curve < 0} {
            set offset [expr {max(-0.5, min(0.5, 0.5 * ($cm - $cp) / $curve))}]
        }
    }
    expr {($best + $offset) * $step}
}

# Slicing level: time average of the output over the scored bits, delayed.
proc prbs::slice_level {times values bitsinfo delay} {
    dict with bitsinfo {}
    set from [expr {$t0 + $score_from * $ui + $delay}]
    set to [expr {min([lindex $times end], $t0 + [string length $bits] * $ui + $delay)}]
    lassign [integral_at $times $values [list $from $to]] a b
    expr {($b - $a) / ($to - $from)}
}

# Samples at the bit centres from score_from to the last centre inside the
# waveform -> dict errors, scored, swing (mean at 1s minus mean at 0s, V).
proc prbs::count_errors {times values bitsinfo delay level} {
    dict with bitsinfo {}
    set tend [lindex $times end]
    set errors 0
    set scored 0
    set sum(0) 0.0
    set sum(1) 0.0
    set count(0) 0
    set count(1) 0
    for {set k $score_from} {$k < [string length $bits]} {incr k} {
        set t [expr {$t0 + ($k + 0.5) * $ui + $delay}]
        if {$t > $tend} break
        set v [value_at $times $values $t]
        set sent [string index $bits $k]
        if {($v > $level) != $sent} {
            incr errors
        }
        incr scored
        set sum($sent) [expr {$sum($sent) + $v}]
        incr count($sent)
    }
    set swing 0.0
    if {$count(0) && $count(1)} {
        set swing [expr {$sum(1) / $count(1) - $sum(0) / $count(0)}]
    }
    return [dict create errors $errors scored $scored swing $swing]
}

# Crossing of level in the given direction (1 rising, 0 falling) nearest to
# time expect within +-ui/2, by linear interpolation; "" when there is none.
proc prbs::crossing {times values level rising expect ui} {
    set from [expr {$expect - 0.5 * $ui}]
    set to [expr {$expect + 0.5 * $ui}]
    set n [llength $times]
    set i [locate $times $from]
    set found ""
    set va [lindex $values $i]
    set ta [lindex $times $i]
    for {incr i} {$i < $n} {incr i} {
        set tb [lindex $times $i]
        set vb [lindex $values $i]
        if {$rising ? ($va < $level && $vb >= $level) : ($va >= $level && $vb < $level)} {
            set t [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
            if {$t >= $from && $t <= $to
                && ($found eq "" || abs($t - $expect) < abs($found - $expect))} {
                set found $t
            }
        }
        if {$tb > $to} break
        set ta $tb
        set va $vb
    }
    return $found
}

# Duty-cycle distortion, % UI: |mean width of isolated highs (010) - mean
# width of isolated lows (101)| / 2 at the slicing level, scored bits only.
# A pulse without both crossings counts as width 0, and the result is at
# least 50 % UI times the share of such pulses, so a dead output never
# shows a small DCD.
proc prbs::dcd {times values bitsinfo delay level} {
    dict with bitsinfo {}
    set tend [lindex $times end]
    set width(1) 0.0
    set width(0) 0.0
    set count(1) 0
    set count(0) 0
    set missing 0
    for {set k [expr {max(1, $score_from)}]} {$k < [string length $bits] - 1} {incr k} {
        set pattern [string range $bits $k-1 $k+1]
        if {$pattern ne "010" && $pattern ne "101"} continue
        set first_edge [expr {$t0 + $k * $ui + $delay}]
        if {$first_edge + 1.5 * $ui > $tend} break
        set high [string index $pattern 1]
        set t1 [crossing $times $values $level $high $first_edge $ui]
        set t2 [crossing $times $values $level [expr {!$high}] [expr {$first_edge + $ui}] $ui]
        incr count($high)
        if {$t1 eq "" || $t2 eq ""} {
            incr missing
        } else {
            set width($high) [expr {$width($high) + $t2 - $t1}]
        }
    }
    if {$count(0) == 0 || $count(1) == 0} {
        error "no isolated 010 and 101 pulses in the scored bits"
    }
    set dcd [expr {50.0 * abs($width(1) / $count(1) - $width(0) / $count(0)) / $ui}]
    if {$missing} {
        puts stderr "note: $missing of [expr {$count(0) + $count(1)}] isolated pulses have no crossing"
    }
    expr {max($dcd, 50.0 * $missing / ($count(0) + $count(1)))}
}

# Creep across each long run of equal scored bits, % of the swing: the output's
# move from the centre of the run's bit creep_from to the centre of its last bit,
# signed so that a move away from the slicer (up on ones, down on zeros) is
# positive. Returns {largest magnitude, runs scored}; runs that end past the
# waveform are left out.
proc prbs::creep {times values bitsinfo delay swing} {
    variable long_run
    variable creep_from
    dict with bitsinfo {}
    if {$swing == 0} {
        error "zero swing: creep has no scale"
    }
    set tend [lindex $times end]
    set worst 0.0
    set runs 0
    set n [string length $bits]
    set k $score_from
    while {$k < $n} {
        set b [string index $bits $k]
        set last $k
        while {$last + 1 < $n && [string index $bits $last+1] eq $b} {
            incr last
        }
        set t_end [expr {$t0 + ($last + 0.5) * $ui + $delay}]
        if {$last - $k + 1 >= $long_run && $t_end <= $tend} {
            set t_from [expr {$t0 + ($k + $creep_from + 0.5) * $ui + $delay}]
            set move [expr {[value_at $times $values $t_end] - [value_at $times $values $t_from]}]
            set share [expr {100.0 * ($b ? $move : -$move) / abs($swing)}]
            if {abs($share) > abs($worst)} {
                set worst $share
            }
            incr runs
        }
        set k [expr {$last + 1}]
    }
    list $worst $runs
}

# All figures as a dict, in print order.
proc prbs::measure {wave bitsinfo} {
    lassign $wave times values
    dict with bitsinfo {}
    set first [expr {$t0 + $score_from * $ui}]
    if {[lindex $times 0] > $first} {
        error [format "waveform starts at %.6e s, after the first scored bit at %.6e s" \
            [lindex $times 0] $first]
    }
    set needed [expr {$t0 + ($score_from + 10.5) * $ui}]
    if {[lindex $times end] < $needed} {
        error [format "waveform ends at %.6e s, before the centre of bit %d at %.6e s" \
            [lindex $times end] [expr {$score_from + 10}] $needed]
    }
    set delay [find_delay $times $values $bitsinfo]
    set level [slice_level $times $values $bitsinfo $delay]
    set counted [count_errors $times $values $bitsinfo $delay $level]
    set distortion [dcd $times $values $bitsinfo $delay $level]
    set figures [dict create \
        bit_errors [dict get $counted errors] \
        dcd_pct [format %.3f $distortion] \
        delay_ns [format %.4f [expr {$delay * 1e9}]] \
        scored_bits [dict get $counted scored] \
        swing_mv [format %.3f [expr {[dict get $counted swing] * 1e3}]]]
    lassign [creep $times $values $bitsinfo $delay [dict get $counted swing]] worst runs
    if {$runs} {
        # magnitude for the row; the signed figure says which way it moved
        dict set figures creep_pct [format %.3f [expr {abs($worst)}]]
        dict set figures creep_signed_pct [format %.3f $worst]
        dict set figures long_runs $runs
    }
    return $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "prbs_measure.tcl: usage: tclsh scripts/prbs_measure.tcl WAVEFILE BITSFILE"
        exit 1
    }
    if {[catch {
        set bitsinfo [prbs::read_bits [lindex $argv 1]]
        set figures [prbs::measure [prbs::read_wave [lindex $argv 0]] $bitsinfo]
    } message]} {
        puts stderr "prbs_measure.tcl: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
