# Tests of the datasheet's gain-control table generator (scripts/gain_tables.tcl): known rows from a two-corner
# case folder, the worst picked whichever corner holds it, and missing or garbled runs failing.

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gain_tables spec]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gain_tables_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv
source [file join $root scripts gain_tables.tcl]
set gaintables::corners {tt ss_cold}

proc copy_case {name edit} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::cases $folder
    uplevel 1 [list set folder $folder]
    uplevel 1 $edit
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test figures-1.0 {echo and meas lines are read, other lines are not} -body {
    set figs [gaintables::figures [file join $cases gain_steps tt run.log]]
    list [dict get $figs ratio_dev_s1_db] [dict get $figs fc_ac] [dict exists $figs step] [dict exists $figs Note]
} -result {0.40 1.364663e+04 0 0}

test figures-1.1 {a missing file fails} -body {
    gaintables::figures [file join $cases gain_steps ff_hot run.log]
} -returnCodes error -match glob -result {gain_tables: no file *ff_hot/run.log}

test steps-1.0 {per state: Zt at the first corner with its spread, least bandwidth and margin, most peaking, either corner} -body {
    lrange [split [gaintables::steps $cases] \n] 2 4
} -result {{| 0 | 0 | 20.00 (20.00-22.00) | 120 | 0.30 | 60.0 | +0.00 / +0.00 |} {| 0 | 10 | 18.00 (18.00-19.00) | 140 | 0.00 | 65.0 |  |} {| 1 | 0 | 10.50 (10.00-10.50) | 200 | 0.05 | 58.0 | -0.20 / +0.40 |}}

test steps-1.1 {a state with no line at one corner fails} -body {
    set folder [copy_case missing_state {
        set log [file join $folder gain_steps ss_cold run.log]
        write_file $log [regsub {step 0 light 10 uA[^\n]*\n} [gaintables::read_text $log] ""]
    }]
    gaintables::steps $folder
} -returnCodes error -result {gain_tables: step 0 at 10 uA has no line at ss_cold}

test steps-1.2 {a log with no step lines fails} -body {
    set folder [copy_case garbled_steps {
        write_file [file join $folder gain_steps tt run.log] "step zero light none\nratio_dev_s0_db = 0\n"
    }]
    gaintables::steps $folder
} -returnCodes error -match glob -result {gain_tables: *tt/run.log holds no step lines}

test steps-1.3 {a step with no ratio line fails} -body {
    set folder [copy_case no_ratio {
        set log [file join $folder gain_steps tt run.log]
        write_file $log [regsub {ratio_dev_s1_db[^\n]*\n} [gaintables::read_text $log] ""]
    }]
    gaintables::steps $folder
} -returnCodes error -match glob -result {gain_tables: *tt/run.log prints no ratio_dev_s1_db}

test canceller-1.0 {the mean's line, not 1.5 x, whatever its order; step 7's crossover; the least margins, either order} -body {
    lrange [split [gaintables::canceller $cases] \n] 2 3
} -result {{| tt | 10.2 / 10.1, 10.3 | 87.4 | 262-265 / 75.5 | 19.9 us | 48 us | 54 / 95 | 8.1 |} {| ss_cold | 13.7 / 13.2, 13.4 | 86.2 | 290-300 / 69.6 | 19.9 us | 48 us | 45 / 82 | 8.1 |}}

test canceller-1.2 {a run without the small step's two decays fails} -body {
    set folder [copy_case no_small_step {
        set log [file join $folder gain_cancel ss_cold run.log]
        write_file $log [regsub {fc_tran_small_khz = 13.4\n} [gaintables::read_text $log] ""]
    }]
    gaintables::canceller $folder
} -returnCodes error -match glob -result {gain_tables: *ss_cold/run.log prints no pair of fc_tran_small_khz*}

test canceller-1.1 {no line at a step's mean light fails} -body {
    set folder [copy_case no_mean {
        set log [file join $folder gain_cancel tt run.log]
        write_file $log [regsub {step 7 light 640 uA[^\n]*\n} [gaintables::read_text $log] ""]
    }]
    gaintables::canceller $folder
} -returnCodes error -match glob -result {gain_tables: *tt/run.log has no line at step 7's mean light}

test prbs-1.0 {rows by step, then in the corners' order} -body {
    lrange [split [gaintables::prbs $cases] \n] 2 3
} -result {{| 3 | 120.0 uA | 1.5 x | tt | 0 | 1.27 | 300 | 1.620 | 127 |} {| 3 | 120.0 uA | 1.5 x | ss_cold | 0 | 2.50 | 280 | 1.620 | 127 |}}

test prbs-1.1 {a run folder not named by corner, share and step fails} -body {
    set folder [copy_case odd_folder {
        file rename [file join $folder gain_prbs tt_fs_share_1.5_step_3] [file join $folder gain_prbs tt_step_3]
    }]
    gaintables::prbs $folder
} -returnCodes error -result {gain_tables: gain_prbs run folder tt_step_3 is not CORNER_fs_share_X_step_S}

test prbs-1.2 {a run with no post.log fails} -body {
    set folder [copy_case no_post {
        file delete [file join $folder gain_prbs ss_cold_fs_share_1.5_step_3 post.log]
    }]
    gaintables::prbs $folder
} -returnCodes error -match glob -result {gain_tables: no file *ss_cold_fs_share_1.5_step_3/post.log}

test settle-1.0 {the load's switches apart from the shunts', the longest of each, whichever comes first} -body {
    lrange [split [gaintables::settle [file join $root tests cases gain_tables settle]] \n] 2 3
} -result {{| tt | 3.6 us | 6.3 us | 5.9 us | 10 ns | 4.3 us | 187 mV |} {| ss_cold | 4.0 us | 5.3 us | 4.6 us | 9 ns | 5.0 us | 162 mV |}}

test settle-1.1 {a corner with no line after a shunt switch fails} -body {
    set folder [file join $::scratch settle_case]
    file delete -force $folder
    file copy [file join $root tests cases gain_tables settle] $folder
    set log [file join $folder ss_cold spec gain_settle ss_cold command.log]
    write_file $log [regsub {line: switch at  30.00[^\n]*\n} [gaintables::read_text $log] ""]
    gaintables::settle $folder
} -returnCodes error -match glob -result {gain_tables: *ss_cold/command.log has no line,0 switch lines}

test script-1.0 {the script run on a folder that lacks a bench exits non-zero with the reason} -body {
    set code [catch {exec tclsh [file join $root scripts gain_tables.tcl] $cases} message]
    list $code [string match "*gain_tables: no file*" $message]
} -result {1 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
