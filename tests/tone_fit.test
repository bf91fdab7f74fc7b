# Tests of the tone fit in scripts/tone_fit.tcl: known tones on a settling trend, the check's Zt and difference,
# and the inputs it must refuse (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tone_fit_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join $root scripts tone_fit.tcl]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# A wrdata-like file: a line of names, then time and value every STEP from 0 to STOP, the value from EXPRESSION
# of t (seconds).
proc write_wave {name stop step expression} {
    set text "time vdiff\n"
    for {set k 0} {$k*$step <= $stop*(1 + 1e-12)} {incr k} {
        set t [expr {$k*$step}]
        append text [format "%.12e %.12e\n" $t [expr $expression]]
    }
    return [write_file $name $text]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-6*max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch near near

set pi [expr {acos(-1)}]

# 4 mV at 1 MHz (0.2 uA through 20 kOhm) on an offset and a settling drift, phase from the window's centre 1.7 us
set signal "0.3 + 2e3*(\$t - 1e-6) + 4e-3*sin(2*$pi*1e6*(\$t - 1.7e-6) + 0.4)"
write_wave known.dat 2.3e-6 1e-9 $signal

test fit-1.1 {a known tone on an offset and a trend: its sine and cosine parts} -body {
    lassign [tone_fit::read_wave [file join $scratch known.dat]] times values
    lindex [tone_fit::fit $times $values 1.2e-6 2.2e-6 1e6] 0
} -match near -result [list [expr {4e-3*cos(0.4)}] [expr {4e-3*sin(0.4)}]]

test fit-1.2 {a window that is not whole periods, on an uneven time grid, still recovers the tone} -body {
    set text "time vdiff\n"
    set t 0.0
    set k 0
    while {$t <= 2.3e-6} {
        append text [format "%.12e %.12e\n" $t [expr $signal]]
        set t [expr {$t + ($k % 3 == 0 ? 0.4e-9 : 1.3e-9)}]
        incr k
    }
    write_file uneven.dat $text
    lassign [tone_fit::read_wave [file join $scratch uneven.dat]] times values
    lassign [lindex [tone_fit::fit $times $values 1.13e-6 2.04e-6 1e6] 0] sine cosine
    expr {hypot($sine, $cosine)}
} -match near -result 4e-3

test fit-1.3 {two tones fitted together are told apart, each with its sign} -body {
    write_wave two.dat 1.2e-6 50e-12 "-2e-3*sin(2*$pi*1e6*(\$t - 0.7e-6)) + 1e-3*cos(2*$pi*173e6*(\$t - 0.7e-6)) + 0.1*\$t/1e-6"
    lassign [tone_fit::read_wave [file join $scratch two.dat]] times values
    concat {*}[tone_fit::fit $times $values 0.2e-6 1.2e-6 {1e6 173e6}]
} -match near -result {-2e-3 0 0 1e-3}

test check-2.1 {the check's Zt in kOhm and its difference from the linearised value, a magnitude either side} -body {
    set below [tone_fit::check [list zt_err_pct zt_tran_kohm known.dat 1.2e-6 2.2e-6 0.2e-6 19.6 1e6] $scratch]
    set above [tone_fit::check [list zt_err_pct zt_tran_kohm known.dat 1.2e-6 2.2e-6 0.2e-6 20.4 1e6] $scratch]
    concat $below $above
} -match near -result {20 2 20 2}

test check-2.2 {a tone twice as large reads twice the Zt, and a 50 % difference against the same linear value} -body {
    write_wave double.dat 2.3e-6 1e-9 "0.3 + 8e-3*sin(2*$pi*1e6*(\$t - 1.7e-6) + 0.4)"
    tone_fit::check [list zt_err_pct zt_tran_kohm double.dat 1.2e-6 2.2e-6 0.2e-6 20 1e6] $scratch
} -match near -result {40 50}

test check-2.3 {a swapped sign of the tone keeps its Zt (a magnitude) but flips both parts of the fit} -body {
    write_wave flipped.dat 2.3e-6 1e-9 "0.3 - 4e-3*sin(2*$pi*1e6*(\$t - 1.7e-6) + 0.4)"
    lassign [tone_fit::read_wave [file join $scratch flipped.dat]] times values
    list {*}[lindex [tone_fit::fit $times $values 1.2e-6 2.2e-6 1e6] 0] \
        {*}[tone_fit::check [list e z flipped.dat 1.2e-6 2.2e-6 0.2e-6 20 1e6] $scratch]
} -match near -result [list [expr {-4e-3*cos(0.4)}] [expr {-4e-3*sin(0.4)}] 20 0]

test check-2.4 {the tone checked may be listed again among the others} -body {
    tone_fit::check [list e z known.dat 1.2e-6 2.2e-6 0.2e-6 20 1e6 1e6 5e6] $scratch
} -match near -result {20 0}

test main-3.1 {the script prints each check's tone and difference} -body {
    write_file checks.txt "* error_name tone_name wave ...\nzt_err_pct zt_tran_kohm known.dat 1.2e-6 2.2e-6 0.2e-6 21 1e6\n"
    exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch checks.txt]
} -result "zt_tran_kohm = 20\nzt_err_pct = 5"

test main-3.2 {a missing check file fails} -body {
    exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch none.txt]
} -returnCodes error -match glob -result "*no *none.txt*"

test main-3.3 {a check file with no check fails} -body {
    write_file empty.txt "* only a comment\n"
    exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch empty.txt]
} -returnCodes error -match glob -result "*holds no check*"

test main-3.5 {a run with no tones by design says why and prints no figure} -body {
    write_file none.txt "* error_name tone_name wave ...\nnone a mismatch sample reads only the DC ratio\n"
    exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch none.txt]
} -result "tone checks: none in this run, a mismatch sample reads only the DC ratio"

test main-3.6 {a 'none' line beside a check, or without a reason, fails} -body {
    write_file mixed.txt "none a sample\nzt_err_pct zt_tran_kohm known.dat 1.2e-6 2.2e-6 0.2e-6 21 1e6\n"
    write_file bare.txt "none\n"
    list [catch {exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch mixed.txt]} m1] \
        [string match "*must stand alone*" $m1] \
        [catch {exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch bare.txt]} m2] \
        [string match "*must stand alone*" $m2]
} -result {1 1 1 1}

test main-3.4 {a missing wave fails} -body {
    write_file lost.txt "zt_err_pct zt_tran_kohm lost.dat 1.2e-6 2.2e-6 0.2e-6 21 1e6\n"
    exec tclsh [file join $root scripts tone_fit.tcl] [file join $scratch lost.txt]
} -returnCodes error -match glob -result "*no *lost.dat*"

test garbled-4.1 {a garbled wave line fails} -body {
    write_file garbled.dat "time vdiff\n0 0.1\n1e-9 0.2\n2e-9 abc\n"
    tone_fit::read_wave [file join $scratch garbled.dat]
} -returnCodes error -match glob -result "*unreadable line '2e-9 abc'*"

test garbled-4.2 {a wave whose time goes back fails} -body {
    set text "time vdiff\n"
    for {set k 0} {$k < 20} {incr k} { append text "[expr {$k == 10 ? 1e-9 : $k*1e-9}] 0\n" }
    write_file backwards.dat $text
    tone_fit::read_wave [file join $scratch backwards.dat]
} -returnCodes error -match glob -result "*time not increasing*"

test garbled-4.3 {a window outside the wave fails} -body {
    tone_fit::check [list e z known.dat 1.2e-6 3.2e-6 0.2e-6 20 1e6] $scratch
} -returnCodes error -match glob -result "*outside the wave*"

test garbled-4.4 {a check line short of fields, or with a word for a number, fails} -body {
    list [catch {tone_fit::check {e z known.dat 1.2e-6 2.2e-6 0.2e-6 20} $scratch} short] \
        [catch {tone_fit::check {e z known.dat 1.2e-6 2.2e-6 0.2e-6 nan_kohm 1e6} $scratch} word] $short $word
} -match glob -result "1 1 *not at least 8* *'nan_kohm' is no number*"

test garbled-4.5 {a wave truncated to a few samples fails} -body {
    write_file short.dat "time vdiff\n0 0\n1e-9 0\n2e-9 0\n"
    tone_fit::read_wave [file join $scratch short.dat]
} -returnCodes error -match glob -result "*3 samples*"

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
