# make eye15: the KOTIA model through all of PRBS15 at 155.52 Mb/s at one corner (fit, .noise, noise
# record, transient, eye figures), and the plot of the corners' eyes with their figures.
# tclsh scripts/eye15.tcl corner CORNER RUNDIR | tclsh scripts/eye15.tcl plot RUNDIR PNG CORNER...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts eye_measure.tcl]

namespace eval eye15 {
    variable period 32767     ;# PRBS15, all scored
    variable lead 2048        ;# bits before the scored period: 13 us, 9 of the slowest doublet's tau_d
    variable tail 16          ;# bits after it, for the output delay
    variable t0 1e-6          ;# dark before the first bit
    variable light 5e-6       ;# mean photocurrent of 0-10 uA NRZ: the .noise working point
    variable noise_points 524288  ;# 2^19 samples of the noise record, 0.43 ns apart over the run
    variable noise_fmax 1e9   ;# the noise record's band
    variable noise_seed 15    ;# fixed: the same record every run
    variable steps_per_ui 32  ;# transient's largest step and output grid, 0.2 ns
}

proc eye15::fail {message} {
    puts stderr "eye15: $message"
    exit 1
}

# In-place radix-2 FFT with e^(+j 2 pi k n / N), unnormalised, of the lists named re and im.
proc eye15::fft_inverse {re_name im_name} {
    upvar 1 $re_name re $im_name im
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1))} {
        error "FFT length $n is not a power of 2"
    }
    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set x [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $x
            set x [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $x
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && ($j & $m)} {
            set j [expr {$j ^ $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j | $m}]
    }
    set step [expr {2.0 * acos(-1) / $n}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set c [lindex $cosines [expr {$k * $stride}]]
            set s [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set xr [lindex $re $b]
                set xi [lindex $im $b]
                set tr [expr {$xr * $c - $xi * $s}]
                set ti [expr {$xr * $s + $xi * $c}]
                set ur [lindex $re $a]
                set ui [lindex $im $a]
                lset re $a [expr {$ur + $tr}]
                lset im $a [expr {$ui + $ti}]
                lset re $b [expr {$ur - $tr}]
                lset im $b [expr {$ui - $ti}]
            }
        }
    }
}

# One-sided density S (A^2/Hz) at f by log-log interpolation of the table (freqs, densities in A/rtHz).
proc eye15::density_at {freqs densities f} {
    set i [prbs::locate $freqs $f]
    set fa [lindex $freqs $i]
    set fb [lindex $freqs $i+1]
    set da [lindex $densities $i]
    set db [lindex $densities $i+1]
    set share [expr {log($f / $fa) / log($fb / $fa)}]
    expr {exp(2.0 * (log($da) + $share * (log($db) - log($da))))}
}

# Noise record of n samples dt apart with the one-sided density table up to fmax: a sinusoid on every
# bin k/(n dt) up to fmax, amplitude sqrt(2 S(f) df) and a seeded uniform phase, summed by one inverse
# FFT. Its mean square is the density's integral from the first bin to fmax, whatever the seed; the
# record repeats after n dt. -> list of n values
proc eye15::noise_record {freqs densities n dt fmax seed} {
    set df [expr {1.0 / ($n * $dt)}]
    set last [expr {min($n / 2 - 1, int(floor($fmax / $df)))}]
    if {$last < 1} {
        error "no bin below fmax [format %.3g $fmax] Hz"
    }
    if {[lindex $freqs 0] > $df || [lindex $freqs end] < $last * $df} {
        error [format "the density covers %.3g to %.3g Hz, not the record's %.3g to %.3g Hz" \
            [lindex $freqs 0] [lindex $freqs end] $df [expr {$last * $df}]]
    }
    foreach d $densities {
        if {$d <= 0} {
            error "the density holds a value that is not positive: $d"
        }
    }
    expr {srand($seed)}
    set pi2 [expr {2.0 * acos(-1)}]
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set k 1} {$k <= $last} {incr k} {
        set amplitude [expr {sqrt(2.0 * [density_at $freqs $densities [expr {$k * $df}]] * $df)}]
        set phase [expr {$pi2 * rand()}]
        lset re $k [expr {$amplitude * cos($phase)}]
        lset im $k [expr {$amplitude * sin($phase)}]
    }
    fft_inverse re im
    return $re
}

proc eye15::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Runs a command with its output into log; fails with the log's name.
proc eye15::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        fail "[lindex $args 0] failed; see $log"
    }
}

proc eye15::deck {dir name lines} {
    global root
    set fh [open [file join $root benches eye15.sp]]
    set body [lrange [split [read $fh] \n] 1 end]
    close $fh
    set deck [list "KOTIA model eye15: $name" ".control" "pre_osdi [file join $dir kotia.osdi]" ".endc"]
    foreach line $body {
        if {[regexp -nocase {^\.end\s*$} $line]} break
        lappend deck $line
    }
    lappend deck {*}$lines .end
    write_text [file join $dir $name.sp] [join $deck \n]\n
}

proc eye15::corner {corner dir} {
    global root
    variable period
    variable lead
    variable tail
    variable t0
    variable light
    variable noise_points
    variable noise_fmax
    variable noise_seed
    variable steps_per_ui
    file delete -force $dir
    file mkdir $dir
    set dir [file normalize $dir]
    cd $root

    # the model's parameters from this corner's block runs
    run [file join $dir fit.log] signoff sim signoff/kotia.toml model_fit --corner $corner --samples 0 -j 1 \
        --out [file join $dir fit]
    set card [file join $dir fit spec model_fit $corner kotia_model.spice]
    if {![file exists $card]} {
        fail "the fit wrote no $card; see [file join $dir fit.log]"
    }
    file copy $card [file join $dir kotia_model.spice]
    run [file join $dir openvaf.log] openvaf [file join $root model kotia.va] -o [file join $dir kotia.osdi]

    set bits [expr {$lead + $period + $tail}]
    run [file join $dir prbs.log] tclsh [file join $root scripts prbs.tcl] $dir -order 15 -name prbs15 \
        -bits $bits -score_from $lead -t0 $t0
    set bitsinfo [prbs::read_bits [file join $dir prbs15.bits]]
    set ui [dict get $bitsinfo ui]
    set tstop [expr {$t0 + $bits * $ui}]

    # input-referred density at the working point (sparse solver: KLU breaks .noise)
    deck $dir noise [list \
        "iph iin 0 dc $light ac 1" \
        ".options sparse" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v(outp,outn) iph dec 20 1k 2g" \
        "setplot noise1" \
        "wrdata [file join $dir inoise.txt] inoise_spectrum" \
        ".endc"]
    run [file join $dir noise.log] ngspice -b [file join $dir noise.sp]
    lassign [prbs::read_wave [file join $dir inoise.txt]] freqs densities

    # The noise current: ngspice's devices, OSDI ones too, make no noise in transient, so the
    # model's .noise density goes in as a seeded record on the input, 2^19 points over the run.
    # XSPICE's filesource plays it as a PWL: ngspice's own PWL source scans its points at every time
    # step, 20 times slower at this size. xtrtol=7 keeps ngspice's usual trtol, which an A device
    # otherwise cuts to 1 (twice the steps).
    set dt [expr {$tstop / $noise_points}]
    set record [noise_record $freqs $densities $noise_points $dt $noise_fmax $noise_seed]
    set sum 0.0
    set text ""
    set i 0
    foreach x $record {
        set sum [expr {$sum + $x * $x}]
        append text [format "%.6e %.5e\n" [expr {$i * $dt}] $x]
        incr i
    }
    # the record repeats: its first value closes the last interval
    append text [format "%.6e %.5e\n" [expr {$i * $dt}] [lindex $record 0]]
    write_text [file join $dir noise_pwl.txt] $text
    set noise_rms [expr {sqrt($sum / $noise_points)}]

    set step [expr {$ui / $steps_per_ui}]
    deck $dir eye15 [list \
        ".subckt prbs_source pd_a pd_k" \
        ".include [file join $dir prbs15.spice]" \
        ".ends prbs_source" \
        "xphoto iin 0 prbs_source" \
        "anoise %id(\[iin 0\]) noise_record" \
        ".model noise_record filesource (file=\"[file join $dir noise_pwl.txt]\" amploffset=\[0\] amplscale=\[1\]" \
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        ".options interp xtrtol=7" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(outp) v(outn)" \
        [format "tran %.6e %.6e 0 %.6e" $step $tstop $step] \
        "let vd = v(outp) - v(outn)" \
        "wrdata [file join $dir eye15.dat] vd" \
        ".endc"]
    run [file join $dir eye15.log] ngspice -b [file join $dir eye15.sp]

    set wave [prbs::read_wave [file join $dir eye15.dat]]
    set figures [eye::measure $wave $bitsinfo $period]
    dict set figures noise_rms_na [format %.2f [expr {$noise_rms * 1e9}]]
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    write_text [file join $dir figures.txt] [join $lines \n]\n
    write_text [file join $dir traces.dat] [eye::traces $wave $bitsinfo $period \
        [expr {[dict get $figures delay_ns] * 1e-9}]]
    puts "eye15 $corner: [join $lines {, }]"
}

proc eye15::read_figures {path} {
    if {[catch {prbs::read_text $path} text]} {
        fail $text
    }
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            fail "$path: unreadable line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# The corners' figures as a table, and one PNG with an eye panel a corner.
proc eye15::plot {dir png corners} {
    set names {eye_height_mv eye_width_ui eye_width_ps dcd_pct creep_pct creep_signed_pct q_factor ber
        one_mean_mv one_sd_mv zero_mean_mv zero_sd_mv swing_mv delay_ns bit_errors scored_bits noise_rms_na}
    set table [format "%-17s" figure]
    foreach corner $corners {
        set figures($corner) [read_figures [file join $dir $corner figures.txt]]
        append table [format " %12s" $corner]
    }
    puts "KOTIA model, PRBS15 (32767 bits) at 155.52 Mb/s, 0-10 uA, 0.5 pF photodiode, 150 fF loads"
    puts "noise: ngspice's devices, OSDI ones too, are silent in transient; the model's own .noise density\
        at 5 uA is added as a seeded PWL current on its input, to 1 GHz (noise_rms_na)"
    puts "eye height at the bit centre; eye width and DCD at the mean level; creep over the 15-one and\
        14-zero runs from bit 2 to the last, % of the swing; Q from the rails at the bit centre, BER = 0.5 erfc(Q/sqrt 2)"
    puts $table
    foreach name $names {
        set row [format "%-17s" $name]
        foreach corner $corners {
            if {![dict exists $figures($corner) $name]} {
                fail "no $name in [file join $dir $corner figures.txt]"
            }
            append row [format " %12s" [dict get $figures($corner) $name]]
        }
        puts $row
    }
    set script "set terminal pngcairo size [expr {440 * [llength $corners]}],500 font ',9' noenhanced
set output '$png'
set multiplot layout 1,[llength $corners] title \"KOTIA model eye, PRBS15 (32767 bits) at 155.52 Mb/s, 0-10 uA, 0.5 pF photodiode\\nnoise: a seeded PWL current from the model's .noise density, to 1 GHz (ngspice's devices, OSDI too, are silent in transient)\" font ',9'
set xrange \[-1:1\]
set xlabel 'time from the bit centre (UI)'
set ylabel 'v(outp) - v(outn) (mV)'
set grid
unset key
"
    foreach corner $corners {
        set f $figures($corner)
        append script "set title \"$corner\\nheight [dict get $f eye_height_mv] mV, width [dict get $f eye_width_ui] UI,\
            DCD [dict get $f dcd_pct] %\\ncreep [dict get $f creep_signed_pct] %, Q [dict get $f q_factor],\
            BER [dict get $f ber], noise [dict get $f noise_rms_na] nA rms\"\n"
        append script "plot '[file join $dir $corner traces.dat]' using 1:2 with lines lw 0.5 lc rgb '#2050a0'\n"
    }
    append script "unset multiplot\n"
    write_text [file join $dir eye15.gp] $script
    run [file join $dir gnuplot.log] gnuplot [file join $dir eye15.gp]
    puts "eye plot: $png"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set usage "usage: tclsh scripts/eye15.tcl corner CORNER RUNDIR | plot RUNDIR PNG CORNER..."
    switch -- [lindex $argv 0] {
        corner {
            if {[llength $argv] != 3} { eye15::fail $usage }
            if {[catch {eye15::corner {*}[lrange $argv 1 end]} message]} { eye15::fail $message }
        }
        plot {
            if {[llength $argv] < 4} { eye15::fail $usage }
            if {[catch {eye15::plot [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
                eye15::fail $message
            }
        }
        default { eye15::fail $usage }
    }
}
