#!/usr/bin/env tclsh
# Runs one bench of nabra_ptat in ngspice in its own run folder and writes its results.
#   tclsh bench/run.tcl -view sch|pex -corner tt|ff|ss -resmodel kit|tc -bench dc|ramp1m|ramp1u
#         -vfin V (ramp benches) -out DIR -tb TBNETLIST -dut DUTNETLIST ?-iref DCRESULTS?
#         ?-temps {-20 27 85}? ?-vcomp {1.8 3.6}? ?-vstep 0.05? ?-tdwell 5e-4? ?-timeout S?
# The DC bench steps the supply from the low to the high end of spec/corners.tsv in -vstep
# volts, each step held -tdwell seconds (bench/dc.control says why), and reads every step.
# The same bench runs on the schematic or on the extracted netlist: -view selects the netlist
# (-dut) that replaces the DUT subcircuit of the xschem bench netlist.
# Output: DIR/results.tsv (view corner resmodel bench quantity temp vdd value), DIR/deck.spice,
# DIR/ngspice.log (standard output, where the RESULT lines are read) and DIR/ngspice.err (its
# messages, kept apart so that they cannot break a RESULT line). Exit non-zero if ngspice fails,
# times out, or any expected result is missing; if a node the bench names (a .nodeset on the
# DUT) is not a node of the DUT netlist; or if ngspice says it ignored a nodeset or an initial
# condition (a bench that silently lost its start-up help would judge a different circuit).
source [file join [file dirname [info script]] .. lib nabra.tcl]

array set opt {-view sch -corner tt -resmodel kit -bench dc -vfin 1.8 -out "" -tb "" -dut ""
               -iref "" -temps {-20 27 85} -vcomp {1.8 3.6} -vload 0.9 -vstep 0.05 -tdwell 5e-4
               -timeout 900 -kit sky130A}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-out -tb -dut} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }
if {$opt(-bench) ni {dc ramp1m ramp1u}} { nabra::die "bench must be dc, ramp1m or ramp1u" }

# Extract one .subckt block (case-insensitive name) from a netlist text; returns {block rest}.
proc split_subckt {text name} {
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
proc block_nodes {block} {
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
proc dut_instance {tbrest} {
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
proc startup_currents {block inst} {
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

if {[catch {
    nabra::need_tool ngspice
    set kd [nabra::kit_dir $opt(-kit)]
    set lib [nabra::need_file [file join $kd libs.tech combined sky130.lib.spice] "kit model library"]
    set spinit [nabra::need_file [file join $kd libs.tech combined spinit] "kit spinit"]
    set tbtext [nabra::slurp [nabra::need_file $opt(-tb) "bench netlist"]]
    lassign [split_subckt $tbtext nabra_ptat] schblock tbrest
    if {$opt(-view) eq "sch"} {
        set duttext [nabra::slurp [nabra::need_file $opt(-dut) "schematic netlist"]]
    } else {
        set duttext [nabra::slurp [nabra::need_file $opt(-dut) "extracted netlist"]]
    }
    set dutblock [lindex [split_subckt $duttext nabra_ptat] 0]
    # the DUT's ports in the order the project declares them (spec/pins.tsv)
    source [file join $nabra::root signoff signoff_lib.tcl]
    set ports [so::declared_ports [file join $nabra::root spec pins.tsv] nabra_ptat]
    set want ".subckt nabra_ptat [join $ports { }]"
    if {[string tolower [regexp -all -inline {\S+} [lindex [split $dutblock \n] 0]]] ne [string tolower [regexp -all -inline {\S+} $want]]} {
        error "DUT subcircuit line is not '$want': [lindex [split $dutblock \n] 0]"
    }
    # The DUT of an extracted netlist may call further subcircuits defined in the same file.
    if {$opt(-view) eq "sch"} {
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
            error "the bench names node $inst.$n, which the $opt(-view) netlist of the DUT does not have"
        }
    }
    set tcinc ""
    if {$opt(-resmodel) eq "tc"} {
        set n [regsub -all {sky130_fd_pr__res_xhigh_po} $dutall {nabra_tc_res_xhigh_po} dutall]
        if {$n == 0} { error "resmodel tc: no res_xhigh_po instance found in the DUT netlist" }
        set tcf [file join $opt(-out) res_xhigh_po_tc.spice]
        if {[catch {exec tclsh [file join $nabra::root bench tcmodel.tcl] $tcf $opt(-kit)} msg]} { error "tc model: $msg" }
        set tcinc ".include [file normalize $tcf]\n"
    }
    regsub -all -line {^\.end\s*$} $tbrest {} tbrest
    regsub -all -line {^\.GLOBAL GND\s*$} $tbrest {} tbrest

    set temps $opt(-temps)
    # Conditions named once, in spec/corners.tsv.
    set clow [nabra::corners compliance_low]
    set cmargin [nabra::corners compliance_rail_margin]
    set band [expr {1.0 - [nabra::corners settle_fraction]/100.0}]
    foreach {n v} [list compliance_low $clow compliance_rail_margin $cmargin settle_band $band] {
        if {![string is double -strict $v]} { error "spec/corners.tsv: $n is not a number: '$v'" }
    }
    switch $opt(-bench) {
        dc {
            set ctl [nabra::slurp [file join $nabra::root bench dc.control]]
            set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
            foreach v $opt(-vcomp) {
                if {$v < $vmin || $v > $vmax} { error "supply $v V outside the range $vmin..$vmax V of spec/corners.tsv" }
            }
            set vstep $opt(-vstep); set tdwell $opt(-tdwell)
            foreach {n v} [list "supply step" $vstep "dwell time" $tdwell] {
                if {![string is double -strict $v] || $v <= 0} { error "$n '$v' is not a positive number" }
            }
            set npts [expr {int(round(($vmax - $vmin) / $vstep)) + 1}]
            if {abs($vmin + ($npts - 1) * $vstep - $vmax) > 1e-9} { error "supply step $vstep V does not divide $vmin..$vmax V" }
            # the staircase: step k holds vmin + k*vstep from k*tdwell (+10 us edge) to (k+1)*tdwell
            set pwl [list 0 $vmin]
            for {set k 1} {$k < $npts} {incr k} {
                lappend pwl [format %.6g [expr {$k * $tdwell}]] [format %.6g [expr {$vmin + ($k - 1) * $vstep}]]
                lappend pwl [format %.6g [expr {$k * $tdwell + 1e-5}]] [format %.6g [expr {$vmin + $k * $vstep}]]
            }
            lappend pwl [format %.6g [expr {$npts * $tdwell}]] [format %.6g $vmax]
            # the load voltage steps over the compliance window; vload must be one of its steps
            set cstep 0.05
            if {abs(($opt(-vload) - $clow) / $cstep - round(($opt(-vload) - $clow) / $cstep)) > 1e-6} {
                error "load voltage $opt(-vload) V is not a step of the compliance window from $clow V in $cstep V"
            }
            set pre "set temps = ( $temps )\nset vcomp = ( $opt(-vcomp) )\nset vload = $opt(-vload)\nset clow = $clow\nset cmargin = $cmargin\nset cstep = $cstep\n"
            append pre "set nstair = $npts\nset tdwell = $tdwell\nset tstair = [format %.6g [expr {$npts * $tdwell}]]\nset vmin = $vmin\nset vstair = ( $pwl )\n"
            set params ""
            set expect [expr {[llength $temps] * (2 * $npts + [llength $opt(-vcomp)])}]
        }
        ramp1m - ramp1u {
            # the two supply ramps of spec/corners.tsv; the run goes on 400 us past the ramp,
            # twice the settling limit
            set tramp [nabra::corners [expr {$opt(-bench) eq "ramp1m" ? "ramp_slow" : "ramp_fast"}] -si]
            set tstop [expr {$tramp + 4e-4}]
            set ctl [nabra::slurp [file join $nabra::root bench ramp.control]]
            # DC reference currents from this view/corner/resmodel's DC bench at vfin.
            set irefs {}
            set dcres [nabra::slurp [nabra::need_file $opt(-iref) "DC results for the ramp reference"]]
            foreach t $temps {
                set found ""
                foreach l [split $dcres \n] {
                    lassign [split $l \t] v c r b q tt vv val
                    if {$b eq "dc" && $q eq "imaster" && $tt == $t && $vv == $opt(-vfin)} { set found $val }
                }
                if {$found eq "" || ![string is double -strict $found] || $found <= 0} {
                    error "no usable DC reference current at $t C, $opt(-vfin) V in $opt(-iref)"
                }
                lappend irefs $found
            }
            set pre "set temps = ( $temps )\nset tramp = $tramp\nset tstop = $tstop\nset vfin = $opt(-vfin)\nset bench = $opt(-bench)\nset band = $band\n"
            set k 0
            foreach i $irefs { append pre "let iref_$k = $i\n"; incr k }
            set params ".param tramp=$tramp vfin=$opt(-vfin)\n"
            set expect [expr {5*[llength $temps]}]
            # the start-up devices' drain currents, saved and summed (see bench/ramp.control)
            set ist [startup_currents $dutblock $inst]
            set sums {}
            foreach v $ist { lappend sums "abs($v)" }
            set ctl [string map [list @STARTSAVE@ "save all [join $ist { }]" @ISTART@ [join $sums { + }]] $ctl]
        }
    }
    file mkdir $opt(-out)
    set deck "* nabra_ptat bench $opt(-bench), view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)\n"
    append deck ".lib $lib $opt(-corner)\n" $tcinc $params
    append deck "* ---- DUT ($opt(-view))\n" $dutall "\n* ---- bench stimulus (xschem)\n" $tbrest "\n"
    append deck ".control\n" $pre $ctl "quit\n.endc\n.end\n"
    nabra::spit [file join $opt(-out) deck.spice] $deck
    nabra::spit [file join $opt(-out) .spiceinit] "[nabra::slurp $spinit]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $opt(-out)
    set status [catch {exec timeout $opt(-timeout) ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
    cd $here
    set logtext [nabra::slurp [file join $opt(-out) ngspice.log]]
    set errtext [nabra::slurp [file join $opt(-out) ngspice.err]]
    if {$status} { error "ngspice failed or timed out ($msg); see [file join $opt(-out) ngspice.log] and ngspice.err" }
    foreach l [split "$logtext\n$errtext" \n] {
        if {[regexp -nocase {nodeset on non-existent node|\mic on non-existent node|(nodeset|\.ic)\M.*\mignored} $l]} {
            error "ngspice dropped a start-up condition: '[string trim $l]'; see [file join $opt(-out) ngspice.log] and ngspice.err"
        }
    }
    set rows {}
    foreach l [split $logtext \n] {
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> b q t v val]} {
            if {[string match RESULT* $l]} { error "unparsed result line: $l" }
            continue
        }
        if {![string is double -strict $val] && $val ne "inf"} { set val nan }
        lappend rows [join [list $opt(-view) $opt(-corner) $opt(-resmodel) $b $q $t $v $val] \t]
    }
    if {[llength $rows] != $expect} {
        error "expected $expect results, ngspice printed [llength $rows]; see [file join $opt(-out) ngspice.log]"
    }
    nabra::spit [file join $opt(-out) results.tsv] "[join $rows \n]\n"
} err]} { nabra::die "$opt(-bench) $opt(-view) $opt(-corner) $opt(-resmodel): $err" }
puts "$opt(-bench) $opt(-view) $opt(-corner) $opt(-resmodel): [llength $rows] results in $opt(-out)"
