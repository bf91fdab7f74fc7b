# Runs a bench deck inside a signoff command bench's run folder, with the corner's header and netlist, and reads
# back the "name = value" lines that it echoed. Shared by the model bench and the gain walk.
namespace eval run_deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Writes deck NAME.sp in $SIGNOFF_DIR (header, leaf netlists, the given control lines, the body of benches/BODY
# with its includes made absolute, PARAMS, the corner's vdd last, as signoff's own decks have it), runs ngspice,
# and returns the echoed lines as a dict of lists; fails on a non-zero exit or a missing output file. EDITS is a
# list of {pattern replacement} pairs, each applied to the body's lines and each required to match a line. WHO
# names the bench in errors.
proc run_deck::run {who name body params outputs {edits {}} {control {}}} {
    global env
    variable root
    set dir $env(SIGNOFF_DIR)
    set fh [open [file join $root benches $body]]
    set lines [lrange [split [read $fh] \n] 1 end]
    close $fh
    foreach {pattern replacement} $edits {
        set hits [lsearch -all -regexp $lines $pattern]
        if {![llength $hits]} { error "$who: no line of $body matches '$pattern'" }
        foreach i $hits { lset lines $i [regsub $pattern [lindex $lines $i] $replacement] }
    }
    set deck [list "KOTIA $who: $name" ".control" "set num_threads=1" {*}$control ".endc"]
    lappend deck ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path] && [file pathtype $path] eq "relative"
                && [file exists [file join $root benches $path]]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line] || [regexp -nocase {^\.end\s*$} $line]} continue
        lappend deck $line
    }
    dict for {key value} $params { lappend deck ".param $key=$value" }
    lappend deck ".param vdd=$env(SIGNOFF_VDD)" ".end"
    set fh [open [file join $dir $name.sp] w]; puts $fh [join $deck \n]; close $fh
    foreach out $outputs { file delete -force [file join $dir $out] }
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1}]} {
        error "$who: ngspice failed on $name.sp; see $name.log"
    }
    foreach out $outputs {
        if {![file exists [file join $dir $out]]} { error "$who: $name.sp wrote no $out; see $name.log" }
    }
    set echoed {}
    set fh [open [file join $dir $name.log]]
    foreach line [split [read $fh] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict lappend echoed $key $value }
    }
    close $fh
    return $echoed
}

# The last value echoed under KEY, which must be a number.
proc run_deck::one {who echoed key} {
    if {![dict exists $echoed $key]} { error "$who: no $key in the run's log" }
    set value [lindex [dict get $echoed $key] end]
    if {![string is double -strict $value]} { error "$who: $key is '$value'" }
    return $value
}
