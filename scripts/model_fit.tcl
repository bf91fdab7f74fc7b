# KOTIA model fit: reads the block runs' ngspice tables and returns the Verilog-A model's parameters.
# Sourced by scripts/model_bench.tcl and tests/model_fit.test; every proc fails loudly on bad input.
package require Tcl 8.6

namespace eval model_fit {}

# Rows of a wrdata table (a header line of names, then numbers), each a list of ncols numbers.
proc model_fit::read_table {path ncols} {
    if {![file exists $path]} { error "model fit: $path is missing" }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} { error "model fit: $path: '$line' has [llength $fields] columns, not $ncols" }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} { error "model fit: $path: '$field' is not a number" }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} { error "model fit: $path holds [llength $rows] rows" }
    set last -1
    foreach row $rows {
        if {[lindex $row 0] <= $last} { error "model fit: $path: frequency [lindex $row 0] does not increase" }
        set last [lindex $row 0]
    }
    return $rows
}

proc model_fit::mag {row} { return [expr {hypot([lindex $row 1], [lindex $row 2])}] }

# Linear interpolation of column col against log frequency; f must lie inside the table.
proc model_fit::at {rows f {col mag}} {
    set prev {}
    foreach row $rows {
        if {[lindex $row 0] >= $f} {
            set y1 [expr {$col eq "mag" ? [mag $row] : [lindex $row $col]}]
            if {$prev eq {}} {
                if {[lindex $row 0] == $f} { return $y1 }
                error "model fit: $f Hz is below the table"
            }
            set y0 [expr {$col eq "mag" ? [mag $prev] : [lindex $prev $col]}]
            set x [expr {log(double($f)/[lindex $prev 0])/log(double([lindex $row 0])/[lindex $prev 0])}]
            return [expr {$y0 + $x*($y1 - $y0)}]
        }
        set prev $row
    }
    error "model fit: $f Hz is above the table"
}

# The mean of two tables {f re im} at the same frequencies: the dark core's response from either side of Vds = 0.
proc model_fit::mean_rows {a b} {
    if {[llength $a] != [llength $b]} { error "model fit: tables of [llength $a] and [llength $b] rows cannot be averaged" }
    set rows {}
    foreach ra $a rb $b {
        lassign $ra f re_a im_a; lassign $rb g re_b im_b
        if {abs($f - $g) > 1e-9*abs($f)} { error "model fit: frequency $f against $g: the tables cannot be averaged" }
        lappend rows [list $f [expr {($re_a + $re_b)/2}] [expr {($im_a + $im_b)/2}]]
    }
    return $rows
}

# Complex helpers on {re im} pairs.
proc model_fit::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc model_fit::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

# The doublet (r + s tau)/(1 + s tau) and the pole pair wn^2/(s^2 + s wn/q + wn^2) at frequency f.
proc model_fit::doublet {f r tau} {
    set x [expr {2*acos(-1)*$f*$tau}]
    return [cdiv [list $r $x] [list 1.0 $x]]
}
proc model_fit::pole_pair {f fn q} {
    set u [expr {$f/$fn}]
    return [cdiv {1.0 0.0} [list [expr {1 - $u*$u}] [expr {$u/$q}]]]
}

# Core fit from rows {f re im} of Zt(f): dict zt (plateau above the doublet), r_lf, tau, fn, q.
# The doublet comes from the response below 3 MHz, the pole pair from a least-squares fit of
# 1/G = 1 + a1 s + a2 s^2 to the rest, G = H/(zt D), from 1 MHz to 1.5 times G's -3 dB frequency.
proc model_fit::fit_core {rows} {
    set pi [expr {acos(-1)}]
    set f_lo [lindex $rows 0 0]
    if {$f_lo > 2e3} { error "model fit: the core's table starts at $f_lo Hz, above 2 kHz" }
    set z_lo [mag [lindex $rows 0]]
    set zt [at $rows 3e6]
    set fn 1e12; set q 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set r [expr {$z_lo/$zt}]
        set tau 1e-6
        if {abs($r - 1) > 1e-3} {
            # |D| is sqrt((r^2 + 1)/2) where w tau = 1
            set target [expr {$zt*sqrt(($r*$r + 1)/2)}]
            set prev {}
            set tau {}
            foreach row $rows {
                if {[lindex $row 0] > 3e6} break
                if {$prev ne {} && ([mag $prev] - $target)*([mag $row] - $target) <= 0 && [mag $row] != [mag $prev]} {
                    set x [expr {([mag $prev] - $target)/([mag $prev] - [mag $row])}]
                    set fx [expr {[lindex $prev 0]*pow(double([lindex $row 0])/[lindex $prev 0], $x)}]
                    set tau [expr {1/(2*$pi*$fx)}]
                    break
                }
                set prev $row
            }
            if {$tau eq {}} { error "model fit: the doublet's mid-point is not below 3 MHz" }
        }
        # G = H/(zt D): the pole pair alone
        set gs {}
        foreach row $rows {
            set f [lindex $row 0]
            if {$f < 1e6} continue
            set g [cdiv [lrange $row 1 2] [cmul [list $zt 0.0] [doublet $f $r $tau]]]
            lappend gs [list $f {*}$g]
        }
        set f3 {}
        foreach g $gs {
            if {[mag $g] < sqrt(0.5)} { set f3 [lindex $g 0]; break }
        }
        if {$f3 eq {}} { error "model fit: the core's response does not fall 3 dB inside the table" }
        set s22 0.0; set s2r 0.0; set s11 0.0; set s1i 0.0
        foreach g $gs {
            set f [lindex $g 0]
            if {$f > 1.5*$f3} break
            set w [expr {2*$pi*$f}]
            lassign [cdiv {1.0 0.0} [lrange $g 1 2]] re im
            set s22 [expr {$s22 + $w**4}]
            set s2r [expr {$s2r + (1 - $re)*$w*$w}]
            set s11 [expr {$s11 + $w*$w}]
            set s1i [expr {$s1i + $im*$w}]
        }
        set a2 [expr {$s2r/$s22}]
        set a1 [expr {$s1i/$s11}]
        if {$a1 <= 0 || $a2 <= 0} { error "model fit: the core's response fits no pole pair (a1 $a1, a2 $a2)" }
        set fn [expr {1/(2*$pi*sqrt($a2))}]
        set q [expr {sqrt($a2)/$a1}]
        # the plateau again, less the doublet and the pole pair at 3 MHz
        set d [mag [list 0 {*}[doublet 3e6 $r $tau]]]
        set p [mag [list 0 {*}[pole_pair 3e6 $fn $q]]]
        set zt [expr {[at $rows 3e6]/($d*$p)}]
    }
    return [dict create zt $zt r_lf $r tau $tau fn $fn q $q]
}

# Output stage from rows {f re im} of its pin-to-pin gain: gain at 1 MHz, its sign, and the single pole with
# the stage's measured attenuation at 100-200 MHz, where the TIA's band edge lies.
proc model_fit::fit_out {rows} {
    set a [at $rows 1e6]
    set re [at $rows 1e6 1]
    if {$a <= 0} { error "model fit: the output stage has no gain" }
    set polarity [expr {$re < 0 ? -1 : 1}]
    set sum 0.0; set n 0
    foreach f {100e6 125e6 150e6 175e6 200e6} {
        set m [expr {double([at $rows $f])/$a}]
        set sum [expr {$sum + ($m >= 1 ? 0.0 : 1/($m*$m) - 1)/($f*$f)}]
        incr n
    }
    set fo [expr {$sum > 0 ? 1/sqrt($sum/$n) : 1e11}]
    return [dict create gain $a polarity $polarity fo $fo]
}

# Input-referred noise current density S(f) = S_core + (v_dummy^2 + v_out^2)/|Zt_core|^2, A^2/Hz, fitted as
# s_w (1 + f_c/f) + s_f2 f^2 by least squares on relative error, 1 kHz to 120 MHz. Inputs: rows {f A/rtHz},
# {f V/rtHz}, {f V/rtHz} and the core's Zt rows {f re im}. Returns dict s_w f_c s_f2 rms (the fit's rms
# current from 1 Hz to 120 MHz, A).
proc model_fit::fit_noise {core dummy out zt} {
    set pts {}
    foreach row $core {
        set f [lindex $row 0]
        if {$f < 1e3 || $f > 120e6} continue
        set z [at $zt $f]
        set s [expr {[lindex $row 1]**2 + ([at $dummy $f 1]**2 + [at $out $f 1]**2)/($z*$z)}]
        if {$s <= 0} { error "model fit: the noise density at $f Hz is not positive" }
        lappend pts [list $f $s]
    }
    if {[llength $pts] < 6} { error "model fit: the noise tables hold [llength $pts] points in 1 kHz-120 MHz" }
    set terms {1 1 1}
    while 1 {
        set coef [_lsq $pts $terms]
        set bad [lsearch -exact -real [lmap c $coef {expr {$c < 0 ? -1.0 : 0.0}}] -1.0]
        if {$bad < 0} break
        lset terms $bad 0
    }
    lassign $coef a b c
    if {$a <= 0} { error "model fit: the noise fit has no white term" }
    set rms [expr {sqrt($a*(120e6 - 1) + $b*log(120e6) + $c*(120e6**3 - 1)/3)}]
    return [dict create s_w $a f_c [expr {$b/$a}] s_f2 $c rms $rms]
}

# Least squares of a + b/f + c f^2 (the terms switched on) to points {f S}, each weighted by 1/S.
proc model_fit::_lsq {pts terms} {
    set n [llength $terms]
    set m [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach pt $pts {
        lassign $pt f s
        set basis [list [expr {1/$s}] [expr {1/($f*$s)}] [expr {$f*$f/$s}]]
        for {set i 0} {$i < $n} {incr i} {
            if {![lindex $terms $i]} continue
            for {set j 0} {$j < $n} {incr j} {
                if {![lindex $terms $j]} continue
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i]*[lindex $basis $j]}]
            }
            lset m $i $n [expr {[lindex $m $i $n] + [lindex $basis $i]}]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        if {![lindex $terms $i]} { lset m $i [lreplace [lrepeat [expr {$n + 1}] 0.0] $i $i 1.0] }
    }
    # Gauss-Jordan with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set piv $col
        for {set i $col} {$i < $n} {incr i} {
            if {abs([lindex $m $i $col]) > abs([lindex $m $piv $col])} { set piv $i }
        }
        if {[lindex $m $piv $col] == 0} { error "model fit: the noise fit is singular" }
        set tmp [lindex $m $col]; lset m $col [lindex $m $piv]; lset m $piv $tmp
        set p [lindex $m $col $col]
        lset m $col [lmap v [lindex $m $col] {expr {$v/$p}}]
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $col} continue
            set k [lindex $m $i $col]
            set row {}
            foreach v [lindex $m $i] u [lindex $m $col] { lappend row [expr {$v - $k*$u}] }
            lset m $i $row
        }
    }
    return [lmap row $m {lindex $row $n}]
}

# -3 dB frequency from tones, as the ac bench reads it: the first tone under 0.7071 of the first (1 MHz)
# one, interpolated in dB against log frequency. tones: list of {f zt}. Fails if none falls 3 dB.
proc model_fit::bw_from_tones {tones} {
    set z0 [expr {double([lindex $tones 0 1])}]
    if {$z0 <= 0} { error "model fit: the first tone has no transimpedance" }
    set prev [lindex $tones 0]
    foreach tone [lrange $tones 1 end] {
        if {[lindex $tone 1] <= 0} { error "model fit: tone [lindex $tone 0] has no transimpedance" }
        if {[lindex $tone 1]/$z0 < sqrt(0.5)} {
            set d0 [expr {20*log10([lindex $prev 1]/$z0)}]
            set d1 [expr {20*log10([lindex $tone 1]/$z0)}]
            return [expr {[lindex $prev 0]*exp(log(double([lindex $tone 0])/[lindex $prev 0])*($d0 + 3.0103)/($d0 - $d1))}]
        }
        set prev $tone
    }
    error "model fit: no tone falls 3 dB below the first"
}

# A fine AC table {f re im} as the ac bench reads it: tones {f_MHz |Zt|} from the grid's first point at or above
# f_from on, for bw_from_tones (on 100 points a decade its dB-against-log-f interpolation and the bench's
# linear one differ by under 0.01 %).
proc model_fit::curve_tones {rows f_from} {
    set tones {}
    foreach row $rows {
        if {[lindex $row 0] < 0.999*$f_from} continue
        lappend tones [list [expr {[lindex $row 0]/1e6}] [mag $row]]
    }
    if {[llength $tones] < 2} { error "model fit: the table holds under two points from $f_from Hz" }
    return $tones
}

# The largest |model - transistors| / transistors, in %, over pairs {model transistors}.
proc model_fit::worst_err_pct {pairs} {
    set worst {}
    foreach pair $pairs {
        lassign $pair model tia
        if {![string is double -strict $tia] || $tia <= 0} { error "model fit: the transistors' figure is '$tia'" }
        set e [expr {100.0*abs($model - $tia)/$tia}]
        if {$worst eq {} || $e > $worst} { set worst $e }
    }
    if {$worst eq {}} { error "model fit: nothing to compare" }
    return $worst
}
