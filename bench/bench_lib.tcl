# Shared procs of the bench runners (bench/run.tcl and the other bench/*.tcl runners).
# Source after lib/nabra.tcl. Namespace bench.
namespace eval bench {}

# Extract one .subckt block (case-insensitive name) from a netlist text; returns {block rest}.
proc bench::split_subckt {text name} {
    set lines [split $text \n]
    set in 0; set block {}; set rest {}; set found 0
    foreach l $lines {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set in 1; incr found }
        if {$in} { lappend block $l } else { lappend rest $l }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
    }
    if {$found != 1 || $in} { error "netlist has [expr {$in ? "an unterminated" : $found}] .subckt $name block(s), expected one" }
    return [list [join $block \n] [join $rest \n]]
}

# Nodes of the DUT subcircuit block (its ports and every node of its cards; lower case).
proc bench::block_nodes {block} {
    set nodes {}
    set lines [split $block \n]
    foreach w [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] { dict set nodes [string tolower $w] 1 }
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string match {[*.+]*} [lindex $w 0]]} { continue }
        set pos {}
        foreach x [lrange $w 1 end] { if {[string first = $x] >= 0} break; lappend pos $x }
        switch -- [string tolower [string index [lindex $w 0] 0]] {
            x - m - q { set pos [lrange $pos 0 end-1] }
            default   { set pos [lrange $pos 0 1] }
        }
        foreach n $pos { dict set nodes [string tolower $n] 1 }
    }
    return $nodes
}

# The DUT's instance name in the bench (the card that calls nabra_ptat).
proc bench::dut_instance {tbrest} {
    set found {}
    foreach l [split $tbrest \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 5 && [string match -nocase x* [lindex $w 0]] && [string equal -nocase [lindex $w end] nabra_ptat]} {
            lappend found [string tolower [lindex $w 0]]
        }
    }
    if {[llength $found] != 1} { error "bench netlist calls nabra_ptat [llength $found] times, expected once" }
    return [lindex $found 0]
}

# The start-up devices of the DUT: the MOS whose gate or drain/source is the start-up node X
# (the start-up capacitor's node; docs/conventions.md). Returns a list of ngspice current
# vectors (drain current of the kit's inner BSIM4 device), one per device.
proc bench::startup_currents {block inst} {
    set out {}
    foreach l [lrange [split $block \n] 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 6 || ![string match -nocase x* [lindex $w 0]]} { continue }
        set model [lindex $w 5]
        if {![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} { continue }
        lassign [lrange $w 1 4] d g s b
        if {[string equal -nocase $g X] || [string equal -nocase $d X] || [string equal -nocase $s X]} {
            lappend out "@m.$inst.[string tolower [lindex $w 0]].m[string tolower $model]\[id\]"
        }
    }
    if {![llength $out]} { error "no start-up device (a MOS on node X) found in the DUT netlist" }
    return $out
}


# Reads the xschem bench netlist TB and the DUT netlist of VIEW (sch: the schematic's block,
# pex: the extracted netlist with the subcircuits it calls), holds the DUT's subcircuit line to
# the declared port order (spec/pins.tsv) and every DUT node the bench names (v(x1.N)) to the
# DUT's nodes, and for resmodel tc renames the resistor models to the tc copy written into OUT.
# Returns a dict: dutblock, dutall (the text to put in the deck), tbrest (the bench without the
# DUT, .end and .GLOBAL GND), inst (the DUT instance), tcinc (an .include line or "").
proc bench::prepare {view tb dut resmodel out kit} {
    set tbtext [nabra::slurp [nabra::need_file $tb "bench netlist"]]
    lassign [split_subckt $tbtext nabra_ptat] schblock tbrest
    if {$view eq "sch"} {
        set duttext [nabra::slurp [nabra::need_file $dut "schematic netlist"]]
    } else {
        set duttext [nabra::slurp [nabra::need_file $dut "extracted netlist"]]
    }
    set dutblock [lindex [split_subckt $duttext nabra_ptat] 0]
    source [file join $nabra::root signoff signoff_lib.tcl]
    set ports [so::declared_ports [file join $nabra::root spec pins.tsv] nabra_ptat]
    set want ".subckt nabra_ptat [join $ports { }]"
    if {[string tolower [regexp -all -inline {\S+} [lindex [split $dutblock \n] 0]]] ne [string tolower [regexp -all -inline {\S+} $want]]} {
        error "DUT subcircuit line is not '$want': [lindex [split $dutblock \n] 0]"
    }
    # The DUT of an extracted netlist may call further subcircuits defined in the same file.
    if {$view eq "sch"} {
        set dutall $dutblock
    } else {
        set dutall $duttext
        regsub -all -line {^\.end\s*$} $dutall {} dutall
    }
    # Every DUT node the bench names (.nodeset v(x1.N)) must be a node of the DUT netlist: an
    # extracted netlist that renamed or lost a net would otherwise drop the nodeset silently.
    set inst [dut_instance $tbrest]
    set dutnodes [block_nodes $dutblock]
    foreach {all n} [regexp -all -inline -nocase "v\\(${inst}\\.(\[^)\\s\]+)\\)" $tbrest] {
        if {![dict exists $dutnodes [string tolower $n]]} {
            error "the bench names node $inst.$n, which the $view netlist of the DUT does not have"
        }
    }
    set tcinc ""
    if {$resmodel eq "tc"} {
        set n [regsub -all {sky130_fd_pr__res_xhigh_po} $dutall {nabra_tc_res_xhigh_po} dutall]
        if {$n == 0} { error "resmodel tc: no res_xhigh_po instance found in the DUT netlist" }
        set tcf [file join $out res_xhigh_po_tc.spice]
        if {[catch {exec tclsh [file join $nabra::root bench tcmodel.tcl] $tcf $kit} msg]} { error "tc model: $msg" }
        set tcinc ".include [file normalize $tcf]\n"
    }
    regsub -all -line {^\.end\s*$} $tbrest {} tbrest
    regsub -all -line {^\.GLOBAL GND\s*$} $tbrest {} tbrest
    return [dict create dutblock $dutblock dutall $dutall tbrest $tbrest inst $inst tcinc $tcinc]
}

# Writes OUT/deck.spice (title, the model library line LIBLINE, HEAD: includes and params, the
# DUT, the bench, and a .control block of PRE and CTL), OUT/.spiceinit (the kit's spinit, one
# thread), runs ngspice in OUT (standard output to ngspice.log, messages to ngspice.err), fails
# on a failed or timed-out run and on a dropped nodeset or initial condition. Returns the
# RESULT lines as a list of {bench quantity temp vdd value} (value 'nan' unless a number or inf);
# a line starting RESULT that does not parse is an error.
proc bench::run_deck {out title libline head p pre ctl timeout kit} {
    set kd [nabra::kit_dir $kit]
    set spinit [nabra::need_file [file join $kd libs.tech combined spinit] "kit spinit"]
    file mkdir $out
    set deck "* $title\n$libline\n[dict get $p tcinc]$head"
    append deck "* ---- DUT\n[dict get $p dutall]\n* ---- bench stimulus (xschem)\n[dict get $p tbrest]\n"
    append deck ".control\n$pre$ctl\nquit\n.endc\n.end\n"
    nabra::spit [file join $out deck.spice] $deck
    nabra::spit [file join $out .spiceinit] "[nabra::slurp $spinit]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $out
    set status [catch {exec timeout $timeout ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
    cd $here
    set logtext [nabra::slurp [file join $out ngspice.log]]
    set errtext [nabra::slurp [file join $out ngspice.err]]
    if {$status} { error "ngspice failed or timed out ($msg); see [file join $out ngspice.log] and ngspice.err" }
    foreach l [split "$logtext\n$errtext" \n] {
        if {[regexp -nocase {nodeset on non-existent node|\mic on non-existent node|(nodeset|\.ic)\M.*\mignored} $l]} {
            error "ngspice dropped a start-up condition: '[string trim $l]'; see [file join $out ngspice.log] and ngspice.err"
        }
    }
    set rows {}
    foreach l [split $logtext \n] {
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> b q t v val]} {
            if {[string match RESULT* $l]} { error "unparsed result line: $l" }
            continue
        }
        if {![string is double -strict $val] && $val ne "inf"} { set val nan }
        lappend rows [list $b $q $t $v $val]
    }
    return $rows
}

# Writes OUT/results.tsv from ROWS ({bench quantity temp vdd value}), prefixed with view,
# corner and resistor model; fails unless there are exactly EXPECT rows.
proc bench::write_results {out view corner resmodel rows expect} {
    if {[llength $rows] != $expect} {
        error "expected $expect results, ngspice printed [llength $rows]; see [file join $out ngspice.log]"
    }
    set lines {}
    foreach r $rows { lappend lines [join [concat [list $view $corner $resmodel] $r] \t] }
    nabra::spit [file join $out results.tsv] "[join $lines \n]\n"
}

# CPU time (s, user + system) of the child processes this process has waited for so far, from
# /proc/self/stat (cutime, cstime): the difference across a run_deck is the CPU time of its
# ngspice run.
proc bench::children_cpu {} {
    set s [nabra::slurp /proc/self/stat]
    set f [regexp -all -inline {\S+} [string range $s [expr {[string last ")" $s] + 1}] end]]
    # fields after the command name start at field 3 (state); cutime and cstime are fields 16, 17
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $f 13] + [lindex $f 14]) / double($ticks)}]
}
