# PRBS7 (x^7 + x^6 + 1) photocurrent stimulus: writes an ngspice PWL current
# source OUTDIR/NAME.spice and the sent bits OUTDIR/NAME.bits for prbs_measure.tcl.
# -cid N inserts N consecutive ones, then N zeros, before bit -cid_at (SDH/SONET's CID test).
# -order 15 gives PRBS15 (x^15 + x^14 + 1) instead, seed 0x7fff unless given.

namespace eval prbs {
    variable defaults {
        -seed 0x7f -bits 508 -rate 155.52e6 -edge 200e-12 -low 0 -high 10e-6
        -t0 4e-6 -score_from 254 -name prbs7 -cid 0 -cid_at 0
    }
    variable pairs_per_line 8
}

# Fibonacci LFSR of x^order + x^(order-1) + 1, state = last order bits sent, bit 0 the newest; the bit sent
# is x[n] = x[n-order+1] ^ x[n-order], so PRBS7's seed 0x7f starts 000000100000110...
proc prbs::lfsr {order seed count} {
    set state $seed
    set mask [expr {(1 << $order) - 1}]
    set bits ""
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> ($order - 1)) ^ ($state >> ($order - 2))) & 1}]
        set state [expr {(($state << 1) | $bit) & $mask}]
        append bits $bit
    }
    return $bits
}
proc prbs::prbs7 {seed count} { lfsr 7 $seed $count }
proc prbs::prbs15 {seed count} { lfsr 15 $seed $count }

# -order is taken out before the other options, so PRBS7's files read as they
# did before there was one -> {order other-options}
proc prbs::take_order {arglist} {
    if {[llength $arglist] % 2} {
        return [list 7 $arglist] ;# parse_options reports the missing value
    }
    set order 7
    set rest {}
    foreach {key value} $arglist {
        if {$key ne "-order"} {
            lappend rest $key $value
        } elseif {$value ni {7 15}} {
            error "-order $value must be 7 or 15"
        } else {
            set order $value
        }
    }
    list $order $rest
}

proc prbs::is_number {x} {
    # rejects NaN and Inf, which expr cannot use or ngspice cannot read
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < Inf}} finite] && $finite}
}

proc prbs::parse_options {arglist {order 7}} {
    variable defaults
    if {[llength $arglist] % 2} {
        error "option [lindex $arglist end] has no value"
    }
    set opts $defaults
    if {$order == 15} {
        dict set opts -seed 0x7fff
    }
    foreach {key value} $arglist {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set opts $key $value
    }
    dict with opts {}
    foreach key {-seed -bits -score_from -cid -cid_at} {
        if {![string is entier -strict [dict get $opts $key]]} {
            error "$key [dict get $opts $key] is not an integer"
        }
    }
    foreach key {-rate -edge -low -high -t0} {
        if {![is_number [dict get $opts $key]]} {
            error "$key [dict get $opts $key] is not a number"
        }
    }
    if {$order == 7 && (${-seed} < 1 || ${-seed} > 0x7f)} {
        error "-seed ${-seed} must be a nonzero 7-bit state (1 to 0x7f)"
    }
    if {$order == 15 && (${-seed} < 1 || ${-seed} > 0x7fff)} {
        error "-seed ${-seed} must be a nonzero 15-bit state (1 to 0x7fff)"
    }
    if {${-bits} < 1} {
        error "-bits ${-bits} must be at least 1"
    }
    if {${-rate} <= 0} {
        error "-rate ${-rate} must be positive"
    }
    set ui [expr {1.0 / ${-rate}}]
    if {${-edge} <= 0 || ${-edge} >= $ui} {
        error "-edge ${-edge} must be above 0 and below the UI [format %.6e $ui]"
    }
    if {${-t0} < ${-edge} / 2.0} {
        error "-t0 ${-t0} must be at least half the edge, the first ramp starts edge/2 early"
    }
    if {${-cid} < 0} {
        error "-cid ${-cid} must not be negative"
    }
    if {${-cid_at} < 0 || ${-cid_at} > ${-bits}} {
        error "-cid_at ${-cid_at} must be from 0 to -bits (${-bits})"
    }
    if {${-score_from} < 0 || ${-score_from} >= ${-bits}} {
        error "-score_from ${-score_from} must be from 0 to -bits - 1 ([expr {${-bits} - 1}])"
    }
    if {![regexp {^[A-Za-z0-9_.+-]+$} ${-name}]} {
        error "-name '${-name}' must be a plain file name"
    }
    if {$order != 7} {
        dict set opts -order $order
    }
    return $opts
}

# Time-value pairs: low before t0, a linear ramp of edge centred on each bit
# boundary where the level changes, last level held to the end.
proc prbs::pwl_points {bits t0 ui edge low high} {
    set half [expr {$edge / 2.0}]
    set level $low
    set points {}
    for {set k 0} {$k < [string length $bits]} {incr k} {
        set next [expr {[string index $bits $k] ? $high : $low}]
        if {$next == $level} continue
        set boundary [expr {$t0 + $k * $ui}]
        lappend points [expr {$boundary - $half}] $level [expr {$boundary + $half}] $next
        set level $next
    }
    if {$points eq {} || [lindex $points 0] > 0} {
        set points [linsert $points 0 0.0 $low]
    }
    set end [expr {$t0 + [string length $bits] * $ui}]
    if {$end > [lindex $points end-1]} {
        lappend points $end $level
    }
    return $points
}

proc prbs::order_of {opts} {
    expr {[dict exists $opts -order] ? [dict get $opts -order] : 7}
}

proc prbs::spice_text {points options} {
    variable pairs_per_line
    set text "* PRBS[order_of $options] photocurrent, generated by scripts/prbs.tcl $options\n"
    append text "* positive current flows pd_a -> source -> pd_k, i.e. drawn out of pd_a\n"
    append text "iphoto_prbs pd_a pd_k PWL(\n"
    set line "+"
    set count 0
    foreach {t v} $points {
        append line [format " %.12e %.6e" $t $v]
        if {[incr count] == $pairs_per_line} {
            append text $line \n
            set line "+"
            set count 0
        }
    }
    if {$count} {
        append text $line \n
    }
    append text "+ )\n"
}

proc prbs::bits_text {bits opts} {
    dict with opts {}
    set ui [expr {1.0 / ${-rate}}]
    set text "# PRBS[order_of $opts] sent bits, generated by scripts/prbs.tcl $opts\n"
    append text [format "ui %.12e\n" $ui]
    append text [format "t0 %.12e\n" ${-t0}]
    append text [format "edge %.12e\n" ${-edge}]
    append text [format "low %.6e\n" ${-low}]
    append text [format "high %.6e\n" ${-high}]
    append text "score_from ${-score_from}\n"
    append text "bits $bits\n"
}

proc prbs::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc prbs::generate {outdir arglist} {
    lassign [take_order $arglist] order arglist
    set opts [parse_options $arglist $order]
    dict with opts {}
    set ui [expr {1.0 / ${-rate}}]
    set bits [prbs$order ${-seed} ${-bits}]
    if {${-cid}} {
        set run [string repeat 1 ${-cid}][string repeat 0 ${-cid}]
        set bits [string range $bits 0 ${-cid_at}-1]$run[string range $bits ${-cid_at} end]
    }
    set points [pwl_points $bits ${-t0} $ui ${-edge} ${-low} ${-high}]
    file mkdir $outdir
    write_file [file join $outdir ${-name}.spice] [spice_text $points $opts]
    write_file [file join $outdir ${-name}.bits] [bits_text $bits $opts]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "prbs.tcl: usage: tclsh scripts/prbs.tcl OUTDIR ?-option value ...?"
        exit 1
    }
    if {[catch {prbs::generate [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "prbs.tcl: $message"
        exit 1
    }
}
