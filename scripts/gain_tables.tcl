# The datasheet's gain-control tables from a sign-off run's spec folder (build/signoff/kotia/spec): the steps on the
# block fixture, the walk, the stepped PRBS, the canceller, CID, the overload and the pump, and with a folder of
# reference runs (r_ac_C, r_nz_C, r_dc_C) the top step against it. Prints Markdown; a figure it needs and lacks is an error.

namespace eval gaintables {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

proc gaintables::read_text {file} {
    if {![file readable $file]} { error "gain_tables: no file $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# "name = number" lines of the files, as echo and meas print them: name -> the numbers in the order printed
proc gaintables::figures {args} {
    variable number
    set figs [dict create]
    foreach file $args {
        foreach line [split [read_text $file] \n] {
            if {[regexp "^(\[a-z_0-9\]+) +=  ?($number)(?:\\s|\$)" $line -> name value]} { dict lappend figs $name $value }
        }
    }
    return $figs
}

proc gaintables::first {figs name where} {
    if {![dict exists $figs $name]} { error "gain_tables: $where prints no $name" }
    return [lindex [dict get $figs $name] 0]
}

proc gaintables::minmax {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# the run folder of a bench at a corner whose name carries --at values (corner_key_value...)
proc gaintables::at_folder {spec bench corner} {
    set found [glob -nocomplain -types d [file join $spec $bench ${corner}_*]]
    set found [lsearch -all -inline -not -regexp $found {_sample_\d+$|_vdd_}]
    if {[llength $found] != 1} { error "gain_tables: $bench at $corner: [llength $found] run folders, one expected" }
    return [lindex $found 0]
}

# Per step and light: Zt at tt with its spread, the least bandwidth, the most peaking, the least Tian margin, and
# in the dark the ratio off design over the corners.
proc gaintables::steps {spec {corners {}}} {
    variable number
    if {$corners eq {}} { set corners $gaintables::corners }
    set states [dict create]
    set devs [dict create]
    foreach corner $corners {
        set log [file join $spec gain_steps $corner run.log]
        set lines 0
        foreach line [split [read_text $log] \n] {
            set pattern "^step (\\d) light ($number) uA: zt ($number) kOhm, bw ($number) MHz, peaking ($number) dB, tian ($number) deg"
            if {[regexp $pattern $line -> step light zt bw peaking tian]} {
                dict set states [list $step [expr {double($light)}]] $corner [list $zt $bw $peaking $tian]
                incr lines
            }
        }
        if {$lines == 0} { error "gain_tables: $log holds no step lines" }
        set figs [figures $log]
        foreach key [dict keys $states] {
            set step [lindex $key 0]
            dict set devs $step $corner [first $figs ratio_dev_s${step}_db $log]
        }
    }
    set out "| step | light, uA | Zt, kOhm ([lindex $corners 0]; min-max) | bw, MHz (min over corners) | peaking, dB (max) | Tian, deg (min) | ratio off design, dB (min / max over corners) |\n"
    append out "|---|---|---|---|---|---|---|\n"
    foreach key [lsort -command gaintables::by_step_light [dict keys $states]] {
        lassign $key step light
        set per [dict get $states $key]
        foreach corner $corners {
            if {![dict exists $per $corner]} { error "gain_tables: step $step at [format %g $light] uA has no line at $corner" }
        }
        set zts {}; set bws {}; set peaks {}; set tians {}
        foreach corner $corners {
            lassign [dict get $per $corner] zt bw peaking tian
            lappend zts $zt; lappend bws $bw; lappend peaks $peaking; lappend tians $tian
        }
        lassign [minmax $zts] zt_lo zt_hi
        set dev ""
        if {$light == 0} {
            lassign [minmax [dict values [dict get $devs $step]]] dev_lo dev_hi
            set dev [format "%+.2f / %+.2f" $dev_lo $dev_hi]
        }
        append out [format "| %d | %g | %#.4g (%#.4g-%#.4g) | %.0f | %.2f | %.1f | %s |\n" $step $light \
            [lindex [dict get $per [lindex $corners 0]] 0] $zt_lo $zt_hi [lindex [minmax $bws] 0] \
            [lindex [minmax $peaks] 1] [lindex [minmax $tians] 0] $dev]
    }
    return $out
}

proc gaintables::by_step_light {a b} {
    if {[lindex $a 0] != [lindex $b 0]} { return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}] }
    expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}
}

# The mismatch samples' worst ratio, with the sample and the step that made it; the low-supply run's ratio and drops.
proc gaintables::ratio_samples {spec} {
    set worst -1
    set samples [glob -nocomplain -types d [file join $spec gain_steps ss_cold_sample_*]]
    if {$samples eq {}} { error "gain_tables: no mismatch samples of gain_steps in $spec" }
    foreach folder $samples {
        set log [file join $folder run.log]
        set figs [figures $log]
        foreach step {1 2 3 4 5 6 7} {
            set dev [expr {abs([first $figs ratio_dev_s${step}_db $log])}]
            if {$dev > $worst} { set worst $dev; set where [list [regsub {.*_sample_} $folder ""] $step] }
        }
    }
    set low [file join $spec gain_steps ff_hot_vdd_1.62 run.log]
    set figs [figures $low]
    lassign [minmax [dict get $figs drop_db]] drop_lo drop_hi
    format "%d fixed-seed mismatch samples at ss_cold: the ratio off design at most %.3f dB (sample %d, step %d); at ff_hot, 1.62 V at most %.3f dB with drops of %.2f-%.2f dB.\n" \
        [llength $samples] $worst {*}$where [lindex [minmax [dict get $figs ratio_err_db]] 1] $drop_lo $drop_hi
}

proc gaintables::walk {spec} {
    variable corners
    set out "| corner | Zt against the fixture, worst | returned top step | offset, worst | line dip | Mfb gate dip | vpump min | headroom min | thin oxide |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set log [file join $spec gain_walk $corner command.log]
        set figs [figures $log]
        set v {}
        foreach name {walk_vs_steps_pct returned_top_pct offset_max_mv line_dip_mv gate_dip_mv vpump_min_v headroom_min_v oxide_max_v} {
            lappend v [first $figs $name $log]
        }
        append out [format "| %s | %.2f %% | %.3f %% | %.2f mV | %.1f mV | %.1f mV | %.2f V | %.2f V | %.2f V |\n" $corner {*}$v]
    }
    return $out
}

proc gaintables::prbs {spec} {
    variable corners
    set rows {}
    foreach folder [glob -nocomplain -types d [file join $spec gain_prbs *]] {
        if {![regexp {^([a-z_]+?)_fs_share_([0-9.]+)_step_(\d)$} [file tail $folder] -> corner share step]} {
            error "gain_tables: gain_prbs run folder [file tail $folder] is not CORNER_fs_share_X_step_S"
        }
        set files [list [file join $folder run.log] [file join $folder post.log]]
        set figs [figures {*}$files]
        set v {}
        foreach name {ipp_ua bit_errors dcd_pct swing_mv oxide_max_v m1_min_ua} { lappend v [first $figs $name $folder] }
        lappend rows [list $step [lsearch $corners $corner] $corner $share {*}$v]
    }
    if {$rows eq {}} { error "gain_tables: no gain_prbs runs in $spec" }
    set out "| step | light, p-p | share of full scale | corner | bit errors | DCD, % UI | swing, mV | thin oxide, V | M1's least current, uA |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach row [lsort -command gaintables::by_step_corner $rows] {
        lassign $row step - corner share ipp errors dcd swing oxide m1
        set light [expr {$ipp >= 1000 ? [format "%.2f mA" [expr {$ipp / 1000.0}]] : [format "%.1f uA" $ipp]}]
        append out [format "| %d | %s | %g x | %s | %.0f | %.2f | %.0f | %.3f | %.0f |\n" $step $light $share $corner $errors $dcd $swing $oxide $m1]
    }
    return $out
}

proc gaintables::by_step_corner {a b} {
    foreach k {0 1} {
        if {[lindex $a $k] != [lindex $b $k]} { return [expr {[lindex $a $k] < [lindex $b $k] ? -1 : 1}] }
    }
    return 0
}

# The canceller: the slow loop's crossover at step 7 from the .ac and from a 5 % step's decay up and down, its least
# margin, the fast start's loop (crossover and least margin), the settling, what the built-in offset leaves in the
# feedback at steps 6 and 7's mean light, the off load on the input.
proc gaintables::canceller {spec} {
    variable corners
    variable number
    set out "| corner | slow loop: crossover, .ac / 5 % step up, down, kHz | its margin, deg | fast start: crossover, kHz / margin, deg | enabling, within 2 % | a 1.5 x light step, within 2 % | left in the feedback at the mean, uA | off: on the input, fF |\n|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set log [file join $spec gain_cancel $corner run.log]
        set figs [figures $log]
        set left [dict create]
        foreach line [split [read_text $log] \n] {
            if {[regexp "^step (\\d) light ($number) uA: canceller $number uA \\(off the light ($number) uA\\)" $line -> step light err]} {
                if {abs($light - 5.0 * 2 ** $step) < 1e-6 * $light} { dict set left $step [expr {abs($err)}] }
            }
        }
        foreach step {6 7} {
            if {![dict exists $left $step]} { error "gain_tables: $log has no line at step $step's mean light" }
        }
        foreach name {fc_ac_khz loop_pm_deg fast_fc_khz fast_pm_deg} {
            if {![dict exists $figs $name]} { error "gain_tables: $log prints no $name" }
        }
        if {![dict exists $figs fc_tran_small_khz] || [llength [dict get $figs fc_tran_small_khz]] != 2} {
            error "gain_tables: $log prints no pair of fc_tran_small_khz (the step up and down)"
        }
        lassign [dict get $figs fc_tran_small_khz] small_up small_down
        append out [format "| %s | %.1f / %.1f, %.1f | %.1f | %.0f-%.0f / %.1f | %.1f us | %.0f us | %.0f / %.0f | %.1f |\n" $corner \
            [lindex [dict get $figs fc_ac_khz] end] $small_up $small_down [lindex [minmax [dict get $figs loop_pm_deg]] 0] \
            {*}[minmax [dict get $figs fast_fc_khz]] [lindex [minmax [dict get $figs fast_pm_deg]] 0] \
            [first $figs enable_settle_us $log] [first $figs step_settle_us $log] [dict get $left 6] [dict get $left 7] \
            [first $figs off_cap_ff $log]]
    }
    return $out
}

proc gaintables::cid {spec} {
    variable corners
    set out "| corner | bit errors | DCD, % UI | creep over 72 bits, % of the swing | swing, mV | thin oxide, V |\n|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set folder [at_folder $spec gain_cid $corner]
        set figs [figures [file join $folder run.log] [file join $folder post.log]]
        set v {}
        foreach name {bit_errors dcd_pct creep_pct swing_mv oxide_max_v} { lappend v [first $figs $name $folder] }
        append out [format "| %s | %.0f | %.2f | %.2f | %.0f | %.2f |\n" $corner {*}$v]
    }
    return $out
}

proc gaintables::overload {spec} {
    variable corners
    set out "| corner | Mfb's gate-source, max | thin oxide, max | Mfb's Vds, max | the input's lowest | wrong bits at 10 uA p-p after it | last of them, after the strong light |\n|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set folder [file join $spec overload $corner]
        set figs [figures [file join $folder run.log] [file join $folder post.log]]
        set v {}
        foreach name {mfb_vgs_max_v oxide_max_v mfb_vds_max_v in_min_v recovery_wrong_bits recovery_ns} { lappend v [first $figs $name $folder] }
        append out [format "| %s | %.3f V | %.3f V | %.2f V | %.2f V | %.0f | %.0f ns |\n" $corner {*}$v]
    }
    return $out
}

proc gaintables::pump {spec} {
    variable corners
    set rows {
        {"clock, MHz" pump_tone {fpump_dark_mhz} "%.2f" 1}
        {"vpump, V" pump_tone {vpump_dark_v} "%.2f" 1}
        {"ripple at vpump, mV" pump_tone {ripple_vpump_dark_uvpp} "%.1f" 0.001}
        {"ripple at vgu / vgb (Mfb's gate), dark, uV" pump_tone {ripple_vgu_dark_uvpp ripple_vgb_dark_uvpp} "%.0f" 1}
        {"tone at the output, dark / 5 uA of light, uV" pump_tone {tone_dark_uvpp tone_lit_uvpp} "%.2f" 1}
        {"the same through 1 nH and 0.5 Ohm, uV" pump_supply {tone_dark_uvpp tone_lit_uvpp} "%.1f" 1}
    }
    set out "| | [join $corners { | }] |\n|---[string repeat |--- [llength $corners]]|\n"
    foreach row $rows {
        lassign $row label bench names form scale
        set cells {}
        foreach corner $corners {
            set log [file join $spec $bench $corner run.log]
            set figs [figures $log]
            set parts {}
            foreach name $names { lappend parts [format $form [expr {[first $figs $name $log] * $scale}]] }
            lappend cells [join $parts " / "]
        }
        append out "| $label | [join $cells { | }] |\n"
    }
    return $out
}

# make gain-settle's folder (build/gain_settle): per corner the longest settle of the shunts' line after a shunt
# switch and after the load's (the switches at 40 and 110 us, steps 3 to 4 and back), of Mfb's gate after the load's,
# of the output after each kind, and the output's largest glitch.
proc gaintables::settle {folder} {
    variable corners
    variable number
    set out "| corner | line, after a shunt switch | line, after the load switches | Mfb's gate, after the load switches | output, after a shunt switch | output, after the load switches | output glitch |\n|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set log [file join $folder $corner spec gain_settle $corner command.log]
        set worst [dict create]
        foreach line [split [read_text $log] \n] {
            if {[regexp "^(line|gate|out): switch at +($number) us to step \\d, dip ($number) mV, settled in ($number) us" $line -> kind at dip settled]} {
                set load [expr {abs($at - 40) < 1e-6 || abs($at - 110) < 1e-6}]
                foreach {key value} [list $kind,$load $settled $kind,dip $dip] {
                    if {![dict exists $worst $key] || $value > [dict get $worst $key]} { dict set worst $key $value }
                }
            }
        }
        foreach key {line,0 line,1 gate,1 out,0 out,1 out,dip} {
            if {![dict exists $worst $key]} { error "gain_tables: $log has no $key switch lines" }
        }
        append out [format "| %s | %.1f us | %.1f us | %.1f us | %.0f ns | %.1f us | %.0f mV |\n" $corner \
            [dict get $worst line,0] [dict get $worst line,1] [dict get $worst gate,1] [expr {1000 * [dict get $worst out,0]}] \
            [dict get $worst out,1] [dict get $worst out,dip]]
    }
    return $out
}

# The top step against runs of an earlier revision: Zt and bandwidth dark / lit, noise, the 0-5 uA linearity.
proc gaintables::top_step {spec ref} {
    variable corners
    set out "| corner | Zt | bandwidth | noise | 0-5 uA linearity |\n|---|---|---|---|---|\n"
    foreach corner $corners {
        set ac [figures [file join $spec ac $corner run.log]]
        set noise [figures [file join $spec noise $corner run.log]]
        set dc [figures [file join $spec dc $corner run.log]]
        set ref_ac [figures [file join $ref r_ac_$corner spec ac $corner run.log]]
        set ref_noise [figures [file join $ref r_nz_$corner spec noise $corner run.log]]
        set ref_dc [figures [file join $ref r_dc_$corner spec dc $corner run.log]]
        set cells {}
        foreach name {zt_kohm bw_mhz} {
            set pair {}
            foreach k {0 1} {
                lappend pair [expr {100.0 * ([lindex [dict get $ac $name] $k] / [lindex [dict get $ref_ac $name] $k] - 1)}]
            }
            lappend cells $pair
        }
        append out [format "| %s | %+.2f / %+.2f %% | %+.1f / %+.1f %% | %.2f / %.2f against %.2f / %.2f nA | %.3f against %.3f %% |\n" \
            $corner {*}[lindex $cells 0] {*}[lindex $cells 1] {*}[lrange [dict get $noise in_rms_na] 0 1] \
            {*}[lrange [dict get $ref_noise in_rms_na] 0 1] [first $dc lin_dev_pct dc] [first $ref_dc lin_dev_pct dc]]
    }
    return $out
}

proc gaintables::all {spec {ref ""}} {
    set out ""
    foreach {title body} [list "gain steps" [steps $spec] "ratio samples" [ratio_samples $spec] walk [walk $spec] \
            "stepped PRBS" [prbs $spec] canceller [canceller $spec] CID [cid $spec] overload [overload $spec] pump [pump $spec]] {
        append out "## $title\n\n$body\n"
    }
    if {$ref ne ""} { append out "## top step against the reference\n\n[top_step $spec $ref]\n" }
    return $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "gain_tables.tcl: usage: tclsh scripts/gain_tables.tcl SPEC_DIR \[REFERENCE_RUNS_DIR\] | -settle GAIN_SETTLE_DIR"
        exit 2
    }
    if {[lindex $argv 0] eq "-settle"} {
        set job [list gaintables::settle [lindex $argv 1]]
    } else {
        set job [list gaintables::all {*}$argv]
    }
    if {[catch {puts -nonewline [{*}$job]} message]} {
        puts stderr $message
        exit 1
    }
}
