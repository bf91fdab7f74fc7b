# Thin-oxide check lists for the benches, generated from KOTIA's netlists: every 1.8 V MOSFET that shares a net
# with the pumped rail's domain or sits in a listed block, and the ngspice lines that save its nets and measure its
# largest terminal voltage.

namespace eval oxide {
    variable thin_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8
        sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt}
    # kit devices and their node counts; anything else instantiated must be a subcircuit read from the files
    variable kit_nodes {mos 4 res 3 cap 2}
    # blocks listed whole, off the pumped domain too: the canceller's logic and amplifier stand the word's edges
    # (Miller overshoot past both rails) and sit near the rails when off; the overload clamp's switch and logic are
    # kicked by the input's and fb's fast edges
    variable whole_blocks {xdut.xtop.xgain.xcancel xdut.xtop.xclamp}
}

# Subcircuits of a SPICE text: name -> {ports elements}, an element {name nodes model}
proc oxide::read_subckts {text subckts_var} {
    upvar 1 $subckts_var subckts
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "continuation line with nothing before it: $raw" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$current ne ""} { error "subcircuit [lindex $words 1] opens inside $current" }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] { if {[string first = $word] < 0} { lappend ports $word } }
            set elements {}
        } elseif {$key eq ".ends"} {
            if {$current eq ""} { error ".ends with no open subcircuit" }
            dict set subckts $current [list $ports $elements]
            set current ""
        } elseif {$current ne "" && [string match {[xXcCrR]*} $key]} {
            set plain {}
            foreach word $words { if {[string first = $word] < 0} { lappend plain $word } }
            lappend elements $plain
        }
    }
    if {$current ne ""} { error "subcircuit $current has no .ends" }
}

proc oxide::kit_kind {model} {
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} { return mos }
    if {[regexp {^sky130_fd_pr__res_} $model]} { return res }
    if {[regexp {^sky130_fd_pr__cap_} $model]} { return cap }
    return ""
}

# Flatten subcircuit NAME with its ports on NETS (hierarchical names); collect devices {path kind model nodes}
# and plain two-terminal elements.
proc oxide::flatten {subckts name path nets devices_var} {
    upvar 1 $devices_var devices
    variable kit_nodes
    if {![dict exists $subckts $name]} { error "subcircuit $name is instantiated but defined in no file read" }
    lassign [dict get $subckts $name] ports elements
    if {[llength $ports] != [llength $nets]} { error "$path: $name has [llength $ports] ports, given [llength $nets]" }
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    set prefix [expr {$path eq "" ? "" : "$path."}]
    foreach element $elements {
        set inst [lindex $element 0]
        set first [string tolower [string index $inst 0]]
        set local {}
        if {$first eq "x"} {
            # the first word after the nodes is the model or subcircuit: try the kit's node counts, then the files'
            set found 0
            foreach {kind count} $kit_nodes {
                set model [lindex $element [expr {$count + 1}]]
                if {[oxide::kit_kind $model] eq $kind} { set found 1; break }
            }
            if {!$found} {
                set model [lindex $element end]
                if {![dict exists $subckts $model]} { error "$prefix$inst: no kit device or subcircuit named $model" }
                set count [llength [lindex [dict get $subckts $model] 0]]
                if {[llength $element] != $count + 2} {
                    error "$prefix$inst: $model has $count ports, given [expr {[llength $element] - 2}] nodes"
                }
                set kind sub
            }
            set nodes [lrange $element 1 $count]
        } else {
            set kind [expr {$first eq "c" ? "cap" : "res"}]
            set model ""
            set nodes [lrange $element 1 2]
        }
        foreach node $nodes {
            if {$node eq "0"} { lappend local 0
            } elseif {[dict exists $map $node]} { lappend local [dict get $map $node]
            } else { lappend local $prefix[string tolower $node] }
        }
        if {$kind eq "sub"} {
            oxide::flatten $subckts $model $prefix[string tolower $inst] $local devices
        } else {
            lappend devices [list $prefix[string tolower $inst] $kind $model $local]
        }
    }
}

# Nets reachable from SEED through channels, resistors and capacitors, stopping at the supplies
proc oxide::domain {devices seed supplies} {
    set reach [dict create $seed 1]
    set grew 1
    while {$grew} {
        set grew 0
        foreach device $devices {
            lassign $device path kind model nodes
            set linked [expr {$kind eq "mos" ? [list [lindex $nodes 0] [lindex $nodes 2]] : [lrange $nodes 0 1]}]
            set hit 0
            foreach net $linked { if {[dict exists $reach $net]} { set hit 1 } }
            if {!$hit} continue
            foreach net $linked {
                if {$net in $supplies || [dict exists $reach $net]} continue
                dict set reach $net 1
                set grew 1
            }
        }
    }
    return [dict keys $reach]
}

# The thin-oxide devices with a terminal in DOMAIN or a path inside one of BLOCKS: {path model nodes}
proc oxide::thin_devices {devices domain {blocks {}}} {
    variable thin_models
    set picked {}
    foreach device $devices {
        lassign $device path kind model nodes
        if {$kind ne "mos" || $model ni $thin_models} continue
        set hit 0
        foreach block $blocks { if {[string first "$block." $path] == 0} { set hit 1 } }
        foreach net $nodes { if {$net in $domain} { set hit 1 } }
        if {$hit} { lappend picked [list $path $model $nodes] }
    }
    return $picked
}

proc oxide::vector {net} { return [expr {$net eq "0" ? "0" : "v($net)"}] }

# ngspice lines: saves (before the analysis) and the measurement of the largest voltage across any two
# terminals over the whole transient, with the worst device named
proc oxide::control_text {picked} {
    set nets [dict create]
    set pairs [dict create]
    foreach device $picked {
        lassign $device path model nodes
        set distinct [lsort -unique $nodes]
        foreach net $distinct { if {$net ne "0"} { dict set nets $net 1 } }
        foreach a $distinct {
            foreach b $distinct {
                if {[string compare $a $b] < 0} { dict lappend pairs [list $a $b] $path }
            }
        }
    }
    set save "* generated by scripts/oxide_list.tcl from KOTIA's netlists; do not edit\n"
    foreach net [dict keys $nets] { append save "save [oxide::vector $net]\n" }
    set meas "* generated by scripts/oxide_list.tcl from KOTIA's netlists; do not edit\n"
    append meas "* [llength $picked] thin-oxide devices share a net with the pumped rail's domain or sit in a block listed\n"
    append meas "* whole: the largest voltage across any two terminals of any of them, over the whole transient (their\n"
    append meas "* rating is 1.98 V)\n"
    set k 0
    append meas "let oxide_max_v = 0\nlet oxide_worst = -1\n"
    foreach pair [dict keys $pairs] {
        lassign $pair a b
        append meas "let ox_$k = vecmax(abs([oxide::vector $a] - [oxide::vector $b]))\n"
        append meas "if ox_$k > oxide_max_v\n  let oxide_max_v = ox_$k\n  let oxide_worst = $k\nend\n"
        incr k
    }
    append meas "echo \"oxide_max_v = \$&oxide_max_v\"\n"
    set k 0
    foreach pair [dict keys $pairs] {
        append meas "if oxide_worst = $k\n  echo \"oxide worst: [join $pair { to }] on [join [dict get $pairs $pair] {, }]\"\nend\n"
        incr k
    }
    return [list $save $meas [llength $picked] [dict size $pairs]]
}

proc oxide::main {argv} {
    if {[llength $argv] < 2} { error "usage: oxide_list.tcl OUTDIR NETLIST..." }
    set outdir [lindex $argv 0]
    set subckts [dict create]
    foreach file [lrange $argv 1 end] {
        set handle [open $file]
        set text [read $handle]
        close $handle
        oxide::read_subckts $text subckts
    }
    # the benches instantiate kotia as xdut on iin outp outn ibias g1n..g7n vdd 0
    set devices {}
    oxide::flatten $subckts kotia xdut {iin outp outn ibias g1n g2n g3n g4n g5n g6n g7n vdd 0} devices
    set domain [oxide::domain $devices xdut.xtop.vpump {vdd 0}]
    set picked [oxide::thin_devices $devices $domain $oxide::whole_blocks]
    if {[llength $picked] == 0} { error "no thin-oxide device shares a net with xdut.xtop.vpump's domain" }
    lassign [oxide::control_text $picked] save meas devices_n pairs_n
    file mkdir $outdir
    foreach {name text} [list oxide_save.inc $save oxide_meas.inc $meas] {
        set handle [open [file join $outdir $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    puts "oxide list: $devices_n thin-oxide devices, $pairs_n terminal pairs"
}

if {[info script] eq $::argv0} {
    if {[catch {oxide::main $argv} message]} { puts stderr "oxide_list: $message"; exit 1 }
}
