# Tests of the overload bench's measurement, scripts/overload_measure.tcl (tcltest): the strong light's PRBS
# figures and the recovery after it, on synthetic waveforms with known answers.

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts overload_measure.tcl]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] overload_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join $root scripts prbs.tcl]
source $script

set ui [expr {1.0 / 155.52e6}]
set t0 20e-9
set delay 1.8e-9
# 60 strong bits, then 254 recovery bits from the next boundary, as the bench's two stimulus files
set strong_bits [prbs::prbs7 0x7f 60]
set back_bits [prbs::prbs7 0x7f 254]
set back_t0 [expr {$t0 + 60 * $ui}]
set strong_info [dict create ui $ui t0 $t0 edge 2e-10 low 0 high 230e-6 score_from 20 bits $strong_bits]
set back_info [dict create ui $ui t0 $back_t0 edge 2e-10 low 0 high 1e-5 score_from 0 bits $back_bits]

# ---- helpers -----------------------------------------------------------------

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc flip_bits {bits indices} {
    foreach k $indices {
        set bits [string replace $bits $k $k [expr {![string index $bits $k]}]]
    }
    return $bits
}

# Differential output for the strong bits then the recovery bits (with the recovery bits in wrong decoded as
# the opposite level), after delay: +-strong_amp, then +-0.05 V; linear edges of 200 ps.
proc synth_wave {wrong {strong_amp 0.3} {dt 20e-12}} {
    set bits $::strong_bits[flip_bits $::back_bits $wrong]
    set nbits [string length $bits]
    set nstrong [string length $::strong_bits]
    set tend [expr {$::t0 + ($nbits + 2) * $::ui}]
    set rise 200e-12
    set times {}
    set values {}
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        # the delayed output's bit position; each edge is a 200 ps ramp centred on its boundary
        set u [expr {($t - $::t0 - $::delay) / $::ui}]
        set k [expr {int(floor($u))}]
        set level [bit_at $bits $k]
        set x $level
        set into [expr {($u - $k) * $::ui}]
        if {$into < $rise / 2} {
            set before [bit_at $bits [expr {$k - 1}]]
            set x [expr {$before + ($level - $before) * (0.5 + $into / $rise)}]
        } elseif {$into > $::ui - $rise / 2} {
            set after [bit_at $bits [expr {$k + 1}]]
            set x [expr {$level + ($after - $level) * (($into - $::ui) / $rise + 0.5)}]
        }
        set amp [expr {$k < $nstrong ? $strong_amp : 0.05}]
        lappend times $t
        lappend values [expr {$amp * (2 * $x - 1)}]
    }
    list $times $values
}

# The sent level of bit k: 0 before the first, the last bit held after the end.
proc bit_at {bits k} {
    if {$k < 0} { return 0 }
    if {$k >= [string length $bits]} { return [string index $bits end] }
    string index $bits $k
}

proc write_case {name wave} {
    set text "time v(outp)-v(outn)\n"
    foreach t [lindex $wave 0] v [lindex $wave 1] {
        append text [format " %.8e  %.8e \n" $t $v]
    }
    write_file [file join $::scratch $name.dat] $text
}

proc write_bits {name info} {
    set text "# test case\n"
    dict for {key value} $info {
        append text "$key $value\n"
    }
    write_file [file join $::scratch $name.bits] $text
}

# Stderr of a run that must fail, or "exit 0" when it did not fail.
proc failure {args} {
    if {[catch {exec $::tclsh $::script {*}$args} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            return $message
        }
        return "no exit status: $message"
    }
    return "exit 0"
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc recovery_of {wrong} {
    prbs::recovery [synth_wave $wrong] $::back_info
}

set strong_file [write_bits strong $strong_info]
set back_file [write_bits back $back_info]

# ---- recovery on known answers -------------------------------------------------

test recovery-1.0 {clean recovery: no wrong bit, 0 ns} -body {
    recovery_of {}
} -result {recovery_ns 0.00 recovery_wrong_bits 0 settled_bit_errors 0}

test recovery-1.1 {the first 7 bits wrong: 7 UI, 45.01 ns; twice as many, twice the time} -body {
    set seven [recovery_of {0 1 2 3 4 5 6}]
    set fourteen [recovery_of {0 1 2 3 4 5 6 7 8 9 10 11 12 13}]
    list [dict get $seven recovery_ns] [dict get $seven recovery_wrong_bits] \
        [dict get $fourteen recovery_ns] [dict get $fourteen recovery_wrong_bits]
} -result {45.01 7 90.02 14}

test recovery-1.2 {time runs to the end of the last wrong bit, not the first: a burst then a late bit} -body {
    set figures [recovery_of {0 1 2 3 4 5 6 7 8 9 40}]
    list [dict get $figures recovery_ns] [dict get $figures recovery_wrong_bits]
} -result {263.63 11}

test recovery-1.3 {a lone early bit then a later burst: the burst's end} -body {
    set figures [recovery_of {2 30 31 32 33 34 35 36 37 38 39}]
    list [dict get $figures recovery_ns] [dict get $figures recovery_wrong_bits]
} -result {257.20 11}

test recovery-1.4 {one wrong bit at 40 or at 3: 41 UI or 4 UI} -body {
    list [dict get [recovery_of 40] recovery_ns] [dict get [recovery_of 3] recovery_ns]
} -result {263.63 25.72}

test recovery-1.5 {wrong bits in the settled second period are counted there too} -body {
    set figures [recovery_of {150 200}]
    list [dict get $figures recovery_ns] [dict get $figures recovery_wrong_bits] [dict get $figures settled_bit_errors]
} -result {1292.44 2 2}

test recovery-1.6 {the output's delay is found, not taken as wrong bits} -body {
    set saved $delay
    set delay 4.3e-9
    set figures [recovery_of {}]
    set delay $saved
    set figures
} -result {recovery_ns 0.00 recovery_wrong_bits 0 settled_bit_errors 0}

# ---- the script on files ---------------------------------------------------------

test script-1.0 {end to end: the strong part's figures, then the recovery's} -body {
    set wave [write_case late [synth_wave {0 1 2 3 40}]]
    set out [exec $tclsh $script $wave $strong_file $back_file]
    set names [lmap line [split $out \n] {lindex $line 0}]
    array set figure [string map {" = " " "} $out]
    list $names $figure(overload_bit_errors) $figure(recovery_ns) $figure(recovery_wrong_bits) \
        [within $figure(overload_swing_mv) 600 1]
} -result {{overload_bit_errors overload_dcd_pct overload_swing_mv recovery_ns recovery_wrong_bits settled_bit_errors} 0 263.63 5 1}

test script-2.0 {missing waveform} -body {
    failure [file join $scratch none.dat] $strong_file $back_file
} -match glob -result {overload_measure.tcl: *none.dat: cannot read*}

test script-2.1 {missing recovery bits} -body {
    failure [write_case clean [synth_wave {}]] $strong_file [file join $scratch none.bits]
} -match glob -result {overload_measure.tcl: *none.bits: cannot read*}

test script-2.2 {garbled waveform line} -body {
    set lines [split [string trim [prbs::read_text [file join $scratch clean.dat]]] \n]
    lset lines 40 " 7.8e-10 garbled"
    failure [write_file [file join $scratch garbled.dat] [join $lines \n]] $strong_file $back_file
} -match glob -result {overload_measure.tcl: *garbled.dat: line 41 is not time and value:*}

test script-2.3 {recovery bits without ui} -body {
    set text [string map [list "ui $ui\n" ""] [prbs::read_text $back_file]]
    failure [file join $scratch clean.dat] $strong_file [write_file [file join $scratch noui.bits] $text]
} -match glob -result {overload_measure.tcl: *noui.bits: no 'ui' line}

test script-2.4 {waveform that ends inside the strong light: no recovery to score} -body {
    lassign [synth_wave {}] times values
    set cut [expr {int(($back_t0 - 10 * $ui) / 20e-12)}]
    set wave [write_case cut [list [lrange $times 0 $cut] [lrange $values 0 $cut]]]
    failure $wave $strong_file $back_file
} -match glob -result {overload_measure.tcl: *}

test script-2.5 {wrong argument count} -body {
    failure [file join $scratch clean.dat] $strong_file
} -match glob -result {overload_measure.tcl: usage*}

# ---- summary ---------------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
