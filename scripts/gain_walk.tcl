# KOTIA gain walk (a signoff command bench): the gain_steps block fixture's dark Zt per step, then the whole TIA
# with the pump running walking the word down and back up (benches/gain_walk.sp), each step's 1 MHz tone against
# the fixture's Zt, the returned top step, the offset per step and the gate lines' dips after each switch.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tone_fit.tcl]
source [file join $root scripts run_deck.tcl]

namespace eval gain_walk {
    # The walk's timing (us), by mode: step s (0..7) from down_start(s) on the way down, then the steps back up
    # as {start step}, the top step again until walk_end. tone: whether the 1 MHz tone runs on the way down and at
    # the returned top step, each tone window the last microsecond of its step.
    # walk (the sign-off's): 3 us a step down (2 us for the line's dip to fall to a few mV, then the tone) but 6 us
    # at step 4, where the raised load moves the input's level and the tracking loop re-centres; back up a step
    # every 0.5 us from 27 us, but 5 us after the load goes off (step 3); the top step again from 34.5 to 37 us.
    # settle (make gain-settle): dark, 10 us after every switch, so that each settles before the next one.
    variable timings {
        walk {down_start {0 3 6 9 12 18 21 24} down_end 27
              up {{27 6} {27.5 5} {28 4} {28.5 3} {33.5 2} {34 1} {34.5 0}} walk_end 37 tone 1}
        settle {down_start {0 10 20 30 40 50 60 70} down_end 80
                up {{80 6} {90 5} {100 4} {110 3} {120 2} {130 1} {140 0}} walk_end 150 tone 0}
    }
    variable t_tone 1.0
    variable tone_amp 0.2e-6
    variable tone_hz 1e6
    variable steps 8
    variable settle_tolerance 2e-3
}

# Sets the walk's timing variables from one of the timings.
proc gain_walk::use_timing {mode} {
    variable timings
    if {![dict exists $timings $mode]} { error "no timing '$mode' (walk or settle)" }
    dict for {key value} [dict get $timings $mode] { variable $key; set $key $value }
}
gain_walk::use_timing walk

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

# The deck's drive (benches/gain_walk.sp includes it): the word bits from logic drivers through 1 kOhm with 1 ns
# edges, bit k low from the k-th switch down until the walk up reaches step k - 1; and the tone's amplitude factor,
# 2^step on the way down and 1 at the returned top step, 0 on the way up (or everywhere without the tone). Times
# are in us.
proc gain_walk::drive_text {} {
    variable down_start; variable up; variable tone; variable steps
    set lines [list "* the gain walk's drive, written by scripts/gain_walk.tcl from its timing table"]
    for {set k 1} {$k < $steps} {incr k} {
        set on [lindex $down_start $k]
        foreach entry $up { if {[lindex $entry 1] == $k - 1} { set off [lindex $entry 0] } }
        lappend lines [format "vword%d word%d 0 pwl(0 {vdd} %gu {vdd} %gu 0 %gu 0 %gu {vdd})" $k $k $on \
            [expr {$on + 0.001}] $off [expr {$off + 0.001}]]
        lappend lines [format "rword%d word%d g%dn 1k" $k $k $k]
    }
    # the amplitude changes at the switch times, where the 1 MHz sine is at zero (whole microseconds)
    set points {0u 1}
    for {set s 1} {$s < $steps} {incr s} {
        set t [lindex $down_start $s]
        lappend points ${t}u [expr {2**($s - 1)}] [format %gu [expr {$t + 0.001}]] [expr {2**$s}]
    }
    set t_up [lindex $up 0 0]
    set t_top [lindex $up end 0]
    lappend points ${t_up}u [expr {2**($steps - 1)}] [format %gu [expr {$t_up + 0.001}]] 0 \
        ${t_top}u 0 [format %gu [expr {$t_top + 0.001}]] 1 1 1
    lappend lines "bph iin 0 i = [expr {$tone ? 1 : 0}]*0.2e-6*sin(2*pi*1e6*time)*pwl(time, [join $points {, }])"
    return "[join $lines \n]\n"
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

# Runs the walk in MODE (walk: the sign-off's figures; settle: the settle times after each switch).
proc gain_walk::main {{mode walk}} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set (run it from signoff)" }
    }
    use_timing $mode
    variable steps; variable walk_end; variable settle_tolerance
    cd $env(SIGNOFF_DIR)
    set fh [open walk_drive.spice w]; puts -nonewline $fh [drive_text]; close $fh
    set edits [list {^tran 2n 37u 0 2n$} "tran 2n ${walk_end}u 0 2n"]
    if {$mode eq "settle"} {
        settle_main [run_deck::run "gain walk" walk gain_walk.sp {} {walk_vdiff.dat walk_line.dat walk_gate.dat} $edits]
        return
    }
    # 1. the block fixture: each step's dark Zt at 1 MHz from its .ac at a true DC point (its light and Tian's runs left out)
    set fixture [run_deck::run "gain walk" steps gain_steps.sp {} {} {{^set full = 1$} {set full = 0}}]
    for {set s 0} {$s < $steps} {incr s} {
        set zt_fixture($s) [run_deck::one "gain walk" $fixture zt_dark_s${s}_kohm]
    }
    # 2. the whole TIA walking the word
    set walk [run_deck::run "gain walk" walk gain_walk.sp {} {walk_vdiff.dat walk_line.dat walk_gate.dat} $edits]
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
    # 3. the gate lines after each switch, against fb: the largest dip from the level at the end of the step. The
    # settle times are the settle mode's: at the largest steps they are longer than this walk's steps.
    foreach {wave name} {walk_line.dat line walk_gate.dat gate} {
        lassign [tone_fit::read_wave $wave] times values
        set dip 0.0
        foreach switch [switches] {
            lassign $switch t0 s t_end span
            set dip [expr {max($dip, [lindex [settling $times $values $t0 $t_end $span $settle_tolerance] 0])}]
        }
        figure ${name}_dip_mv [expr {1000*$dip}]
    }
}

# The settle mode's figures: for each switch, the dip and the time until the wave (NAME: the shunts' line or Mfb's
# gate against fb, or the differential output) stays within 2 mV of its level at the end of the step. A switch
# whose wave leaves that band in the step's last microsecond has not settled in the step, which is an error.
# Returns a list of {switch_time step dip settle_time}.
proc gain_walk::settle_times {times values name} {
    variable settle_tolerance
    set result {}
    foreach switch [switches] {
        lassign $switch t0 s t_end span
        lassign [settling $times $values $t0 $t_end $span $settle_tolerance] dip settle
        if {$settle > $t_end - $t0 - $span} {
            error [format "the %s wave has not settled within 2 mV %.2f us after the switch at %.2f us" $name \
                [expr {1e6*($t_end - $t0)}] [expr {1e6*$t0}]]
        }
        lappend result [list $t0 $s $dip $settle]
    }
    return $result
}

proc gain_walk::settle_main {walk} {
    foreach key {vpump_min_v headroom_min_v oxide_max_v} {
        figure $key [run_deck::one "gain walk" $walk $key]
    }
    foreach {wave name} {walk_line.dat line walk_gate.dat gate walk_vdiff.dat out} {
        lassign [tone_fit::read_wave $wave] times values
        set worst 0.0
        foreach entry [settle_times $times $values $name] {
            lassign $entry t0 s dip settle
            puts [format "%s: switch at %6.2f us to step %d, dip %.2f mV, settled in %.3f us" $name [expr {1e6*$t0}] \
                $s [expr {1000*$dip}] [expr {1e6*$settle}]]
            set worst [expr {max($worst, $settle)}]
        }
        figure ${name}_settle_max_us [expr {1e6*$worst}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gain_walk::main {*}$argv} message]} { puts stderr "gain walk: $message"; exit 1 }
}
