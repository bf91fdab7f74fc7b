# KOTIA model bench (a signoff command bench): block runs of tia_core, tia_dummy and out_stage, the fit, the
# Verilog-A model in ngspice, and unless -fit_only the whole TIA on transistors (benches/ac.sp) to compare, both
# bandwidths read from an .ac on the same grid.
# Prints "name = value" figures; exits non-zero when a run or the fit fails.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]

set fit_only [expr {"-fit_only" in $argv}]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} { puts stderr "model bench: $name is not set (run it from signoff)"; exit 1 }
}
set dir $env(SIGNOFF_DIR)

source [file join $root scripts run_deck.tcl]

# A deck of the model bench; the model's own decks load its compiled Verilog-A first.
proc run_deck {name body params outputs {edits {}}} {
    global dir
    set control {}
    if {[string match model* $name]} { set control [list "pre_osdi [file join $dir kotia.osdi]"] }
    return [run_deck::run "model bench" $name $body $params $outputs $edits $control]
}

proc one {echoed key} { return [run_deck::one "model bench" $echoed $key] }

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

cd $dir
# 1. tia_core (the extracted layout in this configuration), loaded by out_stage's input, with the dummy on its
# bias lines.
set core [run_deck core model_core.sp {} {core_dark_fwd.ac core_dark_rev.ac core_lit.ac core_lit.noise}]
set vgu [one $core vgu_v]
set vout_core [one $core vout_dark_v]
set vin0 [one $core vin_dark_v]
# 2. tia_dummy at the same gate (vgu), loaded by out_stage's inn.
set dummy [run_deck dummy model_dummy.sp [dict create vgu_set $vgu vout_core $vout_core] {dummy.noise}]
set vref [one $dummy vref_v]
# 3. out_stage between the two levels.
set out [run_deck out model_out.sp [dict create vout_core $vout_core vref_dummy $vref] {out.ac out.noise}]

# The fit; the dark core is the mean of its two sides of Vds = 0 (benches/model_core.sp).
set dark [model_fit::fit_core [model_fit::mean_rows [model_fit::read_table core_dark_fwd.ac 3] \
    [model_fit::read_table core_dark_rev.ac 3]]]
set lit [model_fit::fit_core [model_fit::read_table core_lit.ac 3]]
set stage [model_fit::fit_out [model_fit::read_table out.ac 3]]
set noise [model_fit::fit_noise [model_fit::read_table core_lit.noise 2] [model_fit::read_table dummy.noise 2] \
    [model_fit::read_table out.noise 2] [model_fit::read_table core_lit.ac 3]]
set gain [dict get $stage gain]
# Clip levels from the stage's offset, in the light's direction (polarity) and the other way.
set voff [one $out voff_v]
set swing_up [expr {[one $out vod_max_v] - $voff}]
set swing_down [expr {$voff - [one $out vod_min_v]}]
if {$swing_up <= 0 || $swing_down <= 0} { error "model bench: the output stage does not swing both ways" }
lassign [expr {[dict get $stage polarity] > 0 ? [list $swing_up $swing_down] : [list $swing_down $swing_up]}] vsw_l vsw_d
set params [dict create vin0 $vin0 zt_d [expr {$gain*[dict get $dark zt]}] zt_l [expr {$gain*[dict get $lit zt]}] \
    i_lit 5e-6 r_lf_d [dict get $dark r_lf] r_lf_l [dict get $lit r_lf] tau_d [dict get $lit tau] \
    fn_d [dict get $dark fn] fn_l [dict get $lit fn] q_d [dict get $dark q] q_l [dict get $lit q] \
    fo [dict get $stage fo] polarity [dict get $stage polarity] vcm [one $out vcm_out_v] \
    voff $voff vsw_l $vsw_l vsw_d $vsw_d s_w [dict get $noise s_w] f_c [dict get $noise f_c] s_f2 [dict get $noise s_f2]]
set fh [open kotia_model.spice w]
puts $fh "* KOTIA model parameters at $env(SIGNOFF_CORNER), fitted by scripts/model_fit.tcl from this folder's block runs"
puts $fh ".model kotia_fit kotia_model"
dict for {key value} $params { puts $fh [format "+ %s=%.8g" $key $value] }
close $fh
dict for {key value} $params { figure fit_$key $value }
figure fit_noise_rms_na [expr {1e9*[dict get $noise rms]}]

# 4. The model in ngspice, compiled here from model/kotia.va.
if {[catch {exec openvaf [file join $root model kotia.va] -o kotia.osdi > openvaf.log 2>@1}]} {
    error "model bench: openvaf failed; see openvaf.log"
}
set model [run_deck model model_va.sp {} {model_dark.ac model_lit.ac}]
foreach state {dark lit} {
    set rows [model_fit::read_table model_$state.ac 3]
    set tones [model_fit::curve_tones $rows 1e6]
    set zt_model($state) [expr {[lindex $tones 0 1]/1000}]
    set bw_model($state) [model_fit::bw_from_tones $tones]
    figure zt_${state}_kohm $zt_model($state)
    figure bw_${state}_mhz $bw_model($state)
}
figure noise_lit_na [expr {1e9*[one $model in_lit_rms]}]
if {$fit_only} exit

# 5. The whole TIA on transistors at this corner: the ac bench's deck, both states, its bandwidth read from its
# .ac on the same grid and by the same rule as the model's above. (The model itself is not run through that
# deck: after an optran ngspice keeps the integration conductance of the model's ddt() terms in its AC, as it does
# a diode's, and the model's .ac there read Zt at half its value; design notes.)
set tia [run_deck tia ac.sp {} {zt_tones.dat} {{^set confirm_tones = 1$} {set confirm_tones = 0}}]
set lights [dict get $tia light_ua]
if {[llength $lights] != 2 || [lindex $lights 0] != 0} { error "model bench: the transistor run printed lights $lights" }
set pairs {}
foreach state {dark lit} i {0 1} {
    set zt_tia [lindex [dict get $tia zt_kohm] $i]
    set bw_tia [lindex [dict get $tia bw_mhz] $i]
    if {![string is double -strict $bw_tia] || $bw_tia <= 0} { error "model bench: the transistors' $state bandwidth is '$bw_tia'" }
    figure tia_zt_${state}_kohm $zt_tia
    figure tia_bw_${state}_mhz $bw_tia
    figure bw_err_${state}_pct [model_fit::worst_err_pct [list [list $bw_model($state) $bw_tia]]]
    lappend pairs [list $bw_model($state) $bw_tia]
}
figure bw_err_pct [model_fit::worst_err_pct $pairs]
