# Tests of PRBS15, the eye measurement and eye15's noise record (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts prbs.tcl]
set measurer [file join $root scripts eye_measure.tcl]
set driver [file join $root scripts eye15.tcl]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] eye_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source $generator
source $driver

set ui [expr {1.0 / 155.52e6}]
set t0 20e-9
set delay 1.37e-9

# ---- test procedures -----------------------------------------------------

# PRBS15 by the recurrence x[n] = x[n-14] ^ x[n-15]; the seed's bit i is x[-1-i].
proc recurrence_bits {seed count} {
    set x {}
    for {set i 14} {$i >= 0} {incr i -1} {
        lappend x [expr {($seed >> $i) & 1}]
    }
    for {set n 0} {$n < $count} {incr n} {
        lappend x [expr {[lindex $x end-13] ^ [lindex $x end-14]}]
    }
    join [lrange $x 15 end] ""
}

proc read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Stderr of a script run that must fail, or "exit 0" when it did not fail.
proc failure {script args} {
    if {[catch {exec $::tclsh $script {*}$args} message options]} {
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

# Longest run of each bit value in a bit string, not wrapping -> {ones zeros}
proc longest_runs {bits} {
    set ones 0
    set zeros 0
    foreach run [regexp -all -inline {1+|0+} $bits] {
        if {[string index $run 0]} {
            set ones [expr {max($ones, [string length $run])}]
        } else {
            set zeros [expr {max($zeros, [string length $run])}]
        }
    }
    list $ones $zeros
}

# Seeded standard normal draws (Box-Muller).
proc normals {count seed} {
    expr {srand($seed)}
    set result {}
    while {[llength $result] < $count} {
        set r [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set a [expr {2.0 * acos(-1) * rand()}]
        lappend result [expr {$r * cos($a)}] [expr {$r * sin($a)}]
    }
    lrange $result 0 $count-1
}

# Output for the sent bits after delay: levels top and bottom (V), raised-cosine edges of 200 ps
# centred on each boundary, rising edges early and falling edges late by stretch/2 each, edge at
# boundary k moved by [dict get $shifts k]; plus centre(k), held within 0.3 UI of the centre of
# bit k and linear between, so the value there is its level plus centre(k) exactly.
proc synth_eye {bits top bottom {stretch 0} {shifts {}} {centre {}} {dt 40e-12}} {
    set ui $::ui
    set t0 $::t0
    set rise 200e-12
    set pi [expr {acos(-1)}]
    set nbits [string length $bits]
    set tend [expr {$t0 + ($nbits + 2) * $ui}]
    set edges {}
    set level 0
    for {set k 0} {$k < $nbits} {incr k} {
        set b [string index $bits $k]
        if {$b == $level} continue
        set shift [expr {[dict exists $shifts $k] ? [dict get $shifts $k] : 0.0}]
        lappend edges [expr {$t0 + $k * $ui + $::delay + ($b ? -0.5 : 0.5) * $stretch + $shift}] $b
        set level $b
    }
    set times {}
    set values {}
    set e 0
    set level 0
    set nedges [llength $edges]
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        while {$e < $nedges && [lindex $edges $e] + $rise / 2 <= $t} {
            set level [lindex $edges $e+1]
            incr e 2
        }
        set x $level
        if {$e < $nedges && $t > [lindex $edges $e] - $rise / 2} {
            set frac [expr {0.5 - 0.5 * cos($pi * ($t - [lindex $edges $e] + $rise / 2) / $rise)}]
            set x [expr {$level + ([lindex $edges $e+1] - $level) * $frac}]
        }
        # the centre offsets, held about the bit centres
        set phase [expr {($t - $t0 - $::delay) / $ui - 0.5}]
        set k [expr {int(floor($phase))}]
        set add 0.0
        if {$centre ne {} && $k >= 0 && $k + 1 < $nbits} {
            set share [expr {min(1.0, max(0.0, ($phase - $k - 0.3) / 0.4))}]
            set add [expr {(1 - $share) * [lindex $centre $k] + $share * [lindex $centre $k+1]}]
        }
        lappend times $t
        lappend values [expr {$bottom + ($top - $bottom) * $x + $add}]
    }
    list $times $values
}

# PRBS7 with a run of 15 ones and one of 14 zeros put where the neighbours end them (ones first
# or zeros first) -> {bits first-bit-of-the-runs}
proc long_run_bits {{zeros_first 0}} {
    set plain [prbs::prbs7 0x7f 508]
    if {$zeros_first} {
        set runs [string repeat 0 14][string repeat 1 15]
        set edge 10
    } else {
        set runs [string repeat 1 15][string repeat 0 14]
        set edge 01
    }
    for {set k 300} {[string range $plain $k-1 $k] ne $edge} {incr k} {}
    list "[string range $plain 0 $k-1]$runs[string range $plain $k end]" $k
}

lassign [long_run_bits] bits runs_at
set scored 240
set info [dict create ui $ui t0 $t0 edge 2e-10 low 0 high 1e-5 score_from 200 bits $bits]
# centre offsets: a small seeded spread, so Q has a scale and crossings stay put
set quiet [lmap x [normals [string length $bits] 7] {expr {1e-5 * $x}}]

# Mean and sample sd of the centre offsets on the scored bits equal to b.
proc rail_stats {bits centre b first count} {
    set picked {}
    for {set k $first} {$k < $first + $count} {incr k} {
        if {[string index $bits $k] == $b} {
            lappend picked [lindex $centre $k]
        }
    }
    set n [llength $picked]
    set mean [expr {[tcl::mathop::+ {*}$picked] / $n}]
    set squares 0.0
    foreach x $picked {
        set squares [expr {$squares + ($x - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($n - 1))}] [tcl::mathfunc::min {*}$picked] [tcl::mathfunc::max {*}$picked]
}

# Bit indices, scored, of the first and second one (or zero) after bit 210.
proc nth_bit {bits b nth} {
    set k 210
    while {1} {
        if {[string index $bits $k] == $b && [incr nth -1] == 0} {
            return $k
        }
        incr k
    }
}

# A rising (or falling) edge's boundary index after bit from.
proc nth_edge {bits rising from} {
    set pattern [lindex {10 01} $rising]
    for {set k $from} {[string range $bits $k-1 $k] ne $pattern} {incr k} {
        if {$k >= [string length $bits]} {
            error "no $pattern edge after bit $from"
        }
    }
    return $k
}

# ---- PRBS15 generator ---------------------------------------------------------

test gen-1.0 {PRBS15 from seed 0x7fff matches the recurrence; period 32767 with 16384 ones} -body {
    set sent [prbs::prbs15 0x7fff 32767]
    set again [prbs::prbs15 0x7fff 40000]
    list [expr {$sent eq [recurrence_bits 0x7fff 32767]}] [regexp -all 1 $sent] \
        [expr {[string range $again 32767 end] eq [string range $again 0 [expr {40000 - 32768}]]}] \
        [expr {[string first [string range $sent 0 40] [string range $again 1 end]] + 1}]
} -result {1 16384 1 32767}

test gen-1.1 {PRBS15's longest runs over a period, wrapped: 15 ones and 14 zeros, once each} -body {
    set sent [prbs::prbs15 0x1234 32767]
    set circular $sent[string range $sent 0 30]
    list [longest_runs $circular] [regexp -all 0111111111111111 $circular] \
        [regexp -all 100000000000000 $circular] [expr {[prbs::prbs15 0x1234 500] eq [recurrence_bits 0x1234 500]}]
} -result {{15 14} 1 1 1}

test gen-1.2 {-order 15 writes PRBS15 files that name the order; PRBS7's name none} -body {
    exec $tclsh $generator [file join $scratch gen] -order 15 -bits 100 -score_from 10 -name p15
    exec $tclsh $generator [file join $scratch gen] -bits 100 -score_from 10 -name p7
    set read [prbs::read_bits [file join $scratch gen p15.bits]]
    list [expr {[dict get $read bits] eq [recurrence_bits 0x7fff 100]}] \
        [string match "# PRBS15 sent bits*-order 15\n*" [read_file [file join $scratch gen p15.bits]]] \
        [string match "* PRBS15 photocurrent*-order 15\n*" [read_file [file join $scratch gen p15.spice]]] \
        [string match "*order*" [read_file [file join $scratch gen p7.bits]][read_file [file join $scratch gen p7.spice]]] \
        [expr {[dict get [prbs::read_bits [file join $scratch gen p7.bits]] bits] eq [prbs::prbs7 0x7f 100]}]
} -result {1 1 1 0 1}

test gen-1.3 {bad -order and PRBS15 seeds fail with one line; a 15-bit seed is no PRBS7 seed} -body {
    lmap options {{-order 9} {-order 15 -seed 0x8000} {-order 15 -seed 0} {-seed 0x100} {-order}} {
        set message [failure $generator [file join $scratch bad] {*}$options]
        expr {[string match "prbs.tcl: *" $message] && [llength [split $message \n]] == 1}
    }
} -result {1 1 1 1 1}

# ---- BER from Q -----------------------------------------------------------------

test ber-1.0 {0.5 erfc(Q / sqrt 2) at known points, below a double's range too} -body {
    lmap q {0 1 6 7 -6 40} { eye::ber_text $q }
} -result {0.5000 0.1587 9.87e-10 1.28e-12 1.0000 3.66e-350}

# log10 of 0.5 erfc(Q / sqrt 2) for large Q from the normal tail's asymptotic series.
proc log10_tail {q} {
    expr {(-$q * $q / 2 - log($q * sqrt(2 * acos(-1))) + log(1 - 1 / $q ** 2 + 3 / $q ** 4)) / log(10)}
}

# log10 of a BER printed as "M.MMe-E".
proc log10_ber {text} {
    if {![regexp {^([0-9.]+)e(-[0-9]+)$} $text -> mantissa exponent]} {
        error "BER '$text' is not M.MMe-E"
    }
    expr {log10($mantissa) + $exponent}
}

# ---- the eye on synthetic waveforms ------------------------------------------

test eye-1.0 {clean eye: levels, delay, height, width 1 UI, no DCD, all bits scored} -body {
    set figures [eye::measure [synth_eye $bits 0.06 -0.04 0 {} $quiet] $info $scored]
    dict with figures {}
    list [within $delay_ns [expr {$delay * 1e9}] [expr {$ui / 50 * 1e9}]] [within $one_mean_mv 60 0.01] \
        [within $zero_mean_mv -40 0.01] [within $eye_height_mv 100 0.1] [within $eye_width_ui 1 0.003] \
        [expr {$dcd_pct < 0.3}] $scored_bits $bit_errors [within $swing_mv 100 0.01]
} -result {1 1 1 1 1 1 240 0 1}

test eye-1.1 {rail spreads 4 mV on the ones and 1.5 mV on the zeros, and the other way round: Q and BER} -body {
    set draws [normals [string length $bits] 11]
    set results {}
    foreach {sd1 sd0} {4e-3 1.5e-3 1.5e-3 4e-3} {
        set centre [lmap b [split $bits ""] x $draws {expr {$x * ($b ? $sd1 : $sd0)}}]
        set figures [eye::measure [synth_eye $bits 0.06 -0.04 0 {} $centre] $info $scored]
        lassign [rail_stats $bits $centre 1 200 $scored] m1 s1 min1
        lassign [rail_stats $bits $centre 0 200 $scored] m0 s0 - max0
        set q [expr {(0.1 + $m1 - $m0) / ($s1 + $s0)}]
        lappend results [within [dict get $figures q_factor] $q [expr {1e-3 * $q}]] \
            [within [dict get $figures one_sd_mv] [expr {$s1 * 1e3}] 1e-3] \
            [within [dict get $figures zero_sd_mv] [expr {$s0 * 1e3}] 1e-3] \
            [within [dict get $figures eye_height_mv] [expr {(0.1 + $min1 - $max0) * 1e3}] 0.01] \
            [within [log10_ber [dict get $figures ber]] [log10_tail $q] 0.01]
    }
    return $results
} -result {1 1 1 1 1 1 1 1 1 1}

test eye-1.2 {height takes the deepest dip of the ones and the highest of the zeros, in either order} -body {
    set one_a [nth_bit $bits 1 3]
    set one_b [nth_bit $bits 1 9]
    set zero_a [nth_bit $bits 0 4]
    set zero_b [nth_bit $bits 0 12]
    lmap {a b depth_a depth_b} [list $one_a $one_b -0.03 -0.012  $one_a $one_b -0.012 -0.03 \
            $zero_a $zero_b 0.025 0.005  $zero_a $zero_b 0.005 0.025] {
        set centre [lreplace [lreplace $quiet $a $a $depth_a] $b $b $depth_b]
        within [dict get [eye::measure [synth_eye $bits 0.06 -0.04 0 {} $centre] $info $scored] eye_height_mv] \
            [expr {$depth_a < 0 ? 70 : 75}] 0.1
    }
} -result {1 1 1 1}

test eye-1.3 {highs 10 % UI wider: DCD 10 % UI, width 0.9 UI; lows wider: the same} -body {
    lmap stretch [list [expr {0.1 * $ui}] [expr {-0.1 * $ui}] [expr {0.2 * $ui}]] {
        set figures [eye::measure [synth_eye $bits 0.06 -0.04 $stretch {} $quiet] $info $scored]
        list [within [dict get $figures dcd_pct] [expr {abs($stretch) / $ui * 100}] 0.3] \
            [within [dict get $figures eye_width_ui] [expr {1 - abs($stretch) / $ui}] 0.005]
    }
} -result {{1 1} {1 1} {1 1}}

test eye-1.4 {width: the earliest edge closes the eye from the right, the latest from the left, either order} -body {
    set rise_a [nth_edge $bits 1 215]
    set rise_b [nth_edge $bits 1 [expr {$rise_a + 30}]]
    set fall_a [nth_edge $bits 0 [expr {$rise_b + 5}]]
    set results {}
    foreach {edges expected} [list \
            [list $rise_a -0.12 $rise_b -0.05] 0.88  [list $rise_a -0.05 $rise_b -0.12] 0.88 \
            [list $rise_a 0.12 $fall_a 0.05] 0.88  [list $rise_a 0.05 $fall_a 0.12] 0.88 \
            [list $rise_a -0.12 $fall_a 0.05] 0.83] {
        set shifts [dict map {k j} $edges {expr {$j * $ui}}]
        set figures [eye::measure [synth_eye $bits 0.06 -0.04 0 $shifts $quiet] $info $scored]
        lappend results [within [dict get $figures eye_width_ui] $expected 0.003]
    }
    return $results
} -result {1 1 1 1 1}

test eye-1.5 {a delay of several UI is found and the eye still scored} -body {
    set saved $delay
    set delay 23.6e-9
    set figures [eye::measure [synth_eye $bits 0.06 -0.04 0 {} $quiet] $info $scored]
    set delay $saved
    list [within [dict get $figures delay_ns] 23.6 [expr {$ui / 50 * 1e9}]] [within [dict get $figures eye_height_mv] 100 0.1]
} -result {1 1}

test eye-1.6 {inverted output: closed eye, width 0, BER no better than a coin, many bits wrong} -body {
    lassign [synth_eye $bits 0.06 -0.04 0 {} $quiet] times values
    set figures [eye::measure [list $times [lmap v $values {expr {-$v}}]] $info $scored]
    dict with figures {}
    list [expr {$eye_height_mv < -50}] $eye_width_ui [expr {$q_factor < 0.5}] [expr {$ber > 0.3}] \
        [expr {$bit_errors > $scored / 4}]
} -result {1 0.0000 1 1 1}

# ---- creep over the longest runs ----------------------------------------------

# The wave plus a ramp of rate V per UI from the start of bit first to the end of bit last, after delay.
proc add_ramp {wave first last rate} {
    lassign $wave times values
    set ts [expr {$::t0 + $first * $::ui + $::delay}]
    set te [expr {$::t0 + ($last + 1) * $::ui + $::delay}]
    set out {}
    foreach t $times v $values {
        if {$t >= $ts && $t <= $te} {
            set v [expr {$v + $rate * ($t - $ts) / $::ui}]
        }
        lappend out $v
    }
    list $times $out
}

# Figures with the 15 ones ramping at rate1 and the 14 zeros at rate0 (V/UI).
proc creep_case {rate1 rate0 {zeros_first 0}} {
    lassign [long_run_bits $zeros_first] runbits k
    set runinfo [dict replace $::info bits $runbits]
    set ones [expr {$zeros_first ? $k + 14 : $k}]
    set zeros [expr {$zeros_first ? $k : $k + 15}]
    set wave [synth_eye $runbits 0.06 -0.04 0 {} $::quiet]
    set wave [add_ramp $wave $ones [expr {$ones + 14}] $rate1]
    set wave [add_ramp $wave $zeros [expr {$zeros + 13}] $rate0]
    eye::measure $wave $runinfo $::scored
}

test creep-1.0 {ones creeping up 0.2 mV a UI: 12 UI from bit 2 to the last, 2.4 % of 100 mV; both runs scored} -body {
    set figures [creep_case 2e-4 0]
    list [within [dict get $figures creep_pct] 2.4 0.05] [within [dict get $figures creep_signed_pct] 2.4 0.05] \
        [dict get $figures long_runs] $prbs::long_run
} -result {1 1 2 16}

test creep-1.1 {the larger run's creep is taken in either order; towards the slicer is negative} -body {
    # zeros down 0.3 mV a UI over 11 UI: 3.3 %; ones 0.1 mV over 12: 1.2 %
    # the ramps lift the swing a little, hence 0.05
    list [within [dict get [creep_case 1e-4 -3e-4] creep_signed_pct] 3.3 0.05] \
        [within [dict get [creep_case 1e-4 -3e-4 1] creep_signed_pct] 3.3 0.05] \
        [within [dict get [creep_case 3e-4 -1e-4 1] creep_signed_pct] 3.6 0.05] \
        [within [dict get [creep_case -2e-4 0] creep_signed_pct] -2.4 0.05]
} -result {1 1 1 1}

# ---- bad inputs fail ---------------------------------------------------------

test bad-1.0 {no spread at the bit centre, no long run, too few bits, a short waveform: each fails} -body {
    set plain [dict replace $info bits [prbs::prbs7 0x7f 508]]
    set wave [synth_eye $bits 0.06 -0.04 0 {} $quiet]
    lassign $wave times values
    set short [list [lrange $times 0 end-16000] [lrange $values 0 end-16000]]
    lmap {wave bitsinfo count} [list [synth_eye $bits 0.06 -0.04] $info $scored \
            [synth_eye [dict get $plain bits] 0.06 -0.04 0 {} $quiet] $plain $scored \
            $wave $info 400 $short $info $scored] {
        catch {eye::measure $wave $bitsinfo $count} message
        set message
    }
} -match glob -result {{the rails have no spread at the bit centre: Q has no scale}\
    {no run of 14 or more equal bits inside the waveform: no creep}\
    {400 bits to score from bit 200, but the bits hold 337 after it}\
    {waveform ends at * s, before the end of the last scored bit at * s}}

test bad-1.1 {the script on files: missing, garbled, a bad count, wrong arguments} -body {
    set wave [synth_eye $bits 0.06 -0.04 0 {} $quiet]
    set text "time vd\n"
    foreach t [lindex $wave 0] v [lindex $wave 1] {
        append text [format "%.8e %.8e\n" $t $v]
    }
    set good [write_file [file join $scratch wave.txt] $text]
    set bitsfile [write_file [file join $scratch case.bits] \
        "ui $ui\nt0 $t0\nedge 2e-10\nlow 0\nhigh 1e-5\nscore_from 200\nbits $bits\n"]
    set garbled [write_file [file join $scratch garbled.txt] [string map {"e-09 " "e-09x "} $text]]
    list [failure $measurer [file join $scratch none.txt] $bitsfile $scored] \
        [failure $measurer $garbled $bitsfile $scored] \
        [failure $measurer $good $bitsfile 2.5] \
        [failure $measurer $good $bitsfile] \
        [failure $measurer $good [file join $scratch none.bits] $scored] \
        [lindex [split [exec $tclsh $measurer $good $bitsfile $scored] \n] 0]
} -match glob -result {{eye_measure.tcl: *none.txt: cannot read*} {eye_measure.tcl: *garbled.txt: line * is not time and value*}\
    {eye_measure.tcl: SCORED_BITS '2.5' is not a positive integer} {eye_measure.tcl: usage*}\
    {eye_measure.tcl: *none.bits: cannot read*} {eye_height_mv = 99.9*}}

# ---- the noise record ------------------------------------------------------

# Mean square of a list.
proc mean_square {xs} {
    set sum 0.0
    foreach x $xs {
        set sum [expr {$sum + $x * $x}]
    }
    expr {$sum / [llength $xs]}
}

# |DFT| of the record at bin k, over n: half the sinusoid's amplitude there.
proc bin_magnitude {xs k} {
    set n [llength $xs]
    set re 0.0
    set im 0.0
    set w [expr {2.0 * acos(-1) * $k / $n}]
    set i 0
    foreach x $xs {
        set re [expr {$re + $x * cos($w * $i)}]
        set im [expr {$im - $x * sin($w * $i)}]
        incr i
    }
    expr {hypot($re, $im) / $n}
}

set flat_f {1e3 1e10}
set flat_d {2e-12 2e-12}

test noise-1.0 {FFT against a direct sum} -body {
    set re [lmap k {0 1 2 3 4 5 6 7} {expr {$k == 2 ? 1.0 : ($k == 5 ? 0.5 : 0.0)}}]
    set im [lrepeat 8 0.0]
    eye15::fft_inverse re im
    set wrong {}
    for {set n 0} {$n < 8} {incr n} {
        set expected [expr {cos(acos(-1) * $n / 2) + 0.5 * cos(5 * acos(-1) * $n / 4)}]
        if {![within [lindex $re $n] $expected 1e-12]} { lappend wrong $n }
    }
    return $wrong
} -result {}

test noise-1.1 {flat 2 pA/rtHz to 200 MHz: mean square S * band exactly, mean 0; same seed same record} -body {
    # 4096 points 1 ns apart: bins 244 kHz apart, 819 of them to 200 MHz
    set record [eye15::noise_record $flat_f $flat_d 4096 1e-9 200e6 3]
    set band [expr {819 / (4096 * 1e-9)}]
    list [within [expr {[mean_square $record] / (4e-24 * $band)}] 1 1e-9] \
        [within [expr {[tcl::mathop::+ {*}$record] / 4096}] 0 1e-20] \
        [expr {$record eq [eye15::noise_record $flat_f $flat_d 4096 1e-9 200e6 3]}] \
        [expr {$record eq [eye15::noise_record $flat_f $flat_d 4096 1e-9 200e6 4]}]
} -result {1 1 1 0}

test noise-1.2 {density rising as f^(2/3): each bin's sinusoid sqrt(2 S df), log-log interpolated, none above fmax} -body {
    set freqs {1e3 1e6 1e9}
    set densities {1e-14 1e-12 1e-10}   ;# rising as f^(2/3)
    set record [eye15::noise_record $freqs $densities 4096 1e-9 200e6 5]
    set df [expr {1.0 / 4096e-9}]
    lmap k {4 40 400 900} {
        set f [expr {$k * $df}]
        set expected [expr {$f > 200e6 ? 0.0 : 0.5 * sqrt(2.0 * (1e-14 * ($f / 1e3) ** (2.0 / 3)) ** 2 * $df)}]
        within [bin_magnitude $record $k] $expected [expr {1e-6 * max($expected, 1e-15)}]
    }
} -result {1 1 1 1}

test noise-1.3 {a density that misses the band or is not positive fails} -body {
    lmap {freqs densities} {{1e6 1e10} {1e-12 1e-12} {1e3 1e8} {1e-12 1e-12} {1e3 1e10} {1e-12 0}} {
        catch {eye15::noise_record $freqs $densities 4096 1e-9 200e6 1} message
        set message
    }
} -result {{the density covers 1e+06 to 1e+10 Hz, not the record's 2.44e+05 to 2e+08 Hz}\
    {the density covers 1e+03 to 1e+08 Hz, not the record's 2.44e+05 to 2e+08 Hz}\
    {the density holds a value that is not positive: 0}}

test noise-1.4 {the driver's usage} -body {
    list [failure $driver] [failure $driver corner tt] [failure $driver plot $scratch]
} -match glob -result {{eye15: usage*} {eye15: usage*} {eye15: usage*}}

# ---- summary ---------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
