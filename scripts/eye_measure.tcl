# Eye figures of a long PRBS record (PRBS15 for make eye15): eye height at the bit centre, eye width
# and DCD at the mean level, creep across the longest runs, and the Q-factor and BER the rails imply.
# Reads the same wrdata waveform and bits files as prbs_measure.tcl, whose procs it uses.

source [file join [file dirname [file normalize [info script]]] prbs_measure.tcl]

namespace eval eye {
    variable delay_bits 2048 ;# scored bits correlated for the delay: enough, and quick in Tcl
    variable long_run 14     ;# PRBS15's longest runs are 15 ones and 14 zeros: score both for creep
}

# ln erfc(x), without underflow at large x: Numerical Recipes' erfcc (Chebyshev fit, relative error
# below 1.2e-7 for all x), kept in logarithms.
proc eye::ln_erfc {x} {
    if {$x < 0} {
        return [expr {log(2.0 - exp([ln_erfc [expr {-$x}]]))}]
    }
    set t [expr {1.0 / (1.0 + 0.5 * $x)}]
    expr {log($t) - $x * $x - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277))))))))}
}

# BER = 0.5 erfc(Q / sqrt 2) as text, "3.66e-350" when below what a double holds.
proc eye::ber_text {q} {
    set log10 [expr {(log(0.5) + [ln_erfc [expr {$q / sqrt(2.0)}]]) / log(10.0)}]
    set exponent [expr {int(floor($log10))}]
    set mantissa [expr {pow(10.0, $log10 - $exponent)}]
    if {$mantissa >= 9.995} {
        set mantissa 1.0
        incr exponent
    }
    if {$exponent >= -3} {
        return [format %.4f [expr {pow(10.0, $log10)}]]
    }
    format "%.2fe%d" $mantissa $exponent
}

# The bitsinfo with bits cut after the count bits scored from score_from; fails when there are fewer.
proc eye::scored_part {bitsinfo count} {
    set first [dict get $bitsinfo score_from]
    set have [expr {[string length [dict get $bitsinfo bits]] - $first}]
    if {$count > $have} {
        error "$count bits to score from bit $first, but the bits hold $have after it"
    }
    dict set bitsinfo bits [string range [dict get $bitsinfo bits] 0 [expr {$first + $count - 1}]]
}

# Output at the centre of every scored bit -> dict with mean, sd, inner (lowest one, highest zero)
# and count for each rail, 1 and 0.
proc eye::rails {times values bitsinfo delay} {
    dict with bitsinfo {}
    set samples(0) {}
    set samples(1) {}
    for {set k $score_from} {$k < [string length $bits]} {incr k} {
        lappend samples([string index $bits $k]) \
            [prbs::value_at $times $values [expr {$t0 + ($k + 0.5) * $ui + $delay}]]
    }
    set result {}
    foreach b {1 0} {
        set count [llength $samples($b)]
        if {$count < 2} {
            error "fewer than 2 scored bits are $b"
        }
        set mean [expr {[tcl::mathop::+ {*}$samples($b)] / $count}]
        set squares 0.0
        foreach v $samples($b) {
            set squares [expr {$squares + ($v - $mean) ** 2}]
        }
        set inner [expr {$b ? [tcl::mathfunc::min {*}$samples(1)] : [tcl::mathfunc::max {*}$samples(0)]}]
        dict set result $b [dict create mean $mean sd [expr {sqrt($squares / ($count - 1))}] inner $inner count $count]
    }
    return $result
}

# Eye width at the level: the span about the bit centre that no crossing of the level enters, over
# the scored bits, in seconds. Each crossing is placed by its phase from the nearest bit centre;
# those after it close the eye from the right, those before it from the left.
proc eye::width {times values bitsinfo delay level} {
    dict with bitsinfo {}
    set from [expr {$t0 + $score_from * $ui + $delay}]
    set to [expr {$t0 + [string length $bits] * $ui + $delay}]
    set right 0.5
    set left -0.5
    set crossings 0
    set i [prbs::locate $times $from]
    set ta [lindex $times $i]
    set va [lindex $values $i]
    foreach tb [lrange $times $i+1 end] vb [lrange $values $i+1 end] {
        if {($va < $level) != ($vb < $level)} {
            set t [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
            if {$t >= $from && $t <= $to} {
                set phase [expr {($t - $t0 - $delay) / $ui}]
                set phase [expr {$phase - floor($phase) - 0.5}]
                if {$phase >= 0} {
                    set right [expr {min($right, $phase)}]
                } else {
                    set left [expr {max($left, $phase)}]
                }
                incr crossings
            }
        }
        if {$tb > $to} break
        set ta $tb
        set va $vb
    }
    if {$crossings == 0} {
        error "the output never crosses its mean level in the scored bits"
    }
    expr {($right - $left) * $ui}
}

# All figures as a dict, in print order, from count bits scored from score_from.
proc eye::measure {wave bitsinfo count} {
    variable delay_bits
    variable long_run
    lassign $wave times values
    set scored [scored_part $bitsinfo $count]
    dict with scored {}
    set first [expr {$t0 + $score_from * $ui}]
    if {[lindex $times 0] > $first} {
        error [format "waveform starts at %.6e s, after the first scored bit at %.6e s" [lindex $times 0] $first]
    }
    set delay [prbs::find_delay $times $values [scored_part $bitsinfo [expr {min($count, $delay_bits)}]]]
    # the eye's last UI, delayed, must be inside the waveform
    set needed [expr {$t0 + ($score_from + $count) * $ui + $delay}]
    if {[lindex $times end] < $needed} {
        error [format "waveform ends at %.6e s, before the end of the last scored bit at %.6e s" \
            [lindex $times end] $needed]
    }
    set level [prbs::slice_level $times $values $scored $delay]
    set counted [prbs::count_errors $times $values $scored $delay $level]
    set rails [rails $times $values $scored $delay]
    set one [dict get $rails 1]
    set zero [dict get $rails 0]
    set mean1 [dict get $one mean]
    set mean0 [dict get $zero mean]
    set spread [expr {[dict get $one sd] + [dict get $zero sd]}]
    # a spread below 1e-9 of the swing is rounding, not a measurement
    if {$spread <= 1e-9 * abs($mean1 - $mean0)} {
        error "the rails have no spread at the bit centre: Q has no scale"
    }
    set q [expr {($mean1 - $mean0) / $spread}]
    set height [expr {[dict get $one inner] - [dict get $zero inner]}]
    set opening [expr {$height > 0 ? [width $times $values $scored $delay $level] : 0.0}]
    set distortion [prbs::dcd $times $values $scored $delay $level]
    set saved $prbs::long_run
    set prbs::long_run $long_run
    try {
        lassign [prbs::creep $times $values $scored $delay [dict get $counted swing]] worst runs
    } finally {
        set prbs::long_run $saved
    }
    if {$runs == 0} {
        error "no run of $long_run or more equal bits inside the waveform: no creep"
    }
    dict create \
        eye_height_mv [format %.3f [expr {$height * 1e3}]] \
        eye_width_ui [format %.4f [expr {$opening / $ui}]] \
        eye_width_ps [format %.1f [expr {$opening * 1e12}]] \
        dcd_pct [format %.3f $distortion] \
        creep_pct [format %.3f [expr {abs($worst)}]] \
        creep_signed_pct [format %.3f $worst] \
        long_runs $runs \
        q_factor [format %.3f $q] \
        ber [ber_text $q] \
        one_mean_mv [format %.3f [expr {$mean1 * 1e3}]] \
        one_sd_mv [format %.4f [expr {[dict get $one sd] * 1e3}]] \
        zero_mean_mv [format %.3f [expr {$mean0 * 1e3}]] \
        zero_sd_mv [format %.4f [expr {[dict get $zero sd] * 1e3}]] \
        level_mv [format %.3f [expr {$level * 1e3}]] \
        delay_ns [format %.4f [expr {$delay * 1e9}]] \
        swing_mv [format %.3f [expr {[dict get $counted swing] * 1e3}]] \
        bit_errors [dict get $counted errors] \
        scored_bits [dict get $counted scored]
}

# Eye traces for gnuplot: two UI about each scored bit's centre, phase in UI and output in mV, one
# block a bit.
proc eye::traces {wave bitsinfo count delay} {
    lassign $wave times values
    dict with bitsinfo {}
    set text ""
    for {set k $score_from} {$k < $score_from + $count} {incr k} {
        set centre [expr {$t0 + ($k + 0.5) * $ui + $delay}]
        set i [prbs::locate $times [expr {$centre - $ui}]]
        set n [llength $times]
        for {} {$i < $n} {incr i} {
            set phase [expr {([lindex $times $i] - $centre) / $ui}]
            if {$phase > 1.0} break
            if {$phase >= -1.0} {
                append text [format "%.4f %.3f\n" $phase [expr {[lindex $values $i] * 1e3}]]
            }
        }
        append text \n
    }
    return $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "eye_measure.tcl: usage: tclsh scripts/eye_measure.tcl WAVEFILE BITSFILE SCORED_BITS"
        exit 1
    }
    lassign $argv wavefile bitsfile count
    if {[catch {
        if {![string is entier -strict $count] || $count < 1} {
            error "SCORED_BITS '$count' is not a positive integer"
        }
        set figures [eye::measure [prbs::read_wave $wavefile] [prbs::read_bits $bitsfile] $count]
    } message]} {
        puts stderr "eye_measure.tcl: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
