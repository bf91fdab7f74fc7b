# Tests of the gain walk's measurements in scripts/gain_walk.tcl: the walk's timing, window means, each step's tone
# Zt, the settling after a switch, and the inputs they must refuse (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gain_walk_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join $root scripts gain_walk.tcl]

# time and value lists every STEP from 0 to STOP, the value from EXPRESSION of t
proc wave {stop step expression} {
    set times {}; set values {}
    for {set k 0} {$k*$step <= $stop*(1 + 1e-12)} {incr k} {
        set t [expr {$k*$step}]
        lappend times $t; lappend values [expr $expression]
    }
    return [list $times $values]
}

proc flat {list} {
    set result {}
    foreach item $list { if {[llength $item] > 1} { lappend result {*}[flat $item] } else { lappend result $item } }
    return $result
}

proc near {expected actual} {
    set expected [flat $expected]; set actual [flat $actual]
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-3*abs($e) + 1e-12} { return 0 }
    }
    return 1
}
customMatch near near

test switches-1 {fourteen switches: seven down, the load's step longer, then up, the load's step longer} -body {
    set s [gain_walk::switches]
    list [llength $s] [lindex $s 0] [lindex $s 3] [lindex $s 6] [lindex $s 7] [lindex $s 10] [lindex $s end]
} -match near -result [list 14 {3e-6 1 6e-6 1e-6} {12e-6 4 18e-6 1e-6} {24e-6 7 27e-6 1e-6} \
    {27e-6 6 27.5e-6 0.25e-6} {28.5e-6 3 33.5e-6 1e-6} {34.5e-6 0 37e-6 1e-6}]

test windows-1 {tone windows: the last microsecond of each step down, and of the returned top step} -body {
    set w [gain_walk::tone_windows]
    list [llength $w] [lindex $w 0] [lindex $w 4] [lindex $w 7] [lindex $w end]
} -match near -result [list 9 {0 2e-6 3e-6} {4 17e-6 18e-6} {7 26e-6 27e-6} {0 36e-6 37e-6}]

# the word edges of the drive text: {bit on off} in seconds
proc drive_edges {text} {
    set edges {}
    foreach line [split $text \n] {
        if {[regexp {^vword(\d) word\d 0 pwl\(0 \{vdd\} ([0-9.]+)u \{vdd\} [0-9.]+u 0 ([0-9.]+)u 0} $line -> k on off]} {
            lappend edges [list $k [expr {$on*1e-6}] [expr {$off*1e-6}]]
        }
    }
    return $edges
}

# bit k goes on at the k-th switch down and off where the walk up reaches step k - 1
proc table_edges {} {
    set expected {}
    set s [gain_walk::switches]
    for {set k 1} {$k <= 7} {incr k} {
        set on [lindex $s $k-1 0]
        foreach sw [lrange $s 7 end] { if {[lindex $sw 1] == $k - 1} { set off [lindex $sw 0] } }
        lappend expected [list $k $on $off]
    }
    return $expected
}

test drive-1 {the drive's word edges are the walk's switch times} -body {
    near [table_edges] [drive_edges [gain_walk::drive_text]]
} -result 1

test drive-2 {the tone's amplitude doubles at each switch down, stops on the way up and returns at the top step} -body {
    regexp {pwl\(time, ([^)]*)\)} [gain_walk::drive_text] -> points
    set points [lmap p [split $points ,] {string trim $p}]
    list [lindex [regexp -inline {i = (\d)\*} [gain_walk::drive_text]] 1] [lrange $points 0 5] [lrange $points end-7 end]
} -result {1 {0u 1 3u 1 3.001u 2} {27.001u 0 34.5u 0 34.501u 1 1 1}}

test drive-3 {the settle timing: dark, 10 us a switch, the edges its own} -body {
    gain_walk::use_timing settle
    set s [gain_walk::switches]
    set result [list [near [table_edges] [drive_edges [gain_walk::drive_text]]] \
        [lindex [regexp -inline {i = (\d)\*} [gain_walk::drive_text]] 1] [llength $s] [lindex $s 0] [lindex $s end]]
    gain_walk::use_timing walk
    set result
} -match near -result [list 1 0 14 {10e-6 1 20e-6 1e-6} {140e-6 0 150e-6 1e-6}]

test drive-4 {an unknown timing is refused} -body {
    gain_walk::use_timing slow
} -returnCodes error -result {no timing 'slow' (walk or settle)}

test deck-1 {the deck takes its drive from the written file and runs to the walk's end} -body {
    set f [open [file join $root benches gain_walk.sp]]; set text [read $f]; close $f
    list [regexp -line {^\.include walk_drive\.spice$} $text] [regexp -line {^tran 2n 37u 0 2n$} $text] \
        [regexp -line {^vword} $text]
} -result {1 1 0}

test mean-1 {mean of a ramp over a window whose ends fall between samples} -body {
    lassign [wave 1e-6 3e-9 {1.0 + 2e6*$t}] times values
    gain_walk::mean $times $values 0.1e-6 0.9e-6
} -match near -result 2.0

test mean-2 {a whole period of a tone averages to its offset} -body {
    lassign [wave 2e-6 1e-9 {0.003 + 0.01*sin(2*acos(-1)*1e6*$t)}] times values
    expr {1000*[gain_walk::mean $times $values 0.5e-6 1.5e-6]}
} -match near -result 3.0

test mean-3 {a window outside the wave is refused} -body {
    lassign [wave 1e-6 1e-8 {0}] times values
    gain_walk::mean $times $values 0.5e-6 1.5e-6
} -returnCodes error -match glob -result {window * outside the wave's*}

# a decay of 10 mV with tau 0.1 us after a switch at 1 us, settling to 0.2 V: within 1 mV after tau ln(10), the
# last sample outside on the 1 ns grid at 0.230 us
test settling-1 {dip and settle time of an exponential return} -body {
    lassign [wave 3e-6 1e-9 {0.2 + ($t >= 1e-6 ? 0.01*exp(-($t - 1e-6)/0.1e-6) : 0)}] times values
    lassign [gain_walk::settling $times $values 1e-6 3e-6 0.5e-6 1e-3] dip settle
    list [expr {1000*$dip}] [expr {1e6*$settle}]
} -match near -result [list 10.0 0.230]

test settling-2 {a dip downwards reads as a magnitude} -body {
    lassign [wave 3e-6 1e-9 {0.2 - ($t >= 1e-6 ? 0.004*exp(-($t - 1e-6)/0.2e-6) : 0)}] times values
    lassign [gain_walk::settling $times $values 1e-6 3e-6 0.5e-6 1e-3] dip settle
    list [expr {1000*$dip}] [expr {1e6*$settle}]
} -match near -result [list 4.0 0.277]

test settling-3 {a wave that never leaves the tolerance settles at once} -body {
    lassign [wave 3e-6 1e-9 {0.2 + 0.0002*sin(2*acos(-1)*5e6*$t)}] times values
    lassign [gain_walk::settling $times $values 1e-6 3e-6 0.4e-6 1e-3] dip settle
    expr {$settle == 0 && $dip < 0.0003}
} -result 1

test settling-4 {too few samples after the switch are refused} -body {
    lassign [wave 3e-6 1e-6 {0.2}] times values
    gain_walk::settling $times $values 1.1e-6 1.9e-6 0.5e-6 1e-3
} -returnCodes error -match glob -result {*samples between*}

# the line after each switch of the settle timing on a 10 ns grid: from 5 ns after the switch a 20 mV dip decaying
# with tau = 1 us (19.80 mV at the first sample, within 2 mV after tau ln(10) = 2.3026 us, the last sample outside
# at 2.30 us) and, when slow is set, a ramp of 5 mV/us to the end of the step after the switch at 40 us
# (not settled within its 10 us step)
proc settle_wave {slow} {
    gain_walk::use_timing settle
    set t0s [lmap sw [gain_walk::switches] {lindex $sw 0}]
    gain_walk::use_timing walk
    set times {}; set values {}
    for {set k 0} {$k <= 15000} {incr k} {
        set t [expr {$k*1e-8}]
        set v 0.3
        foreach t0 $t0s {
            if {$t > $t0 + 5e-9 && $t < $t0 + 10e-6} {
                if {$slow && abs($t0 - 40e-6) < 1e-9} {
                    set v [expr {0.3 - 5e3*($t0 + 10e-6 - $t)}]
                } else {
                    set v [expr {0.3 - 0.02*exp(-($t - $t0)/1e-6)}]
                }
            }
        }
        lappend times $t; lappend values $v
    }
    return [list $times $values]
}

test settle_times-1 {each switch's dip and settle time, in both orders of the walk} -body {
    lassign [settle_wave 0] times values
    gain_walk::use_timing settle
    set result [gain_walk::settle_times $times $values line]
    gain_walk::use_timing walk
    list [llength $result] [lindex $result 0] [lindex $result end]
} -match near -result [list 14 [list 10e-6 1 [expr {0.02*exp(-0.01)}] 2.30e-6] [list 140e-6 0 [expr {0.02*exp(-0.01)}] 2.30e-6]]

test settle_times-2 {a switch that has not settled within its step is an error} -body {
    lassign [settle_wave 1] times values
    gain_walk::use_timing settle
    set code [catch {gain_walk::settle_times $times $values line} message]
    gain_walk::use_timing walk
    list $code $message
} -result {1 {the line wave has not settled within 2 mV 10.00 us after the switch at 40.00 us}}

# each step's output tone made from a known Zt: 20 kOhm / 2^s x (1 + s/100), on an offset and a trend, with the
# walk's timing (the tone off on the way up, back at the top step with 19.8 kOhm)
proc walk_wave {} {
    set zts {}
    for {set s 0} {$s < 8} {incr s} { lappend zts [expr {20e3/(2**$s)*(1 + $s/100.0)}] }
    set starts {0 3e-6 6e-6 9e-6 12e-6 18e-6 21e-6 24e-6}
    set times {}; set values {}
    for {set k 0} {$k <= 37000} {incr k} {
        set t [expr {$k*1e-9}]
        set s 0
        for {set j 0} {$j < 8} {incr j} { if {$t >= [lindex $starts $j] - 1e-12} { set s $j } }
        if {$t >= 27e-6} { set s 0 }
        set amplitude [expr {($t >= 27e-6 && $t < 34.5e-6) ? 0 : 0.2e-6*(2**$s)}]
        set zt [expr {$t >= 34.5e-6 ? 19.8e3 : [lindex $zts $s]}]
        lappend times $t
        lappend values [expr {0.002 + ($t - 10e-6)*1.0 + $zt*$amplitude*sin(2*acos(-1)*1e6*$t + 0.3)}]
    }
    return [list $times $values $zts]
}

test window_zt-1 {each step's Zt, the returned top step's, and the window means} -body {
    lassign [walk_wave] times values zts
    set result {}
    foreach entry [gain_walk::window_zt $times $values] { lappend result [lindex $entry 1] }
    set expected [lmap z $zts {expr {$z/1000}}]
    lappend expected 19.8
    near $expected $result
} -result 1

test window_zt-2 {a factor of two in one step's tone shows} -body {
    lassign [walk_wave] times values zts
    set doubled {}
    foreach t $times v $values { lappend doubled [expr {($t > 21e-6 && $t < 24e-6) ? 2*$v : $v}] }
    set zt6 [lindex [gain_walk::window_zt $times $doubled] 6 1]
    expr {abs($zt6/([lindex $zts 6]/1000) - 2) < 0.01}
} -result 1

test main-1 {outside signoff the bench refuses to run} -body {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} { unset -nocomplain env($name) }
    gain_walk::main
} -returnCodes error -match glob -result {SIGNOFF_* is not set*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
