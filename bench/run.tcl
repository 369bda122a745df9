#!/usr/bin/env tclsh
# Runs one bench of nabra_ptat in ngspice in its own run folder and writes its results.
#   tclsh bench/run.tcl -view sch|pex -corner tt|ff|ss -resmodel kit|tc -bench dc|ramp1m|ramp1u
#         -vfin V (ramp benches) -out DIR -tb TBNETLIST -dut DUTNETLIST ?-iref DCRESULTS?
#         ?-temps {-20 27 85}? ?-timeout S?
# The same bench runs on the schematic or on the extracted netlist: -view selects the netlist
# (-dut) that replaces the DUT subcircuit of the xschem bench netlist.
# Output: DIR/results.tsv (view corner resmodel bench quantity temp vdd value), DIR/deck.spice,
# DIR/ngspice.log. Exit non-zero if ngspice fails, times out, or any expected result is missing.
source [file join [file dirname [info script]] .. lib nabra.tcl]

array set opt {-view sch -corner tt -resmodel kit -bench dc -vfin 1.8 -out "" -tb "" -dut ""
               -iref "" -temps {-20 27 85} -vdds {1.8 2.5 3.3 3.6} -vcomp {1.8 3.6} -vload 0.9 -timeout 900
               -kit sky130A}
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
    if {![regexp -nocase {^\.subckt\s+nabra_ptat\s+VDD\s+VSS\s+IOUT\s*$} [lindex [split $dutblock \n] 0]]} {
        error "DUT subcircuit line is not '.subckt nabra_ptat VDD VSS IOUT': [lindex [split $dutblock \n] 0]"
    }
    # The DUT of an extracted netlist may call further subcircuits defined in the same file.
    if {$opt(-view) eq "sch"} {
        set dutall $dutblock
    } else {
        set dutall $duttext
        regsub -all -line {^\.end\s*$} $dutall {} dutall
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
            foreach v [concat $opt(-vdds) $opt(-vcomp)] {
                if {$v < $vmin || $v > $vmax} { error "supply $v V outside the range $vmin..$vmax V of spec/corners.tsv" }
            }
            set pre "set temps = ( $temps )\nset vdds = ( $opt(-vdds) )\nset vcomp = ( $opt(-vcomp) )\nset vload = $opt(-vload)\nset clow = $clow\nset cmargin = $cmargin\nset vmin = $vmin\nset vmax = $vmax\n"
            set params ""
            set expect [expr {[llength $temps] * (2*[llength $opt(-vdds)] + [llength $opt(-vcomp)])}]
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
            set expect [expr {3*[llength $temps]}]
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
    set status [catch {exec timeout $opt(-timeout) ngspice -b deck.spice > ngspice.log 2>@1} msg]
    cd $here
    set logtext [nabra::slurp [file join $opt(-out) ngspice.log]]
    if {$status} { error "ngspice failed or timed out ($msg); see [file join $opt(-out) ngspice.log]" }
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
