# Overload figures from the overload bench's waveform: the PRBS figures through the strong light, and the
# recovery, the time from the end of the strong light to the end of the last bit decoded wrongly at 10 uA p-p.
source [file join [file dirname [info script]] prbs_measure.tcl]

# Bits from score_from 0 sliced at the level and delay read over the recovery's settled second period.
proc prbs::recovery {wave bitsinfo} {
    lassign $wave times values
    set settled [dict replace $bitsinfo score_from 127]
    # the slicing level and delay come from the settled period: the waveform must reach into it
    set needed [expr {[dict get $bitsinfo t0] + 137.5 * [dict get $bitsinfo ui]}]
    if {[string length [dict get $bitsinfo bits]] < 138 || [lindex $times end] < $needed} {
        error [format "the recovery needs its settled period: waveform ends at %.6e s, bit 137's centre is at %.6e s" \
            [lindex $times end] $needed]
    }
    set delay [find_delay $times $values $settled]
    set level [slice_level $times $values $settled $delay]
    dict with bitsinfo {}
    set last_wrong -1
    set errors 0
    for {set k 0} {$k < [string length $bits]} {incr k} {
        set t [expr {$t0 + ($k + 0.5) * $ui + $delay}]
        if {$t > [lindex $times end]} break
        if {([value_at $times $values $t] > $level) != [string index $bits $k]} {
            set last_wrong $k
            incr errors
        }
    }
    set settled_errors [dict get [count_errors $times $values $settled $delay $level] errors]
    dict create recovery_ns [format %.2f [expr {($last_wrong + 1) * $ui * 1e9}]] \
        recovery_wrong_bits $errors settled_bit_errors $settled_errors
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "overload_measure.tcl: usage: tclsh scripts/overload_measure.tcl WAVEFILE OVERLOAD_BITS RECOVERY_BITS"
        exit 1
    }
    if {[catch {
        set wave [prbs::read_wave [lindex $argv 0]]
        set strong [prbs::measure $wave [prbs::read_bits [lindex $argv 1]]]
        set back [prbs::recovery $wave [prbs::read_bits [lindex $argv 2]]]
    } message]} {
        puts stderr "overload_measure.tcl: $message"
        exit 1
    }
    foreach name {bit_errors dcd_pct swing_mv} {
        puts "overload_$name = [dict get $strong $name]"
    }
    dict for {name value} $back {
        puts "$name = $value"
    }
}
