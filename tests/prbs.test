# Tests of the PRBS7 stimulus generator and the PRBS measurement (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts prbs.tcl]
set measurer [file join $root scripts prbs_measure.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] prbs_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source $generator
source $measurer

set ui [expr {1.0 / 155.52e6}]
set t0 20e-9
set delay 1.37e-9

# ---- test procedures -----------------------------------------------------

# PRBS7 by the recurrence x[n] = x[n-6] ^ x[n-7] on a list; the seed's bit i
# is x[-1-i], bit 0 being the newest.
proc recurrence_bits {seed count} {
    set x {}
    for {set i 6} {$i >= 0} {incr i -1} {
        lappend x [expr {($seed >> $i) & 1}]
    }
    for {set n 0} {$n < $count} {incr n} {
        lappend x [expr {[lindex $x end-5] ^ [lindex $x end-6]}]
    }
    join [lrange $x 7 end] ""
}

proc run_generator {outdir args} {
    exec $::tclsh $::generator $outdir {*}$args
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

# Numbers of the PWL(...) list in a generated .spice file.
proc pwl_numbers {path} {
    set numbers {}
    foreach line [split [read_file $path] \n] {
        if {[string index $line 0] eq "+"} {
            foreach word [string range $line 1 end] {
                if {$word ne ")"} {
                    lappend numbers $word
                }
            }
        }
    }
    return $numbers
}

proc pwl_value {points t} {
    set ta -Inf
    set va [lindex $points 1]
    foreach {tb vb} $points {
        if {$t <= $tb} {
            if {$ta == -Inf} {return $vb}
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
        set ta $tb
        set va $vb
    }
    return $va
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

# Differential output +-amp for the sent bits after delay, raised-cosine edges
# of width rise centred on each edge; rising edges early and falling edges late
# by stretch/2 each, so every high run is stretch wider and every low run
# stretch narrower.
proc synth_wave {bits delay stretch {dt 20e-12} {tend ""} {amp 0.05} {rise 200e-12}} {
    set ui $::ui
    set t0 $::t0
    if {$tend eq ""} {
        set tend [expr {$t0 + ([string length $bits] + 2) * $ui}]
    }
    set pi [expr {acos(-1)}]
    set edges {}
    set level 0
    for {set k 0} {$k < [string length $bits]} {incr k} {
        set b [string index $bits $k]
        if {$b == $level} continue
        lappend edges [expr {$t0 + $k * $ui + $delay + ($b ? -0.5 : 0.5) * $stretch}] $b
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
        lappend times $t
        lappend values [expr {$amp * (2 * $x - 1)}]
    }
    list $times $values
}

proc flip_bits {bits indices} {
    foreach k $indices {
        set bits [string replace $bits $k $k [expr {![string index $bits $k]}]]
    }
    return $bits
}

proc invert {wave} {
    lassign $wave times values
    list $times [lmap v $values {expr {-$v}}]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set bits [prbs::prbs7 0x7f 508]
set info [dict create ui $ui t0 $t0 edge 2e-10 low 0 high 1e-5 score_from 254 bits $bits]

# ---- generator -----------------------------------------------------------

test gen-1.0 {PRBS7 from seed 0x7f starts with six 0s, matches the recurrence} -body {
    run_generator [file join $scratch gen] -t0 20e-9
    set sent [dict get [prbs::read_bits [file join $scratch gen prbs7.bits]] bits]
    list [string range $sent 0 23] [expr {$sent eq [recurrence_bits 0x7f 508]}] [string length $sent]
} -result {000000100000110000101000 1 508}

test gen-1.1 {period is 127 with 64 ones, i.e. maximal length} -body {
    set sent [dict get [prbs::read_bits [file join $scratch gen prbs7.bits]] bits]
    set period [string range $sent 0 126]
    set circular $period[string range $period 0 5]
    list [expr {[string range $sent 127 end] eq [string range $sent 0 end-127]}] \
        [regexp -all 1 $period] [regexp -all 0000000 $circular] [regexp -all 1111111 $circular]
} -result {1 64 0 1}

test gen-1.2 {other seeds follow the same bit order} -body {
    lmap seed {0x01 0x40 0x5a} {
        expr {[prbs::prbs7 $seed 300] eq [recurrence_bits $seed 300]}
    }
} -result {1 1 1}

test gen-1.3 {bits file holds the options} -body {
    run_generator [file join $scratch opts] -rate 1e9 -edge 1e-10 -low 1e-6 -high 2e-5 \
        -t0 1e-8 -bits 40 -score_from 10 -seed 0x33 -name case
    set read [prbs::read_bits [file join $scratch opts case.bits]]
    list [dict get $read ui] [dict get $read t0] [dict get $read edge] [dict get $read low] \
        [dict get $read high] [dict get $read score_from] \
        [expr {[dict get $read bits] eq [recurrence_bits 0x33 40]}]
} -result {1.000000000000e-09 1.000000000000e-08 1.000000000000e-10 1.000000e-06 2.000000e-05 10 1}

test gen-1.4 {spice fragment is one current source pd_a to pd_k} -body {
    set lines [split [string trim [read_file [file join $scratch opts case.spice]]] \n]
    set kinds [lsort -unique [lmap line $lines {string index $line 0}]]
    list [string match "*generated by scripts/prbs.tcl*" [lindex $lines 0]] \
        [lsearch -all -inline $lines iphoto*] [lindex $lines end] $kinds
} -result {1 {{iphoto_prbs pd_a pd_k PWL(}} {+ )} {* + i}}

test gen-1.5 {each ramp lasts one edge, centred on its bit boundary} -body {
    set sent [recurrence_bits 0x33 40]
    set expected {}
    for {set k 0} {$k < 40} {incr k} {
        set before [expr {$k == 0 ? 0 : [string index $sent $k-1]}]
        if {[string index $sent $k] != $before} {
            lappend expected $k [format %.6e [expr {$before ? 2e-5 : 1e-6}]] \
                [format %.6e [expr {$before ? 1e-6 : 2e-5}]]
        }
    }
    set points [pwl_numbers [file join $scratch opts case.spice]]
    set found {}
    set wrong {}
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        if {$va == $vb} continue
        set k [expr {round((($ta + $tb) / 2 - 1e-8) / 1e-9)}]
        lappend found $k $va $vb
        if {![within [expr {$tb - $ta}] 1e-10 1e-16]
                || ![within [expr {($ta + $tb) / 2}] [expr {1e-8 + $k * 1e-9}] 1e-16]} {
            lappend wrong $k
        }
    }
    list [expr {$found eq $expected}] $wrong [lrange $points 0 1]
} -result {1 {} {0.000000000000e+00 1.000000e-06}}

test gen-1.6 {PWL level at each bit centre is the bit, low before t0, held after} -body {
    set sent [recurrence_bits 0x33 40]
    set points [pwl_numbers [file join $scratch opts case.spice]]
    set wrong {}
    for {set k 0} {$k < 40} {incr k} {
        set expected [expr {[string index $sent $k] ? 2e-5 : 1e-6}]
        if {![within [pwl_value $points [expr {1e-8 + ($k + 0.5) * 1e-9}]] $expected 1e-12]} {
            lappend wrong $k
        }
    }
    list $wrong [within [pwl_value $points 9.9e-9] 1e-6 1e-12] \
        [within [pwl_value $points 1e-6] [expr {[string index $sent end] ? 2e-5 : 1e-6}] 1e-12]
} -result {{} 1 1}

test gen-1.7 {default ramps start 100 ps before the boundary} -body {
    set points [pwl_numbers [file join $scratch gen prbs7.spice]]
    # the first 1 is bit 6
    set boundary [expr {20e-9 + 6 * $ui}]
    list [within [lindex $points 2] [expr {$boundary - 100e-12}] 1e-16] [lindex $points 3] \
        [within [lindex $points 4] [expr {$boundary + 100e-12}] 1e-16] [lindex $points 5]
} -result {1 0.000000e+00 1 1.000000e-05}

test gen-1.8 {-cid 72 puts 72 ones, then 72 zeros, before bit -cid_at; the rest is PRBS7} -body {
    run_generator [file join $scratch cid] -t0 20e-9 -bits 300 -score_from 127 -cid 72 -cid_at 190 -name cid
    set sent [dict get [prbs::read_bits [file join $scratch cid cid.bits]] bits]
    set plain [prbs::prbs7 0x7f 300]
    list [string length $sent] [string range $sent 190 261] [string range $sent 262 333] \
        [expr {[string range $sent 0 189] eq [string range $plain 0 189]}] \
        [expr {[string range $sent 334 end] eq [string range $plain 190 end]}]
} -result [list 444 [string repeat 1 72] [string repeat 0 72] 1 1]

test gen-2.0 {bad options fail with one line on stderr} -body {
    set out [file join $scratch bad]
    set results {}
    foreach options {
        {-seed 0} {-seed 128} {-seed abc} {-bits 1.5} {-foo 1} {-rate x} {-edge 6.5e-9}
        {-edge 0} {-score_from 508} {-bits 100} {-high} {-low nan} {-name a/b}
        {-cid -1} {-cid 2.5} {-cid_at 509}
    } {
        set message [failure $::generator $out {*}$options]
        lappend results [expr {[string match "prbs.tcl: *" $message]
            && [llength [split $message \n]] == 1}]
    }
    lappend results [string match "prbs.tcl: usage*" [failure $::generator]]
    list [lsort -unique $results] [file exists [file join $out prbs7.bits]]
} -result {1 0}

# ---- measurement on synthetic waveforms -----------------------------------

test measure-1.0 {clean eye: no errors, delay found, swing and dcd} -body {
    set figures [prbs::measure [synth_wave $bits $delay 0] $info]
    dict with figures {}
    list $bit_errors [within $delay_ns [expr {$delay * 1e9}] [expr {$ui / 50 * 1e9}]] \
        $scored_bits [within $swing_mv 100 0.5] [expr {$dcd_pct < 0.5}]
} -result {0 1 254 1 1}

test measure-1.1 {delay of several UI is found} -body {
    set figures [prbs::measure [synth_wave $bits 23.6e-9 0] $info]
    list [dict get $figures bit_errors] \
        [within [dict get $figures delay_ns] 23.6 [expr {$ui / 50 * 1e9}]]
} -result {0 1}

test measure-1.2 {find_delay alone} -body {
    lassign [synth_wave $bits 4.1e-9 0] times values
    within [prbs::find_delay $times $values $info] 4.1e-9 [expr {$ui / 50}]
} -result 1

test measure-2.0 {isolated highs 10 % UI wider: dcd 10 % UI} -body {
    set high10 [dict get [prbs::measure [synth_wave $bits $delay [expr {0.1 * $ui}]] $info] dcd_pct]
    within $high10 10 0.5
} -result 1

test measure-2.1 {isolated lows 10 % UI wider: same magnitude} -body {
    set low10 [dict get [prbs::measure [synth_wave $bits $delay [expr {-0.1 * $ui}]] $info] dcd_pct]
    list [within $low10 10 0.5] [within $low10 $high10 0.3]
} -result {1 1}

test measure-2.2 {twice the stretch, twice the dcd} -body {
    set figures [prbs::measure [synth_wave $bits $delay [expr {0.2 * $ui}]] $info]
    list [within [dict get $figures dcd_pct] 20 0.5] \
        [within [expr {[dict get $figures dcd_pct] / $high10}] 2 0.1] [dict get $figures bit_errors] \
        [within [dict get $figures delay_ns] [expr {$delay * 1e9}] [expr {$ui / 50 * 1e9}]]
} -result {1 1 0 1}

test measure-2.3 {dcd alone, slicing at 0 V} -body {
    lassign [synth_wave $bits 2e-9 [expr {0.06 * $ui}]] times values
    within [prbs::dcd $times $values $info 2e-9 0.0] 6 0.05
} -result 1

test measure-2.4 {dead output: large dcd, all pulses counted missing} -body {
    set flat [list {0 1e-5} {0.0 0.0}]
    prbs::dcd {*}$flat $info 0.0 0.0
} -result 50.0

test measure-3.0 {7 flipped bits in the scored window: exactly 7 errors} -body {
    set flips {255 280 301 333 390 444 506}
    set figures [prbs::measure [synth_wave [flip_bits $bits $flips] $delay 0] $info]
    list [dict get $figures bit_errors] [dict get $figures scored_bits]
} -result {7 254}

test measure-3.1 {flips before score_from are not counted} -body {
    set flips {20 100 170 200 253 300 400}
    dict get [prbs::measure [synth_wave [flip_bits $bits $flips] $delay 0] $info] bit_errors
} -result 2

test measure-3.2 {count_errors at a given delay and level} -body {
    lassign [synth_wave [flip_bits $bits {260 261 262}] 3e-9 0] times values
    prbs::count_errors $times $values $info 3e-9 0.0
} -match glob -result {errors 3 scored 254 swing *}

test measure-3.3 {inverted output counts as errors, negative swing} -body {
    set inverted [invert [synth_wave $bits $delay 0]]
    set figures [prbs::measure $inverted $info]
    set counted [prbs::count_errors {*}$inverted $info $delay 0.0]
    list [expr {[dict get $figures bit_errors] > 254 / 4}] [dict get $counted errors] \
        [within [dict get $counted swing] -0.1 1e-3]
} -result {1 254 1}

test measure-3.4 {scoring stops at the last bit centre inside the waveform} -body {
    set tend [expr {$t0 + 400 * $ui}]
    set figures [prbs::measure [synth_wave $bits $delay 0 20e-12 $tend] $info]
    # bit 399 centre is at 399.5 UI + delay < 400 UI, bit 400 is beyond
    list [dict get $figures bit_errors] [dict get $figures scored_bits] \
        [expr {[dict get $figures dcd_pct] < 0.5}]
} -result {0 146 1}

test measure-3.5 {output settling before score_from does not move the slicing level} -body {
    lassign [synth_wave $bits $delay 0] times values
    set settled [expr {$t0 + 254 * $ui}]
    set values [lmap t $times v $values {expr {$t < $settled ? $v + 0.2 : $v}}]
    set figures [prbs::measure [list $times $values] $info]
    list [dict get $figures bit_errors] [expr {[dict get $figures dcd_pct] < 0.5}]
} -result {0 1}

# ---- creep across long runs --------------------------------------------------

# PRBS7 with a run of n1 ones and then n0 zeros (or the zeros first) put where the
# neighbours end the runs, so each run is exactly as inserted; returns {bits first_bit}.
proc long_run_bits {n1 n0 {zeros_first 0}} {
    set plain [prbs::prbs7 0x7f 508]
    if {$zeros_first} {
        set runs [string repeat 0 $n0][string repeat 1 $n1]
        set edge 10
    } else {
        set runs [string repeat 1 $n1][string repeat 0 $n0]
        set edge 01
    }
    for {set k 300} {[string range $plain $k-1 $k] ne $edge} {incr k} {}
    list "[string range $plain 0 $k-1]$runs[string range $plain $k end]" $k
}

# The wave plus a ramp of rate V per UI from the start of bit first to the end of bit last, after delay.
proc add_ramp {wave first last rate delay} {
    lassign $wave times values
    set ts [expr {$::t0 + $first * $::ui + $delay}]
    set te [expr {$::t0 + ($last + 1) * $::ui + $delay}]
    set out {}
    foreach t $times v $values {
        if {$t >= $ts && $t <= $te} {
            set v [expr {$v + $rate * ($t - $ts) / $::ui}]
        }
        lappend out $v
    }
    list $times $out
}

# Figures of a wave with 40 ones then 30 zeros; rate1 on the ones, rate0 on the zeros (V/UI).
proc creep_case {rate1 rate0 {zeros_first 0}} {
    lassign [long_run_bits 40 30 $zeros_first] cidbits k
    set info [dict create ui $::ui t0 $::t0 edge 2e-10 low 0 high 1e-5 score_from 254 bits $cidbits]
    set ones [expr {$zeros_first ? $k + 30 : $k}]
    set zeros [expr {$zeros_first ? $k : $k + 40}]
    set wave [synth_wave $cidbits $::delay 0]
    set wave [add_ramp $wave $ones [expr {$ones + 39}] $rate1 $::delay]
    set wave [add_ramp $wave $zeros [expr {$zeros + 29}] $rate0 $::delay]
    prbs::measure $wave $info
}

test creep-1.0 {ones creeping up 0.2 mV a bit: 37 bits from bit 2 to the last, 7.4 % of 100 mV} -body {
    set figures [creep_case 2e-4 0]
    dict with figures {}
    list [within $creep_pct 7.4 0.3] [within $creep_signed_pct 7.4 0.3] $long_runs $bit_errors
} -result {1 1 2 0}

test creep-1.1 {twice the rate, twice the creep} -body {
    set double [dict get [creep_case 4e-4 0] creep_pct]
    within [expr {$double / [dict get [creep_case 2e-4 0] creep_pct]}] 2 0.05
} -result 1

test creep-1.2 {the larger run's creep is taken whichever run comes first} -body {
    # zeros creeping down 0.3 mV a bit over 27 bits: 8.1 %; ones 0.1 mV over 37: 3.7 %
    set ones_first [dict get [creep_case 1e-4 -3e-4] creep_pct]
    set zeros_first [dict get [creep_case 1e-4 -3e-4 1] creep_pct]
    set ones_larger [dict get [creep_case 3e-4 -1e-4 1] creep_pct]
    list [within $ones_first 8.1 0.3] [within $zeros_first 8.1 0.3] [within $ones_larger 11.1 0.4]
} -result {1 1 1}

test creep-1.3 {a move towards the slicer is negative, its magnitude the row's figure} -body {
    set figures [creep_case -2e-4 0]
    list [within [dict get $figures creep_signed_pct] -7.4 0.3] [within [dict get $figures creep_pct] 7.4 0.3]
} -result {1 1}

test creep-1.4 {plain PRBS7 has no run of 16: no creep figure} -body {
    dict exists [prbs::measure [synth_wave $bits $delay 0] $info] creep_pct
} -result 0

test creep-2.0 {zero swing has no scale and fails} -body {
    lassign [long_run_bits 40 30] cidbits k
    set cidinfo [dict create ui $ui t0 $t0 edge 2e-10 low 0 high 1e-5 score_from 254 bits $cidbits]
    prbs::creep {0 1e-5} {0.0 0.0} $cidinfo 0.0 0.0
} -returnCodes error -result {zero swing: creep has no scale}

test measure-4.0 {parse_wave skips a header, ignores extra columns} -body {
    prbs::parse_wave "time v(out)\n 1e-9  2e-3  7 8\n\n2e-9\t-3e-3\n"
} -result {{1e-9 2e-9} {0.002 -0.003}}

test measure-4.1 {parse_wave errors} -body {
    lmap text {
        "1e-9 1\n1e-9 2\n" "1e-9 1\nv(out) 2\n" "1e-9 1\n2e-9 nan\n" "time v\n1e-9 1\n"
        "" "1e-9 1\n2e-9 1e-3x\n" "1e-9 1\n2e-9\n"
    } {
        catch {prbs::parse_wave $text} message
        set message
    }
} -result {{line 2: time 1e-9 does not increase} {line 2 is not time and value: v(out) 2}\
    {line 2 holds a value that is not finite} {fewer than 2 samples} {no samples}\
    {line 2 is not time and value: 2e-9 1e-3x} {line 2 is not time and value: 2e-9}}

test measure-4.2 {parse_bits errors} -body {
    set good "ui 1e-9\nt0 0\nedge 1e-10\nlow 0\nhigh 1\nscore_from 2\nbits 0101\n"
    lmap {from to} {ui\ 1e-9 ui\ 0 bits\ 0101 bits\ 01x1 score_from\ 2 score_from\ 4
            bits\ 0101 bits\ 0111 edge\ 1e-10 edge\ fast} {
        catch {prbs::parse_bits [string map [list $from $to] $good]} message
        set message
    }
} -result {{ui 0 must be positive} {bits must be a string of 0 and 1}\
    {score_from 4 must index a bit (0 to 3)} {the scored bits must hold both 0s and 1s}\
    {edge fast is not a number}}

# ---- the script on files ----------------------------------------------------

test script-1.0 {end to end: wrdata file and generated bits} -body {
    run_generator [file join $scratch run] -t0 $t0
    lassign [synth_wave $bits $delay [expr {0.1 * $ui}]] times values
    set text "time v(outp)-v(outn)\n"
    foreach t $times v $values {
        append text [format " %.8e  %.8e \n" $t $v]
    }
    write_file [file join $scratch run wave.txt] $text
    set out [exec $tclsh $measurer [file join $scratch run wave.txt] [file join $scratch run prbs7.bits]]
    set names [lmap line [split $out \n] {lindex $line 0}]
    set forms [lsort -unique [lmap line [split $out \n] {
        regexp {^[a-z_]+ = -?[0-9.]+$} $line
    }]]
    array set figure [string map {" = " " "} $out]
    list $names $forms $figure(bit_errors) [within $figure(dcd_pct) 10 0.5] $figure(scored_bits)
} -result {{bit_errors dcd_pct delay_ns scored_bits swing_mv} 1 0 1 254}

test script-1.1 {tiny case file} -body {
    exec $tclsh $measurer [file join $cases good.txt] [file join $cases case.bits]
} -match glob -result "bit_errors = 0\n*scored_bits = 20\nswing_mv = 100.000"

test script-2.0 {missing wave file} -body {
    failure $measurer [file join $scratch none.txt] [file join $cases case.bits]
} -match glob -result {prbs_measure.tcl: *none.txt: cannot read *}

test script-2.1 {missing bits file} -body {
    failure $measurer [file join $cases good.txt] [file join $scratch none.bits]
} -match glob -result {prbs_measure.tcl: *none.bits: cannot read *}

test script-2.2 {garbled line} -body {
    failure $measurer [file join $cases garbled.txt] [file join $cases case.bits]
} -match glob -result {*garbled.txt: line 7 is not time and value:*}

test script-2.3 {time not increasing} -body {
    failure $measurer [file join $cases nonincreasing.txt] [file join $cases case.bits]
} -match glob -result {*nonincreasing.txt: line 7: time * does not increase}

test script-2.4 {bits file without ui} -body {
    failure $measurer [file join $cases good.txt] [file join $cases noui.bits]
} -match glob -result {*noui.bits: no 'ui' line}

test script-2.5 {waveform ends before the centre of bit score_from + 10} -body {
    failure $measurer [file join $cases short.txt] [file join $cases case.bits]
} -match glob -result {*waveform ends at 1.000000e-08 s, before the centre of bit 14 at 1.550000e-08 s}

test script-2.6 {empty and one-sample waveforms} -body {
    list [failure $measurer [write_file [file join $scratch empty.txt] ""] [file join $cases case.bits]] \
        [failure $measurer [write_file [file join $scratch one.txt] "0 1\n"] [file join $cases case.bits]]
} -match glob -result {{*empty.txt: no samples} {*one.txt: fewer than 2 samples}}

test script-2.7 {wrong argument count} -body {
    failure $measurer [file join $cases good.txt]
} -match glob -result {prbs_measure.tcl: usage*}

# ---- summary ---------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
