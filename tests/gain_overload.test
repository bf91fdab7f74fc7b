# Tests of the lowest step's overload table in scripts/gain_overload.tcl: each run's verdict against the limits, the
# largest amplitude taken per corner, and the input it must refuse (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts gain_overload.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gain_overload_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source $script

# a result line as signoff sim prints it
proc line {corner share ipp errors dcd oxide} {
    format "gain_prbs %s fs_share=%s step=7.0: oxide_max_v=%s, ipp_ua=%s, m1_min_ua=12.5, bit_errors=%s, dcd_pct=%s, delay_ns=0.6, scored_bits=127" \
        $corner $share $oxide $ipp $errors $dcd
}

set ladder [join [list \
    "Not a sign-off. Schematic of gate_buf and 7 more" \
    [line tt 2.34375 3000 0 4.1 1.90] \
    [line tt 0.78125 1000 0 1.2 1.70] \
    [line tt 1.5625 2000 0 3.0 1.80] \
    [line ss_cold 0.78125 1000 0 2.0 1.60] \
    [line ss_cold 1.5625 2000 3 9.0 1.70] \
    [line ss_cold 2.34375 3000 0 2.0 1.70] \
    [line ff_hot 0.78125 1000 0 1.0 1.99] \
    [line ff_hot 1.5625 2000 0 1.0 1.70]] \n]

test parse-1 {a result line: its corner and figures} -body {
    set result [overload::parse_line [line tt 0.78125 1000 0 1.2 1.70]]
    list [dict get $result corner] [dict get $result figures ipp_ua] [dict get $result figures dcd_pct]
} -result {tt 1000 1.2}

test parse-2 {lines of other kinds are skipped} -body {
    overload::parse_line "row gain_prbs_low_errors, met on the schematic: 0 (at most 0) at tt"
} -result {}

test collect-1 {runs sorted by amplitude, each judged} -body {
    dict get [overload::collect $ladder] tt
} -result {{1000 1 {}} {2000 1 {}} {3000 1 {}}}

test collect-2 {the reason a run is not taken} -body {
    lindex [dict get [overload::collect $ladder] ss_cold] 1
} -result {2000 0 {bit_errors 3, dcd_pct 9.0}}

test collect-3 {DCD of exactly 5 % UI and oxide of exactly 1.98 V are taken} -body {
    lindex [dict get [overload::collect [line tt 1 1280 0 5 1.98]] tt] 0 1
} -result 1

test largest-1 {the largest taken with every smaller one; a pass above a failure does not count; none at all is 0} -body {
    overload::largest [overload::collect $ladder]
} -result {tt 3000 ss_cold 1000 ff_hot 0}

test collect-4 {a run with a figure missing is not taken} -body {
    lindex [dict get [overload::collect "gain_prbs tt step=7.0: ipp_ua=1000, bit_errors=0, oxide_max_v=1.5"] tt] 0
} -result {1000 0 {no dcd_pct}}

test collect-5 {a figure that is not a number is not taken} -body {
    lindex [dict get [overload::collect [line tt 1 1000 0 nan 1.5]] tt] 0 1
} -result 0

test refuse-1 {a garbled result line fails} -body {
    overload::collect "gain_prbs tt fs_share=1 step=7.0: ipp_ua=1000 bit_errors=0, dcd_pct=1"
} -returnCodes error -match glob -result {not name=value*}

test refuse-2 {no result lines at all fails} -body {
    overload::collect "Not a sign-off.\n"
} -returnCodes error -result {no gain_prbs result lines}

test refuse-3 {a result line without its amplitude fails} -body {
    overload::collect "gain_prbs tt step=7.0: bit_errors=0, dcd_pct=1, oxide_max_v=1.5"
} -returnCodes error -match glob -result {a result line without a numeric ipp_ua*}

test ladder-1 {every corner has a run at every amplitude} -body {
    overload::check_ladder [overload::collect $ladder] {tt ss_cold} {1000 2000 3000}
} -result {}

test ladder-2 {a run with no result line fails (a crashed run prints none)} -body {
    overload::check_ladder [overload::collect $ladder] {tt ff_hot} {1000 2000 3000}
} -returnCodes error -result {no result line at ff_hot for 3000 uA}

test ladder-3 {a corner with no result lines fails} -body {
    overload::check_ladder [overload::collect $ladder] {tt ss_hot} {1000}
} -returnCodes error -result {no result lines at ss_hot}

test script-1 {the script prints each run and the largest per corner} -body {
    set path [makeFile $ladder sim.log]
    exec [info nameofexecutable] $script $path tt,ss_cold,ff_hot 1000,2000
} -match glob -result {*ss_cold     2000 uA  not taken: bit_errors 3, dcd_pct 9.0*largest_ua_tt = 3000
largest_ua_ss_cold = 1000
largest_ua_ff_hot = 0}

test script-2 {a garbled log exits non-zero} -body {
    set path [makeFile "gain_prbs tt: ipp_ua 1000" bad.log]
    exec [info nameofexecutable] $script $path tt 1000
} -returnCodes error -match glob -result {gain_overload.tcl: not name=value*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
