# Tests of the thin-oxide list generator, scripts/oxide_list.tcl: reading and flattening the netlists, the
# pumped rail's domain, the devices picked, and its ngspice measurement on known voltages (tcltest).

package require tcltest 2.2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases oxide]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oxide_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join $root scripts oxide_list.tcl]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc flat_case {name} {
    set subckts [dict create]
    oxide::read_subckts [read_case $name] subckts
    set devices {}
    oxide::flatten $subckts kotia xdut {iin outp outn ibias vdd 0} devices
    return $devices
}

proc picked_paths {devices} {
    set domain [oxide::domain $devices xdut.xtop.vpump {vdd 0}]
    return [lsort [lmap device [oxide::thin_devices $devices $domain] {lindex $device 0}]]
}

# ---- reading and flattening ------------------------------------------------------------------------------

test read-1.1 {continuation lines join their element; parameters are dropped} -body {
    set subckts [dict create]
    oxide::read_subckts [read_case pumped.spice] subckts
    lassign [dict get $subckts leaf_gate] ports elements
    list $ports [lsearch -inline -index 0 $elements xmthin]
} -result {{vp g mid vdd vss} {xmthin mid g vss vss sky130_fd_pr__nfet_01v8}}

test read-1.2 {a continuation line with nothing before it fails} -body {
    set subckts [dict create]
    oxide::read_subckts [read_case bad_continuation.spice] subckts
} -returnCodes error -match glob -result {continuation line with nothing before it*}

test read-1.3 {a subcircuit with no .ends fails} -body {
    set subckts [dict create]
    oxide::read_subckts [read_case open_subckt.spice] subckts
} -returnCodes error -result {subcircuit kotia has no .ends}

test flatten-1.1 {nets take hierarchical names; ports map to the parent's nets} -body {
    set devices [flat_case pumped.spice]
    lsearch -inline -index 0 $devices xdut.xtop.xgate.xmthin
} -result {xdut.xtop.xgate.xmthin mos sky130_fd_pr__nfet_01v8 {xdut.xtop.mid xdut.xtop.g 0 0}}

test flatten-1.2 {a subcircuit that no file defines fails} -body {
    flat_case missing_leaf.spice
} -returnCodes error -result {xdut.xtop: no kit device or subcircuit named kotia_wired}

test flatten-1.3 {an instance with the wrong node count fails} -body {
    flat_case wrong_ports.spice
} -returnCodes error -result {xdut.xl: leaf has 3 ports, given 2 nodes}

# ---- the domain and the devices picked -------------------------------------------------------------------

test domain-1.1 {channels, resistors and capacitors carry the domain; gates and supplies stop it} -body {
    lsort [oxide::domain [flat_case pumped.spice] xdut.xtop.vpump {vdd 0}]
} -result {xdut.xtop.g xdut.xtop.vpump xdut.xtop.xgate.s}

test picked-1.1 {thin devices on a domain net are picked; 5 V devices and thin ones off it are not} -body {
    picked_paths [flat_case pumped.spice]
} -result {xdut.xtop.xgate.xmthin xdut.xtop.xmin}

test picked-1.2 {a block listed whole adds its thin devices off the domain, never its 5 V ones} -body {
    set devices [flat_case pumped.spice]
    set domain [oxide::domain $devices xdut.xtop.vpump {vdd 0}]
    lsort [lmap device [oxide::thin_devices $devices $domain {xdut.xtop.xgate}] {lindex $device 0}]
} -result {xdut.xtop.xgate.xmsafe xdut.xtop.xgate.xmthin xdut.xtop.xmin}

# ---- the measurement, in ngspice on known voltages -------------------------------------------------------

# A flat deck with the picked devices' nets driven by sources; returns {oxide_max_v worst_line}
proc run_meas {g_wave iin_wave} {
    set devices [flat_case pumped.spice]
    set domain [oxide::domain $devices xdut.xtop.vpump {vdd 0}]
    lassign [oxide::control_text [oxide::thin_devices $devices $domain]] save meas
    set deck "oxide measurement test\n"
    append deck "vg xdut.xtop.g 0 pwl($g_wave)\nvmid xdut.xtop.mid 0 dc 1\nviin iin 0 pwl($iin_wave)\n"
    append deck "rg xdut.xtop.g 0 1k\nrmid xdut.xtop.mid 0 1k\nriin iin 0 1k\n"
    append deck ".control\n$save\ntran 10n 2u\n$meas\n.endc\n.end\n"
    set path [file join $::scratch oxide_[clock clicks].sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [exec ngspice -b $path 2>@1]
    if {![regexp {oxide_max_v = (\S+)} $log -> value]} { error "no oxide_max_v in ngspice's output" }
    if {![regexp {oxide worst: ([^\n]+)} $log -> worst]} { error "no worst device in ngspice's output" }
    return [list [format %.4f $value] $worst]
}

test meas-1.1 {the gate's 2.2 V peak to ground is the worst, on both devices that see it} -body {
    run_meas {0 0 1u 2.2 2u 0} {0 0 2u 0}
} -result {2.2000 {0 to xdut.xtop.g on xdut.xtop.xgate.xmthin, xdut.xtop.xmin}}

test meas-1.2 {a larger voltage in the last pair measured wins: the input 0.5 V below ground} -body {
    run_meas {0 0 1u 2.2 2u 0} {0 0 1u -0.5 2u 0}
} -result {2.7000 {iin to xdut.xtop.g on xdut.xtop.xmin}}

test meas-1.3 {a negative gate counts by its magnitude, against the 1 V drain} -body {
    run_meas {0 0 1u -1.5 2u 0} {0 0 2u 0}
} -result {2.5000 {xdut.xtop.g to xdut.xtop.mid on xdut.xtop.xgate.xmthin}}

# ---- the command -----------------------------------------------------------------------------------------

test main-1.1 {too few arguments fail} -body {
    oxide::main {build/oxide}
} -returnCodes error -match glob -result {usage:*}

test main-1.2 {a netlist where the rail's domain holds no thin device fails} -body {
    set path [file join $::scratch nothin.spice]
    set handle [open $path w]
    puts $handle ".subckt kotia iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd vss\nxtop iin vdd vss kotia_wired\n.ends"
    puts $handle ".subckt kotia_wired iin vdd vss\nrp vpump vss 1meg\n.ends"
    close $handle
    oxide::main [list [file join $::scratch out] $path]
} -returnCodes error -result {no thin-oxide device shares a net with xdut.xtop.vpump's domain}

test main-1.3 {a missing file fails} -body {
    oxide::main [list [file join $::scratch out] [file join $::cases no_such.spice]]
} -returnCodes error -match glob -result {couldn't open*}

test main-1.4 {the project's netlists (make netlists first): the feedback devices, the gain shunts, gate_buf's follower, the canceller's amplifier and the overload clamp's switch, detector and logic are picked} -body {
    set files [list [file join $root cells kotia.spice] [file join $root cells gain_ctrl.spice] [file join $root cells ovl_clamp_wired.spice] [file join $root cells junctions.spice] \
        [file join $root cells out_stage_wells.spice] {*}[glob [file join $root build xschem *.spice]]]
    set subckts [dict create]
    foreach file $files { set h [open $file]; oxide::read_subckts [read $h] subckts; close $h }
    set devices {}
    oxide::flatten $subckts kotia xdut {iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0} devices
    set domain [oxide::domain $devices xdut.xtop.vpump {vdd 0}]
    set paths [lmap device [oxide::thin_devices $devices $domain $oxide::whole_blocks] {lindex $device 0}]
    lmap want {xdut.xtop.xcore.xmfb xdut.xtop.xcore.xr1 xdut.xtop.xcore.xr8 xdut.xtop.xdummy.xmfb
        xdut.xtop.xbuf.xmpf xdut.xtop.xgain.xshunts.xs1a xdut.xtop.xgain.xshunts.xs7
        xdut.xtop.xgain.xcancel.xmcs xdut.xtop.xgain.xcancel.xmpa xdut.xtop.xclamp.xclamp.xmsw
        xdut.xtop.xclamp.xclamp.xmdi xdut.xtop.xclamp.xclamp.xmpi} { expr {$want in $paths} }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
