# Tests of the model fit (scripts/model_fit.tcl): known responses fitted back, a factor of 2 told apart, bad tables failing.

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv
source [file join $root scripts model_fit.tcl]

set pi [expr {acos(-1)}]

# Rows {f re im} of zt * doublet * pole pair (* a real pole at fp, if given), 20 points a decade, 1 kHz to 3 GHz.
proc core_rows {zt r tau fn q {fp 0}} {
    set rows {}
    for {set k 0} {$k <= 126} {incr k} {
        set f [expr {1e3*pow(10, $k/20.0)}]
        set h [model_fit::cmul [list $zt 0.0] [model_fit::cmul [model_fit::doublet $f $r $tau] [model_fit::pole_pair $f $fn $q]]]
        if {$fp > 0} { set h [model_fit::cdiv $h [list 1.0 [expr {$f/$fp}]]] }
        lappend rows [list $f {*}$h]
    }
    return $rows
}

proc write_rows {name header rows} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts $fh $header
    foreach row $rows { puts $fh [join $row " "] }
    close $fh
    return $path
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# ---- the core's fit --------------------------------------------------------

test core-1.0 {a known doublet and pole pair come back within 1 %} -body {
    set fit [model_fit::fit_core [core_rows 19.5e3 1.17 0.95e-6 230e6 0.52]]
    list [within [dict get $fit zt] 19.5e3 0.01] [within [dict get $fit r_lf] 1.17 0.01] \
        [within [dict get $fit tau] 0.95e-6 0.01] [within [dict get $fit fn] 230e6 0.01] [within [dict get $fit q] 0.52 0.01]
} -result {1 1 1 1 1}

test core-1.1 {no doublet: r_lf reads 1} -body {
    set fit [model_fit::fit_core [core_rows 20e3 1.0 1e-6 240e6 0.6]]
    list [within [dict get $fit r_lf] 1.0 0.001] [within [dict get $fit fn] 240e6 0.01] [within [dict get $fit q] 0.6 0.01]
} -result {1 1 1}

test core-1.2 {a doublet that dips (r_lf under 1) comes back} -body {
    set fit [model_fit::fit_core [core_rows 20e3 0.9 0.5e-6 200e6 0.7]]
    list [within [dict get $fit r_lf] 0.9 0.01] [within [dict get $fit tau] 0.5e-6 0.01]
} -result {1 1}

test core-1.3 {half the natural frequency is told apart} -body {
    set fast [model_fit::fit_core [core_rows 20e3 1.1 1e-6 240e6 0.6]]
    set slow [model_fit::fit_core [core_rows 20e3 1.1 1e-6 120e6 0.6]]
    list [within [dict get $slow fn] 120e6 0.01] [within [expr {[dict get $fast fn]/[dict get $slow fn]}] 2.0 0.02]
} -result {1 1}

test core-1.4 {a third pole at 1 GHz moves the fitted pair's -3 dB point by under 3 %} -body {
    set rows [core_rows 20e3 1.0 1e-6 200e6 0.6 1e9]
    set fit [model_fit::fit_core $rows]
    set tones_true [lmap f {1 50 100 125 150 175 200 250 300 400} {list $f [model_fit::at $rows [expr {$f*1e6}]]}]
    set model [core_rows [dict get $fit zt] [dict get $fit r_lf] [dict get $fit tau] [dict get $fit fn] [dict get $fit q]]
    set tones_fit [lmap f {1 50 100 125 150 175 200 250 300 400} {list $f [model_fit::at $model [expr {$f*1e6}]]}]
    within [model_fit::bw_from_tones $tones_fit] [model_fit::bw_from_tones $tones_true] 0.03
} -result 1

test core-1.5 {a response that never falls 3 dB fails} -body {
    model_fit::fit_core [lrange [core_rows 20e3 1.0 1e-6 5e9 0.6] 0 100]
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test core-1.6 {a table that starts above 2 kHz fails} -body {
    model_fit::fit_core [lrange [core_rows 20e3 1.0 1e-6 200e6 0.6] 20 end]
} -returnCodes error -match glob -result {*starts at*}

# ---- the dark core's two sides ------------------------------------------------

test mean-1.0 {the mean of two responses is taken point by point, in complex terms} -body {
    set a [core_rows 20e3 1.0 1e-6 240e6 0.6]
    set b [core_rows 20e3 1.0 1e-6 200e6 0.6]
    set mean [model_fit::mean_rows $a $b]
    set k 120
    list [llength $mean] [within [lindex $mean $k 1] [expr {([lindex $a $k 1] + [lindex $b $k 1])/2}] 1e-12] \
        [within [lindex $mean $k 2] [expr {([lindex $a $k 2] + [lindex $b $k 2])/2}] 1e-12] \
        [within [model_fit::at $mean 1e6] 20e3 0.001]
} -result {127 1 1 1}

test mean-1.1 {tables at other frequencies or of other lengths are not averaged} -body {
    set a [core_rows 20e3 1.0 1e-6 240e6 0.6]
    list [catch {model_fit::mean_rows $a [lrange $a 1 end]} one] $one \
        [catch {model_fit::mean_rows [lrange $a 0 end-1] [lrange $a 1 end]} two] $two
} -match glob -result {1 {*127 and 126 rows*} 1 {*frequency 1000.0 against*}}

# ---- the output stage's fit --------------------------------------------------

proc stage_rows {gain fo} {
    set rows {}
    for {set k 0} {$k <= 126} {incr k} {
        set f [expr {1e3*pow(10, $k/20.0)}]
        lappend rows [list $f {*}[model_fit::cdiv [list $gain 0.0] [list 1.0 [expr {$f/$fo}]]]]
    }
    return $rows
}

test out-1.0 {a single pole and its gain come back; an inverting stage reads polarity -1} -body {
    set up [model_fit::fit_out [stage_rows 0.99 600e6]]
    set down [model_fit::fit_out [stage_rows -1.02 300e6]]
    list [within [dict get $up gain] 0.99 0.01] [dict get $up polarity] [within [dict get $up fo] 600e6 0.01] \
        [within [dict get $down gain] 1.02 0.01] [dict get $down polarity] [within [dict get $down fo] 300e6 0.01]
} -result {1 1 1 1 -1 1}

# ---- the noise fit -----------------------------------------------------------

proc noise_rows {s_w f_c s_f2} {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3*pow(10, $k/20.0)}]
        lappend rows [list $f [expr {sqrt($s_w*(1 + $f_c/$f) + $s_f2*$f*$f)}]]
    }
    return $rows
}
proc flat_rows {value} { lmap row [noise_rows 1 0 0] {list [lindex $row 0] $value} }

test noise-1.0 {white, 1/f and rising terms come back within 1 %, and the rms is their integral} -body {
    set fit [model_fit::fit_noise [noise_rows 2e-24 2e5 4e-40] [flat_rows 0.0] [flat_rows 0.0] [core_rows 20e3 1 1e-6 200e6 0.6]]
    set rms [expr {sqrt(2e-24*(120e6 - 1) + 2e-24*2e5*log(120e6) + 4e-40*(120e6**3 - 1)/3)}]
    list [within [dict get $fit s_w] 2e-24 0.01] [within [dict get $fit f_c] 2e5 0.01] [within [dict get $fit s_f2] 4e-40 0.01] \
        [within [dict get $fit rms] $rms 0.01]
} -result {1 1 1 1}

test noise-1.1 {the dummy's and the stage's voltage noise are referred through Zt} -body {
    # 20 nV/rtHz over a flat 20 kOhm is 1 pA/rtHz, the same as the core's own white term here
    set zt [lmap row [core_rows 20e3 1 1e-6 1e12 0.6] {list [lindex $row 0] [lindex $row 1] 0.0}]
    set fit [model_fit::fit_noise [noise_rows 1e-24 0 0] [flat_rows 20e-9] [flat_rows 0.0] $zt]
    within [dict get $fit s_w] 2e-24 0.01
} -result 1

test noise-1.2 {a noise fit with no white term fails} -body {
    model_fit::fit_noise [noise_rows 0 0 4e-40] [flat_rows 0.0] [flat_rows 0.0] [core_rows 20e3 1 1e-6 200e6 0.6]
} -returnCodes error -match glob -result {*no white term*}

# ---- bandwidth from tones ----------------------------------------------------

test tones-1.0 {one pole at 150 MHz reads 150 MHz from the ac bench's tones, integer tone frequencies too} -body {
    set tones [lmap f {1 50 100 125 150 175 200 250 300 400} {list $f [expr {20e3/sqrt(1 + ($f/150.0)**2)}]}]
    within [model_fit::bw_from_tones $tones] 150 0.005
} -result 1

test tones-1.1 {a bandwidth that falls between tones is interpolated, not snapped to a tone} -body {
    set tones [lmap f {1 50 100 125 150 175 200} {list $f [expr {20e3/sqrt(1 + ($f/160.0)**2)}]}]
    within [model_fit::bw_from_tones $tones] 160 0.01
} -result 1

test tones-1.2 {no tone 3 dB down fails} -body {
    model_fit::bw_from_tones {{1 20e3} {50 19e3} {100 18e3}}
} -returnCodes error -match glob -result {*no tone falls*}

test curve-1.0 {a fine AC table: tones from its 1 MHz point on, a one-pole 150 MHz reads 150 MHz} -body {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e5*10**($k/100.0)}]
        lappend rows [list $f [expr {20e3/(1 + ($f/150e6)**2)}] [expr {-20e3*($f/150e6)/(1 + ($f/150e6)**2)}]]
    }
    set tones [model_fit::curve_tones $rows 1e6]
    list [within [lindex $tones 0 0] 1 1e-9] [within [lindex $tones 0 1] [expr {20e3/sqrt(1 + (1/150.0)**2)}] 1e-9] \
        [within [model_fit::bw_from_tones $tones] 150 0.001]
} -result {1 1 1}

test curve-1.1 {a pole at twice the frequency reads twice the bandwidth} -body {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e5*10**($k/100.0)}]
        lappend rows [list $f [expr {20e3/(1 + ($f/300e6)**2)}] [expr {-20e3*($f/300e6)/(1 + ($f/300e6)**2)}]]
    }
    within [model_fit::bw_from_tones [model_fit::curve_tones $rows 1e6]] 300 0.001
} -result 1

test curve-1.2 {a table that ends below the reference frequency fails} -body {
    model_fit::curve_tones {{1e5 20e3 0} {2e5 20e3 0} {5e5 20e3 0}} 1e6
} -returnCodes error -match glob -result {*under two points*}

# ---- the worst of two errors -------------------------------------------------

test worst-1.0 {the larger error is picked whichever state holds it} -body {
    list [model_fit::worst_err_pct {{187 171} {150 151}}] [model_fit::worst_err_pct {{150 151} {187 171}}]
} -match glob -result {9.356* 9.356*}

test worst-1.1 {a model under the transistors counts as much as one over} -body {
    model_fit::worst_err_pct {{90 100} {105 100}}
} -result 10.0

# ---- tables ------------------------------------------------------------------

test table-1.0 {a missing table fails} -body {
    model_fit::read_table [file join $scratch none.ac] 3
} -returnCodes error -match glob -result {*none.ac is missing}

test table-1.1 {a garbled number fails} -body {
    model_fit::read_table [write_rows garbled.ac "f re im" {{1e3 2 3} {2e3 x 3} {3e3 1 1}}] 3
} -returnCodes error -match glob -result {*'x' is not a number}

test table-1.2 {a NaN fails} -body {
    model_fit::read_table [write_rows nan.ac "f re im" {{1e3 2 3} {2e3 nan 3} {3e3 1 1}}] 3
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-1.3 {a short row fails} -body {
    model_fit::read_table [write_rows short.ac "f re im" {{1e3 2 3} {2e3 3} {3e3 1 1}}] 3
} -returnCodes error -match glob -result {*has 2 columns, not 3}

test table-1.4 {frequencies that do not increase fail} -body {
    model_fit::read_table [write_rows order.ac "f re im" {{1e3 2 3} {1e3 3 3} {3e3 1 1}}] 3
} -returnCodes error -match glob -result {*does not increase}

test table-1.5 {an empty table fails} -body {
    model_fit::read_table [write_rows empty.ac "f re im" {}] 3
} -returnCodes error -match glob -result {*holds 0 rows}

test table-1.6 {a good table reads back} -body {
    llength [model_fit::read_table [write_rows good.ac "f re im" {{1e3 2 3} {2e3 3 3} {3e3 1 1}}] 3]
} -result 3

# ---- summary ---------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
