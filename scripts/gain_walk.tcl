# KOTIA gain walk (a signoff command bench): the gain_steps block fixture's dark Zt per step, then the whole TIA
# with the pump running walking the word down and back up (benches/gain_walk.sp), each step's 1 MHz tone against
# the fixture's Zt, the returned top step, the offset per step and the gate lines' dips after each switch.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tone_fit.tcl]
source [file join $root scripts run_deck.tcl]

namespace eval gain_walk {
    # The walk's timing, as benches/gain_walk.sp drives the word (us): step s (0..7) from down_start(s) on the way
    # down, 3 us a step (2 us for the line's dip to fall to a few mV, then the tone) but 6 us at step 4, where the
    # raised load moves the input's level and the tracking loop re-centres; back up a step every 0.5 us from 27 us,
    # but 5 us after the load goes off (step 3); the top step again from 34.5 to 37 us. The tone runs on the way down and at the returned top step: each window is
    # the last microsecond of its step.
    variable down_start {0 3 6 9 12 18 21 24}
    variable down_end 27
    variable up {{27 6} {27.5 5} {28 4} {28.5 3} {33.5 2} {34 1} {34.5 0}}
    variable walk_end 37
    variable t_tone 1.0
    variable tone_amp 0.2e-6
    variable tone_hz 1e6
    variable steps 8
}

# The 14 switches in seconds: {time step_after window_end settled_span}, the settled level the mean of the window's
# last settled_span.
proc gain_walk::switches {} {
    variable down_start; variable down_end; variable up; variable walk_end; variable t_tone; variable steps
    set result {}
    for {set s 1} {$s < $steps} {incr s} {
        set end [expr {$s < $steps - 1 ? [lindex $down_start $s+1] : $down_end}]
        lappend result [list [expr {[lindex $down_start $s]*1e-6}] $s [expr {$end*1e-6}] [expr {$t_tone*1e-6}]]
    }
    for {set j 0} {$j < [llength $up]} {incr j} {
        lassign [lindex $up $j] t s
        set end [expr {$j < [llength $up] - 1 ? [lindex $up $j+1 0] : $walk_end}]
        set span [expr {$s == 0 ? $t_tone : min($t_tone, ($end - $t)/2.0)}]
        lappend result [list [expr {$t*1e-6}] $s [expr {$end*1e-6}] [expr {$span*1e-6}]]
    }
    return $result
}

# The tone windows in seconds: {step from to}, the last microsecond of each step down and of the returned top step.
proc gain_walk::tone_windows {} {
    variable down_start; variable down_end; variable walk_end; variable t_tone; variable steps
    set result {}
    for {set s 0} {$s < $steps} {incr s} {
        set end [expr {$s < $steps - 1 ? [lindex $down_start $s+1] : $down_end}]
        lappend result [list $s [expr {($end - $t_tone)*1e-6}] [expr {$end*1e-6}]]
    }
    lappend result [list 0 [expr {($walk_end - $t_tone)*1e-6}] [expr {$walk_end*1e-6}]]
    return $result
}

# Trapezoid mean of a wave over from..to, the ends interpolated.
proc gain_walk::mean {times values from to} {
    if {$from >= $to} { error "empty window $from..$to" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from..$to outside the wave's [lindex $times 0]..[lindex $times end]"
    }
    set area 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            set slope [expr {($v - $previous_v)/($t - $previous_t)}]
            set va [expr {$previous_v + $slope*($a - $previous_t)}]
            set vb [expr {$previous_v + $slope*($b - $previous_t)}]
            set area [expr {$area + ($va + $vb)/2.0*($b - $a)}]
        }
        set previous_t $t; set previous_v $v
    }
    return [expr {$area/($to - $from)}]
}

# After a switch at t0, against the level at the window's end (the mean of its last SETTLED_SPAN): the largest
# departure (a magnitude) and the time after t0 of the last sample further than TOLERANCE from that level (0 if
# none). Returns {departure settle_time}.
proc gain_walk::settling {times values t0 t_end settled_span tolerance} {
    set level [mean $times $values [expr {$t_end - $settled_span}] $t_end]
    set departure 0.0
    set last 0.0
    set count 0
    foreach t $times v $values {
        if {$t < $t0 || $t > $t_end} continue
        incr count
        set d [expr {abs($v - $level)}]
        if {$d > $departure} { set departure $d }
        if {$d > $tolerance} { set last [expr {$t - $t0}] }
    }
    if {$count < 4} { error "$count samples between $t0 and $t_end" }
    return [list $departure $last]
}

# Zt of each tone window in kOhm: the 1 MHz tone's amplitude over the input's (0.2 uA x 2^step), fitted with the
# window's mean and trend. Returns a list of {step kohm offset_v}.
proc gain_walk::window_zt {times values} {
    variable tone_amp; variable tone_hz
    set result {}
    foreach window [tone_windows] {
        lassign $window s from to
        lassign [lindex [tone_fit::fit $times $values $from $to [list $tone_hz]] 0] sine cosine
        set kohm [expr {hypot($sine, $cosine)/($tone_amp*(2**$s))/1000}]
        lappend result [list $s $kohm [mean $times $values $from $to]]
    }
    return $result
}

proc gain_walk::figure {name value} { puts [format "%s = %.6g" $name $value] }

proc gain_walk::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set (run it from signoff)" }
    }
    variable steps
    cd $env(SIGNOFF_DIR)
    # 1. the block fixture: each step's dark Zt at 1 MHz from its .ac at a true DC point (its light and Tian's runs left out)
    set fixture [run_deck::run "gain walk" steps gain_steps.sp {} {} {{^set full = 1$} {set full = 0}}]
    for {set s 0} {$s < $steps} {incr s} {
        set zt_fixture($s) [run_deck::one "gain walk" $fixture zt_dark_s${s}_kohm]
    }
    # 2. the whole TIA walking the word
    set walk [run_deck::run "gain walk" walk gain_walk.sp {} {walk_vdiff.dat walk_line.dat walk_gate.dat}]
    foreach key {vpump_min_v headroom_min_v oxide_max_v} {
        figure $key [run_deck::one "gain walk" $walk $key]
    }
    lassign [tone_fit::read_wave walk_vdiff.dat] times values
    set worst_pct 0.0
    set offset_mv 0.0
    set zts [window_zt $times $values]
    foreach entry [lrange $zts 0 end-1] {
        lassign $entry s kohm offset
        figure walk_zt_s${s}_kohm $kohm
        set pct [expr {100*abs($kohm/$zt_fixture($s) - 1)}]
        figure walk_vs_steps_s${s}_pct $pct
        set worst_pct [expr {max($worst_pct, $pct)}]
        set offset_mv [expr {max($offset_mv, 1000*abs($offset))}]
    }
    lassign [lindex $zts end] s returned offset
    set offset_mv [expr {max($offset_mv, 1000*abs($offset))}]
    figure walk_vs_steps_pct $worst_pct
    figure returned_top_kohm $returned
    figure returned_top_pct [expr {100*abs($returned/[lindex $zts 0 1] - 1)}]
    figure offset_max_mv $offset_mv
    # 3. the gate lines after each switch, against fb: the largest dip from the level at the end of the step. How
    # long the line takes to come within 2 mV is not printed: at the largest steps it is longer than the walk's
    # steps (3-4 us at ss_hot, and the tracking loop's re-centring after the load switches takes longer still).
    foreach {wave name} {walk_line.dat line walk_gate.dat gate} {
        lassign [tone_fit::read_wave $wave] times values
        set dip 0.0
        foreach switch [switches] {
            lassign $switch t0 s t_end span
            set dip [expr {max($dip, [lindex [settling $times $values $t0 $t_end $span 2e-3] 0])}]
        }
        figure ${name}_dip_mv [expr {1000*$dip}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gain_walk::main} message]} { puts stderr "gain walk: $message"; exit 1 }
}
