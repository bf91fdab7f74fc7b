# Tests of the sweeps' measurements in scripts/sweeps.tcl: the least-squares line and its largest deviation,
# the noise band's rms, the worst of a set and the table reader (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweeps_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join $root scripts sweeps.tcl]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# tolerance match for numbers and lists of numbers
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-9*max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch near near

# ---- linearity ------------------------------------------------------------------------------------------

test linearity-1.1 {a straight line: slope, intercept, no deviation} -body {
    set fit [sweeps::linearity {0 1 2 3 4} {0.5 2.5 4.5 6.5 8.5}]
    list [dict get $fit slope] [dict get $fit intercept] [dict get $fit dev_pct]
} -match near -result {2 0.5 0}

test linearity-1.2 {a falling line keeps its sign; deviation is against its span} -body {
    set fit [sweeps::linearity {0 1 2 3 4} {0 -2 -4 -6 -8}]
    list [dict get $fit slope] [dict get $fit dev_pct]
} -match near -result {-2 0}

# y = x^2 on x = 0..4: the line is y = 4x - 2, the worst deviation 2 at x = 0 and x = 4, the span 16,
# so 12.5 %; the first of two equal worsts is reported.
test linearity-1.3 {a bent set: known line and deviation} -body {
    set fit [sweeps::linearity {0 1 2 3 4} {0 1 4 9 16}]
    list [dict get $fit slope] [dict get $fit intercept] [dict get $fit dev_pct] [dict get $fit dev_at]
} -match near -result {4 -2 12.5 0}

# A bump of 0.1 on y = x over 0..10 (11 points), at the start or at the end: the worst point is the bump,
# its residual 0.1 (1 - 1/11 - 25/110), against a span of 10 times the slope 1 -+ 0.1 (5/110).
test linearity-1.4 {the worst point is found in either order} -body {
    set xs {0 1 2 3 4 5 6 7 8 9 10}
    set early [sweeps::linearity $xs {0.1 1 2 3 4 5 6 7 8 9 10}]
    set late [sweeps::linearity $xs {0 1 2 3 4 5 6 7 8 9 10.1}]
    list [dict get $early dev_at] [dict get $early dev_pct] [dict get $late dev_at] [dict get $late dev_pct]
} -match near -result [list 0 [expr {100*0.1*(1 - 1/11.0 - 25/110.0)/(10*(1 - 0.5/110))}] \
    10 [expr {100*0.1*(1 - 1/11.0 - 25/110.0)/(10*(1 + 0.5/110))}]]

test linearity-1.5 {a bump up and a bump down give the same magnitude} -body {
    set xs {0 1 2 3 4}
    set up [sweeps::linearity $xs {0 1 2.2 3 4}]
    set down [sweeps::linearity $xs {0 1 1.8 3 4}]
    list [dict get $up dev_pct] [dict get $down dev_pct]
} -match near -result {4 4}

test linearity-2.1 {too few points} -body {
    sweeps::linearity {0 1} {0 1}
} -returnCodes error -match glob -result {*2 points*}

test linearity-2.2 {unequal lists} -body {
    sweeps::linearity {0 1 2} {0 1}
} -returnCodes error -match glob -result {*3 levels but 2 outputs*}

test linearity-2.3 {a garbled value} -body {
    sweeps::linearity {0 1 2} {0 1.0e nan}
} -returnCodes error -match glob -result {*'1.0e' is not a number*}

test linearity-2.4 {a flat output} -body {
    sweeps::linearity {0 1 2} {3 3 3}
} -returnCodes error -match glob -result {*does not change*}

# ---- band rms -------------------------------------------------------------------------------------------

test band-1.1 {a white density: rms is density times root bandwidth} -body {
    sweeps::band_rms {1 10 100 1000} {2e-12 2e-12 2e-12 2e-12} 1 1000
} -match near -result [expr {2e-12*sqrt(999)}]

test band-1.2 {a band inside the points, cut mid-interval} -body {
    sweeps::band_rms {1 10 100 1000} {2e-12 2e-12 2e-12 2e-12} 5 500
} -match near -result [expr {2e-12*sqrt(495)}]

# a 1/f power density, S = 1e-24/f: the integral from 1 to 1000 Hz is 1e-24*ln(1000)
test band-1.3 {a 1/f density} -body {
    set freqs {1 10 100 1000}
    sweeps::band_rms $freqs [lmap f $freqs {expr {sqrt(1e-24/$f)}}] 1 1000
} -match near -result [expr {sqrt(1e-24*log(1000))}]

# a density rising as f: S = 1e-30 f^2, integral from 10 to 1000 Hz is 1e-30 (1e9 - 1e3)/3
test band-1.4 {a rising density} -body {
    set freqs {10 100 1000}
    sweeps::band_rms $freqs [lmap f $freqs {expr {1e-15*$f}}] 10 1000
} -match near -result [expr {sqrt(1e-30*(1e9 - 1e3)/3)}]

test band-2.1 {a band beyond the spectrum} -body {
    sweeps::band_rms {1 10 100} {1e-12 1e-12 1e-12} 1 120e6
} -returnCodes error -match glob -result {*not inside the spectrum*}

test band-2.2 {frequencies that do not rise} -body {
    sweeps::band_rms {1 10 10 100} {1e-12 1e-12 1e-12 1e-12} 1 100
} -returnCodes error -match glob -result {*frequency 10 does not rise*}

test band-2.3 {a garbled density} -body {
    sweeps::band_rms {1 10 100} {1e-12 x 1e-12} 1 100
} -returnCodes error -match glob -result {*'10 x' is not a number pair*}

# ---- worst ----------------------------------------------------------------------------------------------

test worst-1.1 {largest and smallest, in both orders} -body {
    list [sweeps::worst {a 1.5 b 3.2} max] [sweeps::worst {b 3.2 a 1.5} max] \
        [sweeps::worst {a 1.5 b 3.2} min] [sweeps::worst {b 3.2 a 1.5} min]
} -result {{b 3.2} {b 3.2} {a 1.5} {a 1.5}}

test worst-1.2 {negative values} -body {
    list [sweeps::worst {a -4 b -2} max] [sweeps::worst {b -2 a -4} min]
} -result {{b -2} {a -4}}

test worst-2.1 {no values, or one garbled} -body {
    list [catch {sweeps::worst {} max} m1] $m1 [catch {sweeps::worst {a 1 b --} max} m2] $m2
} -result {1 {worst: no values} 1 {worst: b is '--'}}

# ---- table and figures ----------------------------------------------------------------------------------

test table-1.1 {a wrdata table with its header} -body {
    sweeps::read_table [write_file good.dat " level_ua  out_v\n 0.0 1.5e-3\n 0.25 6.5e-3\n"] 2
} -result {{0.0 1.5e-3} {0.25 6.5e-3}}

test table-2.1 {a missing table} -body {
    sweeps::read_table [file join $scratch none.dat] 2
} -returnCodes error -match glob -result {*none.dat: cannot read it}

test table-2.2 {a short row} -body {
    sweeps::read_table [write_file short.dat "x y\n0 1\n0.25\n"] 2
} -returnCodes error -match glob -result {*short.dat: line 3 has 1 fields, not 2}

test table-2.3 {a garbled field} -body {
    sweeps::read_table [write_file garbled.dat "x y\n0 1\n0.25 1.2.3\n"] 2
} -returnCodes error -match glob -result {*garbled.dat: line 3: '1.2.3' is not a number}

test table-2.4 {an empty table} -body {
    sweeps::read_table [write_file empty.dat " frequency inoise\n"] 2
} -returnCodes error -match glob -result {*empty.dat: no rows}

test figures-1.1 {figures from a log, the last of each name; a missing or garbled one fails} -body {
    set path [write_file run.log "noise\nzt_kohm = 19.5\nzt_kohm = 20.25\nbw_mhz = \nin = nan\n"]
    set found [sweeps::figures $path]
    list [sweeps::figure $found zt_kohm $path] [catch {sweeps::figure $found bw_mhz $path}] \
        [catch {sweeps::figure $found in $path} message] [string match *'nan'* $message]
} -result {20.25 1 1 1}

# ---- summary --------------------------------------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
