# The lowest step's overload from signoff sim's result lines of the gain_prbs bench at several amplitudes: per
# corner, the largest PRBS7 amplitude taken with every smaller one (0 errors, DCD <= 5 % UI, oxide <= 1.98 V).

namespace eval overload {
    # figure, largest value taken
    variable limits {bit_errors 0 dcd_pct 5 oxide_max_v 1.98}
    variable bench gain_prbs
}

proc overload::is_number {x} {
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < Inf}} finite] && $finite}
}

# "gain_prbs CORNER k=v ...: fig=value, fig=value" -> dict corner, figures; "" for a line of another kind
proc overload::parse_line {line} {
    variable bench
    if {![string match "$bench *" $line]} {
        return ""
    }
    if {![regexp "^$bench (\\S+)( \[^:\]*)?: (.*)\$" $line -> corner settings body]} {
        error "not a result line: [string range $line 0 60]"
    }
    set figures {}
    foreach item [split $body ,] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> name value]} {
            error "not name=value: '[string trim $item]' in: [string range $line 0 60]"
        }
        dict set figures $name $value
    }
    dict create corner $corner figures $figures
}

# result lines -> dict corner -> list of {ipp_ua taken reason}, by increasing amplitude
proc overload::collect {text} {
    variable limits
    variable bench
    set runs {}
    foreach line [split $text \n] {
        set result [parse_line $line]
        if {$result eq ""} continue
        set figures [dict get $result figures]
        if {![dict exists $figures ipp_ua] || ![is_number [dict get $figures ipp_ua]]} {
            error "a result line without a numeric ipp_ua: [string range $line 0 60]"
        }
        set taken 1
        set reason ""
        dict for {name limit} $limits {
            if {![dict exists $figures $name]} {
                set taken 0
                lappend reason "no $name"
            } elseif {![is_number [dict get $figures $name]]} {
                set taken 0
                lappend reason "$name [dict get $figures $name]"
            } elseif {[dict get $figures $name] > $limit} {
                set taken 0
                lappend reason "$name [dict get $figures $name]"
            }
        }
        dict lappend runs [dict get $result corner] [list [dict get $figures ipp_ua] $taken [join $reason {, }]]
    }
    if {![dict size $runs]} {
        error "no $bench result lines"
    }
    dict map {corner list} $runs {lsort -real -index 0 $list}
}

# every corner holds a run at every amplitude (uA): a crashed run prints no result line
proc overload::check_ladder {runs corners amplitudes} {
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            error "no result lines at $corner"
        }
        foreach ipp $amplitudes {
            set present 0
            foreach run [dict get $runs $corner] {
                if {abs([lindex $run 0] - $ipp) <= 1e-6 * abs($ipp)} {
                    set present 1
                }
            }
            if {!$present} {
                error "no result line at $corner for $ipp uA"
            }
        }
    }
}

# per corner: the largest amplitude taken with every smaller one, 0 when the smallest was not taken
proc overload::largest {runs} {
    dict map {corner list} $runs {
        set best 0
        foreach run $list {
            lassign $run ipp taken
            if {!$taken} break
            set best $ipp
        }
        set best
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "gain_overload.tcl: usage: tclsh scripts/gain_overload.tcl SIGNOFF_SIM_LOG CORNERS AMPLITUDES_UA (comma lists)"
        exit 1
    }
    lassign $argv log corners amplitudes
    if {[catch {
        set f [open $log r]
        set runs [overload::collect [read $f]]
        close $f
        overload::check_ladder $runs [split $corners ,] [split $amplitudes ,]
    } message]} {
        puts stderr "gain_overload.tcl: $message"
        exit 1
    }
    dict for {corner list} $runs {
        foreach run $list {
            lassign $run ipp taken reason
            puts [format "%-8s %7s uA  %s" $corner $ipp [expr {$taken ? "taken" : "not taken: $reason"}]]
        }
    }
    dict for {corner best} [overload::largest $runs] {
        puts "largest_ua_$corner = $best"
    }
}
