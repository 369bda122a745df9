# Procs of the specification check (signoff/check.tcl) and of the unmet list (signoff/unmet.tcl).
# Readers of spec/specification.tsv, spec/corners.tsv, spec/met.txt, the simulation results
# (build/sim/<view>/results.tsv) and the sign-off results (build/signoff/*.tsv), and the figure
# computations, kept here so that the tests can call them on planted data.
# Every reader raises an error naming the file and line on anything it cannot parse; the check
# turns such an error into a hard failure. Nothing here is skipped silently.
# The outputs' names and their results quantities are those of lib/nabra.tcl (nabra::outputs,
# nabra::output_quantity), shared with the benches.
source [file join [file dirname [info script]] .. lib nabra.tcl]

namespace eval ::check {
    # Factor from SI units to the specification's unit.
    variable scale {nA 1e9 %/V 1.0 % 1.0 us 1e6 mm2 1.0 count 1.0 deg 1.0 dB 1.0}
    # Relative slack of a limit comparison: only decimal-to-binary rounding (a value written
    # exactly at the limit passes); far below any "just past the limit" step of 1e-3.
    variable reltol 1e-9
    # Rows the check knows how to compute; the specification must hold exactly these.
    variable known_rows {
        master_current line_sensitivity mismatch_20n quiescent_current settle_time compliance
        stretch_spread stretch_area stretch_mismatch
        drc_magic_errors drc_klayout_errors lvs_errors lvs_port_order_errors lef_pin_errors
    }
    variable signoff_rows {drc_magic_errors drc_klayout_errors lvs_errors lvs_port_order_errors lef_pin_errors}
    # The project's own design targets (spec/targets.tsv): not rows of the specification; printed
    # apart, and gated like rows once listed in the met list.
    variable known_targets {startup_current ideal_elements master_mismatch phase_margin gain_margin railstep_deviation railstep_recovery rearm_time}
    # The supplies the rail-step bench steps to (bench/railstep.tcl: +10, -10, +100 and -100 mV
    # from 3.3 V; its results name each step by the supply it goes to): every corner-temperature
    # must have a result at each.
    variable railstep_supplies {3.31 3.29 3.4 3.2}
    variable resmodels {kit tc}
    variable ramps {ramp1u ramp1m}
    # The distribution tree's eight 20 nA outputs (bench mc: <output>_s<k> per sample,
    # mismatch_<output> per temperature and supply), in the order the bench prints them.
    variable tree_outputs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4}
    variable table_header {row class view resmodel bench worst figure unit limit status note}
}

# --- small helpers ---------------------------------------------------------------------------

# A plain decimal number (no hex, no spaces, no Tcl-only forms).
proc check::is_num {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# A measured value: a number, or one of the tokens nan, inf, +inf, -inf (any case).
# Returns the normalised value: a double, "nan", "Inf" or "-Inf"; raises an error otherwise.
proc check::value {s} {
    if {[is_num $s]} { return [expr {double($s)}] }
    switch -- [string tolower $s] {
        nan  { return nan }
        inf - +inf { return Inf }
        -inf { return -Inf }
    }
    error "not a number or nan/inf: '$s'"
}

proc check::is_nan {v} { return [expr {[string tolower $v] eq "nan"}] }
proc check::is_finite {v} {
    if {[is_nan $v]} { return 0 }
    return [expr {$v > -Inf && $v < Inf}]
}

# Formats a figure for the table; keeps nan and inf readable.
proc check::fmt {v} {
    if {[is_nan $v]} { return nan }
    if {![is_finite $v]} { return [expr {$v > 0 ? "inf" : "-inf"}] }
    return [format %.5g $v]
}

# Reads a text file into a list of {lineno text}; a missing or unreadable file is an error.
proc check::read_lines {file} {
    if {![file exists $file]} { error "$file: missing" }
    if {![file isfile $file] || ![file readable $file]} { error "$file: not a readable file" }
    set f [open $file r]
    set text [read $f]
    close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        lappend out [list $n [string trimright $line \r]]
    }
    # a final newline leaves one empty element
    if {[llength $out] && [lindex $out end 1] eq ""} { set out [lrange $out 0 end-1] }
    return $out
}

# v <= max, with only rounding slack; v >= min likewise. nan is never within a limit.
proc check::le_max {v max} {
    variable reltol
    if {[is_nan $v]} { return 0 }
    return [expr {$v <= $max + $reltol * abs($max)}]
}
proc check::ge_min {v min} {
    variable reltol
    if {[is_nan $v]} { return 0 }
    return [expr {$v >= $min - $reltol * abs($min)}]
}

# Same number, within rounding (for supply and temperature matching).
proc check::same {a b {tol 1e-6}} {
    return [expr {abs($a - $b) <= $tol * max(1.0, abs($a), abs($b))}]
}

# --- specification, corners, met list ----------------------------------------------------------

# Reads spec/specification.tsv (or, with classes {target}, the project's design targets in
# spec/targets.tsv, which have the same columns). Returns a list of row dicts (keys as the
# header) in file order.
proc check::read_spec {file {classes {binding stretch signoff}}} {
    variable scale
    set lines [read_lines $file]
    if {![llength $lines]} { error "$file: empty" }
    set want {id class parameter min typ max unit conditions}
    lassign [lindex $lines 0] n hdr
    if {[split $hdr \t] ne $want} { error "$file:$n: header is not '[join $want { }]' (tab-separated)" }
    set rows {}
    set seen {}
    foreach l [lrange $lines 1 end] {
        lassign $l n text
        if {$text eq ""} { continue }
        set f [split $text \t]
        if {[llength $f] != 8} { error "$file:$n: [llength $f] fields, want 8: '$text'" }
        set r {}
        foreach k $want v $f { dict set r $k $v }
        set id [dict get $r id]
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { error "$file:$n: bad row id '$id'" }
        if {[dict exists $seen $id]} { error "$file:$n: row '$id' given twice" }
        dict set seen $id 1
        if {[dict get $r class] ni $classes} {
            error "$file:$n: class '[dict get $r class]' is not one of: [join $classes {, }]"
        }
        foreach k {min typ max} {
            set v [dict get $r $k]
            if {$v ne "-" && ![is_num $v]} { error "$file:$n: $k '$v' is neither a number nor '-'" }
        }
        if {[dict get $r min] eq "-" && [dict get $r max] eq "-"} { error "$file:$n: row '$id' has no limit" }
        if {![dict exists $scale [dict get $r unit]]} { error "$file:$n: unit '[dict get $r unit]' unknown" }
        if {[string trim [dict get $r conditions]] eq ""} { error "$file:$n: row '$id' states no conditions" }
        lappend rows $r
    }
    if {![llength $rows]} { error "$file: no rows" }
    return $rows
}

proc check::spec_row {spec id} {
    foreach r $spec { if {[dict get $r id] eq $id} { return $r } }
    error "specification: row '$id' missing"
}

# Reads spec/corners.tsv. Returns a dict item -> {values unit}.
proc check::read_corners {file} {
    set lines [read_lines $file]
    if {![llength $lines]} { error "$file: empty" }
    set want {item values unit note}
    lassign [lindex $lines 0] n hdr
    if {[split $hdr \t] ne $want} { error "$file:$n: header is not '[join $want { }]' (tab-separated)" }
    set units {
        process - process_typical - temperature C temperature_typical C supply_min V supply_max V
        supply_quiescent V ramp_fast us ramp_slow ms settle_fraction % compliance_low V
        compliance_rail_margin V mismatch_current nA mc_samples_ci count mc_samples_full count
        temperature_sweep C temperature_reported C process_reported -
    }
    set out {}
    foreach l [lrange $lines 1 end] {
        lassign $l n text
        if {$text eq ""} { continue }
        set f [split $text \t]
        if {[llength $f] != 4} { error "$file:$n: [llength $f] fields, want 4: '$text'" }
        lassign $f item values unit
        if {![dict exists $units $item]} { error "$file:$n: unknown item '$item'" }
        if {[dict exists $out $item]} { error "$file:$n: item '$item' given twice" }
        if {$unit ne [dict get $units $item]} { error "$file:$n: unit of '$item' is '$unit', want '[dict get $units $item]'" }
        if {![llength $values]} { error "$file:$n: '$item' has no value" }
        foreach v $values {
            if {$unit eq "-"} {
                if {![regexp {^[a-z0-9]+$} $v]} { error "$file:$n: bad name '$v' in '$item'" }
            } elseif {![is_num $v]} { error "$file:$n: '$v' in '$item' is not a number" }
        }
        dict set out $item [list $values $unit]
    }
    dict for {item u} $units {
        if {![dict exists $out $item]} { error "$file: item '$item' missing" }
    }
    return $out
}

# Reads spec/rearm.tsv, the cases of the re-arm design target (slow supply ramps and
# brown-outs; same columns as spec/corners.tsv). Returns a dict: temps (C), supply (V), edge (s),
# band (a fraction), cases: a list of dicts {bench kind low hold ramp} in file order, values in
# SI units: one case 'ramp<N>m' per slow ramp of N ms (kind ramp), and one case
# 'dip<V>_<H>u' per dip_low V and dip_hold H us (kind dip); a '.' in a number is written 'v'. The bench
# (bench/brownout.tcl) and the check both take the cases from here.
proc check::read_rearm {file} {
    set lines [read_lines $file]
    if {![llength $lines]} { error "$file: empty" }
    set want {item values unit note}
    lassign [lindex $lines 0] n hdr
    if {[split $hdr \t] ne $want} { error "$file:$n: header is not '[join $want { }]' (tab-separated)" }
    set units {temperature C supply V ramp ms dip_low V dip_hold us edge us band %}
    set d {}
    foreach l [lrange $lines 1 end] {
        lassign $l n text
        if {$text eq ""} { continue }
        set f [split $text \t]
        if {[llength $f] != 4} { error "$file:$n: [llength $f] fields, want 4: '$text'" }
        lassign $f item values unit
        if {![dict exists $units $item]} { error "$file:$n: unknown item '$item'" }
        if {[dict exists $d $item]} { error "$file:$n: item '$item' given twice" }
        if {$unit ne [dict get $units $item]} { error "$file:$n: unit of '$item' is '$unit', want '[dict get $units $item]'" }
        if {![llength $values]} { error "$file:$n: '$item' has no value" }
        foreach v $values {
            if {![is_num $v]} { error "$file:$n: '$v' in '$item' is not a number" }
            if {$item ne "temperature" && $v <= 0} { error "$file:$n: '$v' in '$item' is not positive" }
        }
        if {[llength [lsort -unique -real $values]] != [llength $values]} { error "$file:$n: '$item' repeats a value" }
        if {$item in {supply edge band} && [llength $values] != 1} { error "$file:$n: '$item' takes one value" }
        dict set d $item $values
    }
    dict for {item u} $units {
        if {![dict exists $d $item]} { error "$file: item '$item' missing" }
    }
    set supply [expr {double([dict get $d supply])}]
    foreach v [dict get $d dip_low] {
        if {$v >= $supply} { error "$file: dip_low $v V is not below the supply $supply V" }
    }
    set band [expr {[dict get $d band] / 100.0}]
    if {$band >= 1} { error "$file: band [dict get $d band] % is not below 100 %" }
    set cases {}
    foreach r [dict get $d ramp] {
        lappend cases [dict create bench "ramp[string map {. v} $r]m" kind ramp low 0.0 hold 0.0 ramp [expr {$r * 1e-3}]]
    }
    foreach v [dict get $d dip_low] {
        foreach h [dict get $d dip_hold] {
            lappend cases [dict create bench "dip[string map {. v} $v]_[string map {. v} $h]u" kind dip low [expr {double($v)}] \
                hold [expr {$h * 1e-6}] ramp 0.0]
        }
    }
    foreach c $cases {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $c bench]]} { error "$file: case name '[dict get $c bench]' is not a bench name" }
    }
    return [dict create temps [dict get $d temperature] supply $supply edge [expr {[dict get $d edge] * 1e-6}] \
        band $band cases $cases]
}

# The conditions the check needs, from the corners dict.
proc check::conditions {corners} {
    set c {}
    dict set c procs [lindex [dict get $corners process] 0]
    dict set c ptyp [lindex [dict get $corners process_typical] 0]
    dict set c temps [lindex [dict get $corners temperature] 0]
    dict set c ttyp [lindex [dict get $corners temperature_typical] 0]
    dict set c vmin [lindex [dict get $corners supply_min] 0]
    dict set c vmax [lindex [dict get $corners supply_max] 0]
    dict set c viq [lindex [dict get $corners supply_quiescent] 0]
    dict set c mc_ci [lindex [dict get $corners mc_samples_ci] 0]
    dict set c mc_full [lindex [dict get $corners mc_samples_full] 0]
    if {[llength [dict get $c ptyp]] != 1 || [dict get $c ptyp] ni [dict get $c procs]} {
        error "corners: typical process '[dict get $c ptyp]' is not one of the process corners"
    }
    set tt [dict get $c ttyp]
    if {[llength $tt] != 1 || [lsearch -real [dict get $c temps] $tt] < 0} {
        error "corners: typical temperature '$tt' is not one of the temperatures"
    }
    if {!([dict get $c vmin] < [dict get $c vmax])} { error "corners: supply_min is not below supply_max" }
    dict set c tmin [tcl::mathfunc::min {*}[dict get $c temps]]
    dict set c tmax [tcl::mathfunc::max {*}[dict get $c temps]]
    # the temperature sweep: judged at each of its temperatures, from the low to the high end of
    # the binding temperatures; the reported temperatures and corners are printed, never judged
    dict set c tsweep [lsort -real [lindex [dict get $corners temperature_sweep] 0]]
    dict set c trep [lsort -real [lindex [dict get $corners temperature_reported] 0]]
    dict set c preported [lindex [dict get $corners process_reported] 0]
    set ts [dict get $c tsweep]
    if {![same [lindex $ts 0] [dict get $c tmin] 1e-9] || ![same [lindex $ts end] [dict get $c tmax] 1e-9]} {
        error "corners: temperature_sweep runs from [lindex $ts 0] to [lindex $ts end] C, not over the binding range [dict get $c tmin]..[dict get $c tmax] C"
    }
    foreach t [dict get $c trep] {
        if {$t >= [dict get $c tmin] - 1e-9 && $t <= [dict get $c tmax] + 1e-9} {
            error "corners: reported temperature $t C is within the binding range (it would be judged)"
        }
    }
    foreach p [dict get $c preported] {
        if {$p in [dict get $c procs]} { error "corners: reported corner '$p' is a process corner of the binding rows" }
    }
    return $c
}

# The conditions of the temperature sweep bench: those of COND with the sweep's temperatures as
# the grid every corner must cover.
proc check::sweep_cond {cond} {
    dict set cond temps [dict get $cond tsweep]
    return $cond
}

# Reads spec/met.txt: one row id a line; blank lines and '#' comments allowed; an empty file is
# an empty list. A row unknown to the specification, or a stretch row, is an error.
proc check::read_met {file spec} {
    set out {}
    foreach l [read_lines $file] {
        lassign $l n text
        set t [string trim $text]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {[llength $t] != 1} { error "$file:$n: not one row id: '$text'" }
        set found 0
        foreach r $spec {
            if {[dict get $r id] eq $t} {
                set found 1
                if {[dict get $r class] eq "stretch"} { error "$file:$n: '$t' is a stretch row; stretch rows gate nothing" }
            }
        }
        if {!$found} { error "$file:$n: '$t' is not a row of the specification" }
        if {$t ni $out} { lappend out $t }
    }
    return $out
}

# --- results -----------------------------------------------------------------------------------

# Reads one build/sim/<view>/results.tsv. Returns a list of records
#   {view corner resmodel bench quantity temp vdd value where}
# value normalised by check::value (a double, nan, Inf or -Inf); where is file:line.
# Lines starting with '#' are headers or comments; an empty line is skipped; anything else that
# is not 8 well-formed tab-separated fields is an error, as is a file with no data line.
proc check::read_results {file view procs} {
    variable resmodels
    set out {}
    foreach l [read_lines $file] {
        lassign $l n text
        if {$text eq "" || [string index $text 0] eq "#"} { continue }
        set f [split $text \t]
        if {[llength $f] != 8} { error "$file:$n: [llength $f] tab-separated fields, want 8: '$text'" }
        lassign $f v corner rm bench qty temp vdd val
        if {$v ne $view} { error "$file:$n: view '$v' in the file of view '$view'" }
        if {$corner ni $procs} { error "$file:$n: corner '$corner' is not one of {$procs}" }
        if {$rm ni $resmodels} { error "$file:$n: resistor model '$rm' is not one of {$resmodels}" }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $bench]} { error "$file:$n: bad bench name '$bench'" }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $qty]} { error "$file:$n: bad quantity name '$qty'" }
        if {![is_num $temp]} { error "$file:$n: temperature '$temp' is not a number" }
        if {![is_num $vdd]} { error "$file:$n: supply '$vdd' is not a number" }
        if {[catch {value $val} x]} { error "$file:$n: value: $x" }
        lappend out [list $view $corner $rm $bench $qty [expr {double($temp)}] [expr {double($vdd)}] $x "$file:$n"]
    }
    if {![llength $out]} { error "$file: empty (no result line)" }
    return $out
}

# Reads one build/sim/<view>/reported.tsv: what the benches print and the check never judges
# (the sweep's reported temperatures at the process corners, and every temperature of the
# reported corners: the kit's resistor corners with tt MOS). Same columns and parsing as
# read_results; the corner is a process corner or a reported one. A value of a process corner at
# the specified conditions belongs in results.tsv, where it is judged: here it is an error.
proc check::read_reported {file view cond} {
    set recs [read_results $file $view [concat [dict get $cond procs] [dict get $cond preported]]]
    foreach r $recs {
        lassign $r v corner rm bench qty temp vdd val where
        if {$corner in [dict get $cond procs] && [llength [lindex [at_conditions [list $r] $cond] 0]]} {
            error "$where: $corner at [fmt $temp] C, [fmt $vdd] V is within the specified conditions: it belongs in results.tsv, where it is judged"
        }
    }
    return $recs
}

# What the reported data of VIEW must hold: tsweep/imaster at both supply ends, for each
# resistor model, at each reported temperature of every process corner, and at every binding
# temperature and every reported one of each reported corner (the CI form runs the reported
# corners there; make tsweep-full runs them over the whole sweep, which adds points). Returns
# what is missing ("rm:corner/TC/VV", empty when complete).
proc check::reported_missing {recs view cond} {
    variable resmodels
    set have {}
    foreach r $recs {
        lassign $r vw c m b q t v
        if {$vw eq $view && $b eq "tsweep" && $q eq "imaster"} { dict set have [list $m $c [fmt $t] [fmt $v]] 1 }
    }
    set miss {}
    foreach rm $resmodels {
        foreach corner [concat [dict get $cond procs] [dict get $cond preported]] {
            set temps [dict get $cond trep]
            if {$corner in [dict get $cond preported]} { set temps [concat [dict get $cond temps] $temps] }
            foreach t $temps {
                foreach v [list [dict get $cond vmin] [dict get $cond vmax]] {
                    if {![dict exists $have [list $rm $corner [fmt $t] [fmt $v]]]} { lappend miss "$rm:$corner/[fmt $t]C/[fmt $v]V" }
                }
            }
        }
    }
    return $miss
}

# The typical master current of a view and resistor model: dc/imaster at the typical corner and
# temperature and the low supply end, or "" when there is none (or it is not a positive number).
proc check::typical_current {data view rm cond} {
    foreach r [select $data $view $rm dc imaster] {
        lassign $r vw c m b q t v val
        if {$c eq [dict get $cond ptyp] && [same $t [dict get $cond ttyp] 1e-9] && [same $v [dict get $cond vmin]] &&
            [is_finite $val] && $val > 0} { return $val }
    }
    return ""
}

# least..greatest (nA) of RECS and their spread in % of REF (A; "" for none), skipping nan.
# Returns {figure spread n nnan}.
proc check::spread_of {recs ref} {
    set items {}; set nnan 0
    foreach r $recs {
        set v [lindex $r 7]
        if {[is_nan $v]} { incr nnan; continue }
        lappend items [list $v [label $r]]
    }
    set e [extremes $items]
    if {[dict get $e n] == 0} { return [list - - 0 $nnan] }
    set lo [dict get $e least]; set hi [dict get $e greatest]
    set fig "[fmt [expr {$lo * 1e9}]]..[fmt [expr {$hi * 1e9}]]"
    set sp -
    if {$ref ne ""} {
        set sp [format "%+.1f..%+.1f" [expr {($lo / $ref - 1) * 100}] [expr {($hi / $ref - 1) * 100}]]
    }
    return [list $fig $sp [dict get $e n] $nnan]
}

# The master current per view, resistor model and process corner over the judged points of the
# DC and sweep benches, with its spread in % of the typical value (typical_current); one line
# per resistor model over every corner too. Printed by check.tcl, never judged (the rows above
# judge the same values). Returns a list of {view resmodel corner figure spread reference}.
proc check::sweep_summary {views data cond} {
    variable resmodels
    set out {}
    foreach view $views {
        foreach rm $resmodels {
            set ref [typical_current $data $view $rm $cond]
            set recs [lindex [at_conditions [concat [select $data $view $rm dc imaster] [select $data $view $rm tsweep imaster]] $cond] 0]
            foreach corner [concat [dict get $cond procs] all] {
                set sel {}
                foreach r $recs { if {$corner eq "all" || [lindex $r 1] eq $corner} { lappend sel $r } }
                lassign [spread_of $sel $ref] fig sp
                lappend out [list $view $rm $corner $fig $sp [expr {$ref eq "" ? "-" : [fmt [expr {$ref * 1e9}]]}]]
            }
        }
    }
    return $out
}

# The reported data (read_reported) per view, resistor model, corner and temperature group:
# each reported temperature of a process corner; for a reported corner the whole sweep and each
# reported temperature. Spread in % of the typical value of the judged data (typical_current).
# Returns a list of {view resmodel corner temperatures figure spread note}.
proc check::reported_summary {views rep data cond} {
    variable resmodels
    set out {}
    foreach view $views {
        foreach rm $resmodels {
            set ref [typical_current $data $view $rm $cond]
            foreach corner [concat [dict get $cond procs] [dict get $cond preported]] {
                set groups {}
                if {$corner in [dict get $cond preported]} {
                    lappend groups [list "[fmt [dict get $cond tmin]]..[fmt [dict get $cond tmax]]C" [dict get $cond tmin] [dict get $cond tmax]]
                }
                foreach t [dict get $cond trep] { lappend groups [list "[fmt $t]C" $t $t] }
                foreach g $groups {
                    lassign $g name t0 t1
                    set sel {}
                    foreach r $rep {
                        lassign $r vw c m b q t
                        if {$vw eq $view && $c eq $corner && $m eq $rm && $t >= $t0 - 1e-9 && $t <= $t1 + 1e-9} { lappend sel $r }
                    }
                    lassign [spread_of $sel $ref] fig sp n nnan
                    lappend out [list $view $rm $corner $name $fig $sp [expr {$nnan ? "$nnan unmeasured (nan)" : "$n values"}]]
                }
            }
        }
    }
    return $out
}

# Reads every *.tsv of the sign-off folder. Returns a dict quantity -> list of {value where}.
# A missing folder, a folder with no .tsv, an empty file or a line that is not
# 'quantity value' is an error.
proc check::read_signoff {dir} {
    if {![file isdirectory $dir]} { error "$dir: sign-off results folder missing" }
    set files [lsort [glob -nocomplain -directory $dir *.tsv]]
    if {![llength $files]} { error "$dir: no sign-off results (*.tsv)" }
    set out {}
    foreach file $files {
        set nlines 0
        foreach l [read_lines $file] {
            lassign $l n text
            if {$text eq "" || [string index $text 0] eq "#"} { continue }
            set f [regexp -all -inline {\S+} $text]
            if {[llength $f] != 2} { error "$file:$n: want 'quantity value': '$text'" }
            lassign $f q val
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $q]} { error "$file:$n: bad quantity name '$q'" }
            if {[catch {value $val} x]} { error "$file:$n: value: $x" }
            dict lappend out $q [list $x "[file tail $file]:$n"]
            incr nlines
        }
        if {!$nlines} { error "$file: empty (no quantity line)" }
    }
    return $out
}

# --- figure computations -------------------------------------------------------------------------

# items: list of {value label}, values numbers or +-Inf (no nan). Returns a dict with
# n, least, least_at, greatest, greatest_at (least/greatest empty when n is 0).
# Ties keep the first item met.
proc check::extremes {items} {
    set r [dict create n 0 least {} least_at {} greatest {} greatest_at {}]
    foreach it $items {
        lassign $it v lab
        if {[is_nan $v]} { error "extremes: nan at $lab" }
        if {[dict get $r n] == 0} {
            dict set r least $v; dict set r least_at $lab
            dict set r greatest $v; dict set r greatest_at $lab
        } else {
            if {$v < [dict get $r least]} { dict set r least $v; dict set r least_at $lab }
            if {$v > [dict get $r greatest]} { dict set r greatest $v; dict set r greatest_at $lab }
        }
        dict incr r n
    }
    return $r
}

# Label of a record: corner/temperatureC/vddV (with the resistor model when asked).
proc check::label {rec {withrm 0}} {
    lassign $rec view corner rm bench qty temp vdd
    set l "$corner/[fmt $temp]C/[fmt $vdd]V"
    if {$withrm} { set l "$rm:$l" }
    return $l
}

# Records of one view, resistor model (or * for both), bench and quantity.
proc check::select {data view rm bench qty} {
    set out {}
    foreach r $data {
        lassign $r v c m b q
        if {$v eq $view && ($rm eq "*" || $m eq $rm) && $b eq $bench && $q eq $qty} { lappend out $r }
    }
    return $out
}

# Splits records into those at the specified conditions (temperature within the corners' range,
# supply within the supply range) and the rest. Returns {judged ignored}.
proc check::at_conditions {recs cond} {
    set in {}; set out {}
    foreach r $recs {
        set temp [lindex $r 5]; set vdd [lindex $r 6]
        if {$temp >= [dict get $cond tmin] - 1e-9 && $temp <= [dict get $cond tmax] + 1e-9 &&
            $vdd >= [dict get $cond vmin] - 1e-9 && $vdd <= [dict get $cond vmax] + 1e-9} {
            lappend in $r
        } else {
            lappend out $r
        }
    }
    return [list $in $out]
}

# Line sensitivity of an output's current, in %/V, per (corner, temperature) of the records
# (its DC bench current, dc/imaster for IOUT or dc/isrc1 ..., of one view and resistor model):
#   |I(vmax) - I(vmin)| / I(vmin) / (vmax - vmin) * 100
# A zero, negative, infinite or unmeasured current gives an infinite figure (nan stays nan).
# Returns a dict: items {{value label} ...}, incomplete {labels of pairs lacking either supply}.
proc check::line_sensitivity {recs vmin vmax} {
    set groups {}
    foreach r $recs {
        lassign $r view corner rm bench qty temp vdd val
        set key [list $corner $temp]
        if {[same $vdd $vmin]} {
            if {[dict exists $groups $key lo]} { error "line sensitivity: two values at [label $r] ([lindex $r 8])" }
            dict set groups $key lo $val
        } elseif {[same $vdd $vmax]} {
            if {[dict exists $groups $key hi]} { error "line sensitivity: two values at [label $r] ([lindex $r 8])" }
            dict set groups $key hi $val
        } else {
            dict set groups $key mid 1
        }
    }
    set items {}; set incomplete {}
    dict for {key g} $groups {
        lassign $key corner temp
        set lab "$corner/[fmt $temp]C"
        if {![dict exists $g lo] || ![dict exists $g hi]} { lappend incomplete $lab; continue }
        set lo [dict get $g lo]; set hi [dict get $g hi]
        if {[is_nan $lo] || [is_nan $hi]} {
            set s nan
        } elseif {![is_finite $lo] || ![is_finite $hi] || $lo <= 0} {
            set s Inf
        } else {
            set s [expr {abs($hi - $lo) / $lo / ($vmax - $vmin) * 100.0}]
        }
        lappend items [list $s $lab]
    }
    return [dict create items $items incomplete $incomplete]
}

# Coverage of a corner row: every process corner at every temperature of spec/corners.tsv (the
# statement of work's corners are all binding: tt, ff and ss at each temperature). pairs: list of
# {corner temp} of the judged values. Returns {ok message}; the message names what is missing.
proc check::coverage {pairs cond} {
    set grid {}
    foreach p $pairs {
        lassign $p c t
        if {$c ni [dict get $cond procs]} { continue }
        foreach tl [dict get $cond temps] { if {[same $t $tl 1e-9]} { dict set grid [list $c $tl] 1 } }
    }
    set missing {}
    foreach c [dict get $cond procs] {
        foreach t [dict get $cond temps] {
            if {![dict exists $grid [list $c $t]]} { lappend missing "$c/[fmt $t]C" }
        }
    }
    set ng [expr {[llength [dict get $cond procs]] * [llength [dict get $cond temps]]}]
    set msg "[dict size $grid] of $ng corner-temperatures"
    if {[llength $missing]} { return [list 0 "$msg; missing [join $missing {, }]"] }
    return [list 1 $msg]
}

# Supplies each corner-temperature must have: for every {corner temp} among RECS, a value at
# each supply of VDDS. Returns the list of what is missing ("ff/27C at 3.6 V", ...).
proc check::missing_supplies {recs vdds} {
    set have {}
    foreach r $recs { dict set have [list [lindex $r 1] [lindex $r 5]] [lindex $r 6] 1 }
    set miss {}
    dict for {key vs} $have {
        lassign $key c t
        foreach v $vdds {
            set ok 0
            foreach x [dict keys $vs] { if {[same $x $v]} { set ok 1 } }
            if {!$ok} { lappend miss "$c/[fmt $t]C at [fmt $v] V" }
        }
    }
    return $miss
}

# Combines statuses of the parts of a row: FAIL beats NOT BUILT beats PASS.
proc check::worse {statuses} {
    if {"FAIL" in $statuses} { return FAIL }
    if {"NOT BUILT" in $statuses} { return "NOT BUILT" }
    if {![llength $statuses]} { return "NOT BUILT" }
    return PASS
}

proc check::limit_text {row} {
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne "-" && $hi ne "-"} { return "$lo..$hi" }
    if {$lo ne "-"} { return ">= $lo" }
    return "<= $hi"
}

proc check::line {row view rm bench worst figure status note} {
    return [dict create row [dict get $row id] class [dict get $row class] view $view \
        resmodel $rm bench $bench worst $worst figure $figure unit [dict get $row unit] \
        limit [limit_text $row] status $status note $note]
}

# Judges one part of a corner row. recs: records of the part (any conditions); kind: range
# (least and greatest against min and max) | greatest (greatest against max) | greatest_abs
# (greatest magnitude against max) | least (least against min). Options: -ends {V ...}: every corner-temperature must have
# a value at each of these supplies; -vddonly V: judge only the values at supply V (the others are noted, not judged);
# -nonneg 1: a negative value fails (a time). Returns a dict status figure worst note items
# (items: {value label} of the judged values, in the specification's unit).
proc check::judge_part {row recs cond kind args} {
    variable scale
    set opt [dict merge {-ends {} -vddonly {} -nonneg 0} $args]
    set ends [dict get $opt -ends]
    set vdd_only [dict get $opt -vddonly]
    set withrm 0
    set k [dict get $scale [dict get $row unit]]
    if {![llength $recs]} {
        return [dict create status "NOT BUILT" figure - worst - note "no data" items {}]
    }
    lassign [at_conditions $recs $cond] judged ignored
    if {$vdd_only ne ""} {
        set j2 {}; set offv 0
        foreach r $judged {
            if {[same [lindex $r 6] $vdd_only]} { lappend j2 $r } else { incr offv }
        }
        set judged $j2
    }
    set notes {}
    if {[llength $ignored]} { lappend notes "[llength $ignored] values outside the specified conditions not judged" }
    if {$vdd_only ne "" && $offv} { lappend notes "$offv values at other supplies than $vdd_only V not judged" }
    if {![llength $judged]} {
        return [dict create status FAIL figure - worst - note [join [linsert $notes 0 "no value at the specified conditions"] "; "] items {}]
    }
    set items {}; set nans {}; set infs {}; set pairs {}; set negs {}
    foreach r $judged {
        set v [lindex $r 7]
        set lab [label $r $withrm]
        lappend pairs [list [lindex $r 1] [lindex $r 5]]
        if {[is_nan $v]} { lappend nans $lab; continue }
        if {![is_finite $v]} { lappend infs $lab }
        if {[dict get $opt -nonneg] && $v < 0} { lappend negs $lab }
        if {$kind eq "greatest_abs"} { set v [expr {abs($v)}] }
        lappend items [list [expr {$v * $k}] $lab]
    }
    set ok 1
    lassign [coverage $pairs $cond] covok covmsg
    lappend notes $covmsg
    if {!$covok} { set ok 0 }
    if {[llength $ends]} {
        set miss [missing_supplies $judged $ends]
        if {[llength $miss]} { set ok 0; lappend notes "missing [join $miss {, }]" }
    }
    if {[llength $nans]} { set ok 0; lappend notes "unmeasured (nan) at [join $nans {, }]" }
    if {[llength $infs]} { lappend notes "infinite at [join $infs {, }]" }
    if {[llength $negs]} { set ok 0; lappend notes "negative at [join $negs {, }]" }
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [dict create status FAIL figure nan worst - note [join $notes "; "] items {}]
    }
    if {$kind eq "range"} {
        set figure "[fmt [dict get $e least]]..[fmt [dict get $e greatest]]"
        set worst "least [dict get $e least_at]; greatest [dict get $e greatest_at]"
        if {![ge_min [dict get $e least] [dict get $row min]]} { set ok 0 }
        if {![le_max [dict get $e greatest] [dict get $row max]]} { set ok 0 }
    } elseif {$kind eq "least"} {
        set figure [fmt [dict get $e least]]
        set worst [dict get $e least_at]
        if {![ge_min [dict get $e least] [dict get $row min]]} { set ok 0 }
    } else {
        set figure [fmt [dict get $e greatest]]
        set worst [dict get $e greatest_at]
        if {![le_max [dict get $e greatest] [dict get $row max]]} { set ok 0 }
    }
    return [dict create status [expr {$ok ? "PASS" : "FAIL"}] figure $figure worst $worst \
        note [join $notes "; "] items $items least [dict get $e least] greatest [dict get $e greatest]]
}

# Verdict line of a row from its parts (list of judge_part dicts); kind as in judge_part.
proc check::verdict {row view parts kind} {
    set st {}; set items {}; set notes {}
    foreach p $parts {
        lappend st [dict get $p status]
        foreach it [dict get $p items] { lappend items $it }
    }
    set status [worse $st]
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [line $row $view all all - - $status "no judged value"]
    }
    if {$kind eq "range"} {
        set figure "[fmt [dict get $e least]]..[fmt [dict get $e greatest]]"
        set worst "least [dict get $e least_at]; greatest [dict get $e greatest_at]"
    } elseif {$kind eq "least"} {
        set figure [fmt [dict get $e least]]
        set worst [dict get $e least_at]
    } else {
        set figure [fmt [dict get $e greatest]]
        set worst [dict get $e greatest_at]
    }
    return [line $row $view all all $worst $figure $status "worse of the parts above"]
}

# ROWS (read_spec) must hold exactly the ids of KNOWN: a missing one, or one the check has no
# computation for, is an error. WHAT names the file in the message.
proc check::same_rows {rows known what} {
    foreach id $known { spec_row $rows $id }
    foreach r $rows {
        if {[dict get $r id] ni $known} { error "$what: row '[dict get $r id]' has no computation in the check" }
    }
}

# --- rows over every output ----------------------------------------------------------------------

# The outputs the rows over every output judge (COND's key outputs: nabra::outputs of the declared
# ports, spec/pins.tsv); an error when COND has none.
proc check::outputs_of {cond} {
    if {![dict exists $cond outputs] || ![llength [dict get $cond outputs]]} {
        error "the outputs of the block (spec/pins.tsv, nabra::outputs) were not given to the check"
    }
    return [dict get $cond outputs]
}

# A count as a word (the notes name "the nine delivered outputs"); the digits above twelve.
proc check::count_word {n} {
    set w {zero one two three four five six seven eight nine ten eleven twelve}
    return [expr {$n >= 0 && $n < [llength $w] ? [lindex $w $n] : $n}]
}

# What the quiescent current excludes, for the notes of its lines: every delivered output, those
# fed from the supply (IOUT and the sources) taken out of the supply current, the sinks' never in
# it (they draw their current from their loads: bench/dc.control, iq).
proc check::iq_description {cond} {
    set outs [outputs_of $cond]
    set src [lsearch -all -inline -not -glob $outs isnk*]
    set snk [lsearch -all -inline -glob $outs isnk*]
    set d "supply current excluding the [count_word [llength $outs]] delivered outputs ([name_ranges $src] fed from the supply, taken out"
    if {[llength $snk]} { append d "; [name_ranges $snk] draw theirs from their loads, not through the supply" }
    return "$d)"
}

# Output names in upper case, a run of one prefix numbered 1..n written PREFIX1..n:
# {iout isrc1 isrc2 isrc3 isrc4} -> "IOUT, ISRC1..4".
proc check::name_ranges {names} {
    set out {}; set groups {}
    foreach n $names {
        if {[regexp {^([a-z]+)([0-9]+)$} $n -> p k]} { dict lappend groups $p $k } else { lappend out [string toupper $n] }
    }
    dict for {p ks} $groups {
        set run 1
        for {set i 0} {$i < [llength $ks]} {incr i} { if {[lindex $ks $i] != $i + 1} { set run 0 } }
        if {$run && [llength $ks] > 1} {
            lappend out "[string toupper $p]1..[llength $ks]"
        } else {
            foreach k $ks { lappend out [string toupper $p$k] }
        }
    }
    return [join $out {, }]
}

# Records of the benches whose quantities name an output (nabra::output_quantity: dc/isrc1,
# comp/compliance_isrc1, ramp1u/tsettle_isrc1 ...) that name one the declared ports do not have
# (isrc5 with four sources declared, a garbled name): an error, never a quantity left unjudged.
proc check::undeclared_outputs {data cond} {
    variable ramps
    set outs [outputs_of $cond]
    foreach r $data {
        lassign $r v c m b q
        set o ""
        if {$b eq "dc" && [regexp {^i(src|snk)} $q]} { set o $q }
        if {$b eq "comp" && [regexp {^compliance_(.*)$} $q -> o]} {}
        if {$b in $ramps && [regexp {^tsettle_(.*)$} $q -> o]} {}
        if {$o ne "" && ($o ni $outs || $o eq "iout")} {
            error "[lindex $r 8]: $b/$q names an output '$o' that is not one of the block's declared outputs (spec/pins.tsv) with a quantity of its own"
        }
    }
}

# Line sensitivity of one output in a judge_part-like dict; RECS: its current at the DC bench's
# supply steps (one view and resistor model). The greatest |I(vmax) - I(vmin)| / I(vmin) /
# (vmax - vmin) in %/V over its corner-temperatures (line_sensitivity), every one of the grid
# needed with both supply ends; an unmeasured end fails.
proc check::judge_ls {row recs cond} {
    lassign [at_conditions $recs $cond] judged ignored
    set ls [line_sensitivity $judged [dict get $cond vmin] [dict get $cond vmax]]
    set items {}; set nans {}; set pairs {}
    foreach it [dict get $ls items] {
        lassign $it v lab
        lappend pairs [split [string trimright $lab C] /]
        if {[is_nan $v]} { lappend nans $lab } else { lappend items [list $v $lab] }
    }
    set notes {}
    set ok 1
    if {[llength $ignored]} { lappend notes "[llength $ignored] values outside the specified conditions not judged" }
    lassign [coverage $pairs $cond] covok covmsg
    lappend notes "$covmsg with both supply ends"
    if {!$covok} { set ok 0 }
    if {[llength [dict get $ls incomplete]]} { set ok 0; lappend notes "lacking a supply end: [join [dict get $ls incomplete] {, }]" }
    if {[llength $nans]} { set ok 0; lappend notes "unmeasured (nan) at [join $nans {, }]" }
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [dict create status FAIL figure - worst - note [join [linsert $notes 0 "no corner with both supply ends"] "; "] items {}]
    }
    if {![le_max [dict get $e greatest] [dict get $row max]]} { set ok 0 }
    return [dict create status [expr {$ok ? "PASS" : "FAIL"}] figure [fmt [dict get $e greatest]] \
        worst [dict get $e greatest_at] note [join $notes "; "] items $items]
}

# Settling time of one output (RECS: its tsettle of one view, resistor model and ramp bench): the
# greatest over every corner-temperature with both supply ends; a negative time fails, and so
# does 'inf' (never settled: a zero-current or wrong state).
proc check::judge_settle {row recs cond} {
    set p [judge_part $row $recs $cond greatest -nonneg 1 -ends [list [dict get $cond vmin] [dict get $cond vmax]]]
    if {[string match "*infinite at*" [dict get $p note]]} {
        dict set p status FAIL
        dict set p note "never settled (inf: zero-current or wrong state); [dict get $p note]"
    }
    return $p
}

# Compliance of one output (RECS: its compliance figures of one view and resistor model): the
# greatest magnitude over every corner-temperature at both supply ends.
proc check::judge_compliance {row recs cond} {
    return [judge_part $row $recs $cond greatest_abs -ends [list [dict get $cond vmin] [dict get $cond vmax]]]
}

# One part (VIEW, resistor model RM, BENCH) of a row judged over every output (outputs_of COND):
# each output's quantity of kind KIND (nabra::output_quantity: current, compliance, tsettle) is
# judged on its own by JUDGE (judge_ls, judge_settle or judge_compliance, called with ROW, the
# output's records and COND), and the part is the worst of them: a judge_part-like dict whose
# items are every output's, labelled <output>:<label>, whose figure is the greatest over them and
# whose worst names that output; its status the worse of the outputs' (each with its own coverage
# of the corners and supply ends). An output with no record at all fails the part while any
# other has records; none with any: NOT BUILT. The notes name each output that does not pass
# with its own note; the outputs that pass share theirs; the last note gives every output's own
# figure (so that the table shows the row for each of them).
proc check::over_outputs {row data view rm bench kind cond judge} {
    set outs [outputs_of $cond]
    set statuses {}; set items {}; set bad {}; set none {}; set okn {}; set each {}
    # the records of this view, resistor model and bench, once (each output's are taken from them)
    set sub {}
    foreach r $data {
        lassign $r v c m b
        if {$v eq $view && $m eq $rm && $b eq $bench} { lappend sub $r }
    }
    foreach o $outs {
        set q [nabra::output_quantity $o $kind]
        set recs [select $sub $view $rm $bench $q]
        if {![llength $recs]} { lappend none "$o ($bench/$q)"; continue }
        set p [{*}$judge $row $recs $cond]
        lappend statuses [dict get $p status]
        foreach it [dict get $p items] { lappend items [list [lindex $it 0] "$o:[lindex $it 1]"] }
        lappend each "$o [dict get $p figure]"
        if {[dict get $p status] eq "PASS"} {
            dict lappend okn [dict get $p note] $o
        } else {
            lappend bad "$o: [dict get $p note]"
        }
    }
    if {[llength $none] == [llength $outs]} {
        return [dict create status "NOT BUILT" figure - worst - items {} \
            note "no $bench data of any output ([nabra::output_quantity iout $kind], ...) for resistor model $rm"]
    }
    set notes {}
    if {[llength $none]} { lappend statuses FAIL; lappend notes "no data for output [join $none {, }]" }
    set notes [concat $notes $bad]
    dict for {n os} $okn {
        set who [expr {[llength $os] == [llength $outs] ? "each of the [count_word [llength $outs]] outputs" : [join $os {, }]}]
        lappend notes "$who: $n"
    }
    # every output's own figure (its greatest), so that the table shows each one
    if {[llength $each]} { lappend notes "each output's figure: [join $each {, }]" }
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [dict create status FAIL figure nan worst - note [join $notes "; "] items {}]
    }
    return [dict create status [worse $statuses] figure [fmt [dict get $e greatest]] \
        worst [dict get $e greatest_at] note [join $notes "; "] items $items]
}

# Evaluates every row. spec: read_spec; cond: conditions, with the block's outputs (key
# outputs, nabra::outputs of spec/pins.tsv); views: list; data: all records;
# signoff: read_signoff dict. Returns the list of table lines (dicts).
# Rows over every output (line_sensitivity, settle_time, compliance): each output judged on its
# own and the part the worst of them (over_outputs), the worst output named in the location
# (rm:output:corner/TC/VV, with the ramp bench for the settling time); the master current row
# is IOUT's (dc/imaster), the quiescent current the supply current excluding every delivered
# output.
# Lines with resmodel 'all' (simulation rows) or '-' (sign-off rows) are the row verdicts.
proc check::evaluate {spec cond views data signoff} {
    variable known_rows
    variable signoff_rows
    variable resmodels
    variable ramps
    variable scale
    same_rows $spec $known_rows specification
    undeclared_outputs $data $cond
    set lines {}
    set vends [list [dict get $cond vmin] [dict get $cond vmax]]
    foreach view $views {
        # master current and stretch spread (the least and the greatest over every point of the
        # supply range): every imaster value within the conditions, of the DC bench (the
        # binding temperatures) and of the temperature sweep bench (every temperature of the
        # sweep must be there, with both supply ends)
        foreach id {master_current stretch_spread} {
            set row [spec_row $spec $id]
            set parts {}
            foreach bench {dc tsweep} {
                set bcond [expr {$bench eq "tsweep" ? [sweep_cond $cond] : $cond}]
                foreach rm $resmodels {
                    set p [judge_part $row [select $data $view $rm $bench imaster] $bcond range -ends $vends]
                    if {[dict get $p status] eq "NOT BUILT"} { dict set p note "no $bench/imaster data for resistor model $rm" }
                    lappend lines [line $row $view $rm $bench [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
                    lappend parts [dict_with_rm $p $rm]
                }
            }
            lappend lines [verdict $row $view $parts range]
        }
        # line sensitivity of every output (its current at both ends of the DC bench's supply
        # staircase), the worst output named
        set row [spec_row $spec line_sensitivity]
        set parts {}
        foreach rm $resmodels {
            set p [over_outputs $row $data $view $rm dc current $cond check::judge_ls]
            lappend lines [line $row $view $rm dc [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
            lappend parts [dict_with_rm $p $rm]
        }
        lappend lines [verdict $row $view $parts greatest]
        # quiescent current at the quiescent supply: greatest magnitude (a bench may write the
        # supply current with either sign), from the DC sweep and from the end of every ramp run
        # (where the start-up has acted: a start-up that never switches off shows there); the
        # supply current excluding the delivered outputs (iq_description)
        set iqd [iq_description $cond]
        foreach l [greatest_over_benches [spec_row $spec quiescent_current] $data $view [concat dc $ramps] iq $cond \
                       -vddonly [dict get $cond viq]] {
            dict set l note [expr {[dict get $l note] eq "" ? $iqd : "$iqd; [dict get $l note]"}]
            lappend lines $l
        }
        # settle time of every output, both ramps, the worst output named
        set row [spec_row $spec settle_time]
        set parts {}
        foreach bench $ramps {
            set tq {}
            foreach o [outputs_of $cond] { lappend tq [nabra::output_quantity $o tsettle] }
            set any 0
            foreach r $data {
                lassign $r v c m b q
                if {$v eq $view && $b eq $bench && $q in $tq} { set any 1; break }
            }
            foreach rm $resmodels {
                set p [over_outputs $row $data $view $rm $bench tsettle $cond check::judge_settle]
                if {[dict get $p status] eq "NOT BUILT" && !$any} {
                    dict set p note "not built: no $bench/tsettle data at all (ramp bench missing)"
                }
                lappend lines [line $row $view $rm $bench [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
                lappend parts [dict_with_rm $p "$rm:$bench"]
            }
        }
        lappend lines [verdict $row $view $parts greatest]
        # compliance of every output: greatest |change| over the window, in %, the worst output
        # named
        set row [spec_row $spec compliance]
        set parts {}
        foreach rm $resmodels {
            set p [over_outputs $row $data $view $rm comp compliance $cond check::judge_compliance]
            lappend lines [line $row $view $rm comp [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
            lappend parts [dict_with_rm $p $rm]
        }
        lappend lines [verdict $row $view $parts greatest]
        # mismatch rows: the Monte Carlo bench's mismatch figure of each 20 nA output of the tree
        # (judge_mc_tree), CI form: mc_samples_ci samples at the typical corner and temperature,
        # both supply ends (the other corners and temperatures are make mc-full's, judged by its
        # summary, bench/mc_summary.tcl, and never read here)
        foreach id {mismatch_20n stretch_mismatch} {
            set lines [concat $lines [mismatch_lines [spec_row $spec $id] $data $view [dict get $cond mc_ci] \
                [list [list [dict get $cond ptyp] [dict get $cond ttyp]]] $vends \
                "CI form, [dict get $cond mc_ci] samples at [dict get $cond ptyp]/[fmt [dict get $cond ttyp]]C only: the other corners and temperatures are judged by the summary of make mc-full, not read by this check"]]
        }
    }
    # sign-off rows and the area
    foreach id [concat $signoff_rows stretch_area] {
        lappend lines [count_line [spec_row $spec $id] [expr {$id eq "stretch_area" ? "area_mm2" : $id}] $signoff]
    }
    return $lines
}

# Evaluates the project's design targets (read_spec of spec/targets.tsv with classes {target}).
# Returns table lines like evaluate's.
#   startup_current: the start-up devices' own current at the end of every ramp run (greatest
#     magnitude; every corner-temperature, both supply ends), per ramp and resistor model
#   ideal_elements: the count the ideal-element gate writes (signoff/ideal.tcl)
#   master_mismatch: the Monte Carlo bench's sigma of the master current (judge_mc_master), CI
#     form: mc_samples_ci samples at the typical corner and temperature, both supply ends
#   phase_margin, gain_margin: the least over every corner-temperature and both supply ends of
#     the loop-gain bench, per resistor model (a gain margin 'inf', the phase never reaching
#     -180 deg, is above any limit and is named in the note)
#   railstep_deviation: the greatest magnitude of the rail-step bench's deviation, and
#   railstep_recovery: its greatest recovery time ('inf', not recovered within the hold,
#     fails), both over every corner-temperature and every step (railstep_supplies)
#   rearm_time: the greatest time to re-arm over the cases of spec/rearm.tsv, with their state
#     checks (check::rearm_lines); COND must hold the re-arm cases under the key rearm
proc check::evaluate_targets {targets cond views data signoff} {
    variable known_targets
    variable resmodels
    variable ramps
    variable railstep_supplies
    same_rows $targets $known_targets "design targets"
    set vends [list [dict get $cond vmin] [dict get $cond vmax]]
    set lines {}
    foreach view $views {
        set lines [concat $lines [greatest_over_benches [spec_row $targets startup_current] $data $view \
            $ramps istartup $cond -ends $vends]]
    }
    foreach view $views {
        foreach {id q} {phase_margin phase_margin gain_margin gain_margin} {
            set row [spec_row $targets $id]
            set parts {}
            foreach rm $resmodels {
                set p [judge_part $row [select $data $view $rm loopgain $q] $cond least -ends $vends]
                if {[dict get $p status] eq "NOT BUILT"} { dict set p note "no loopgain/$q data for resistor model $rm" }
                if {$id eq "gain_margin" && [string match "*infinite at*" [dict get $p note]]} {
                    dict set p note "[dict get $p note] (inf: the phase never reaches -180 deg in the sweep and |T| has fallen below -40 dB by its top; no gain margin is defined there, and the point is judged as above the limit)"
                }
                lappend lines [line $row $view $rm loopgain [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
                lappend parts [dict_with_rm $p $rm]
            }
            lappend lines [verdict $row $view $parts least]
        }
        foreach {id q kind} {railstep_deviation deviation greatest_abs railstep_recovery trecover greatest} {
            set row [spec_row $targets $id]
            set parts {}
            foreach rm $resmodels {
                set p [judge_part $row [select $data $view $rm railstep $q] $cond $kind -ends $railstep_supplies \
                    -nonneg [expr {$q eq "trecover"}]]
                if {[dict get $p status] eq "NOT BUILT"} { dict set p note "no railstep/$q data for resistor model $rm" }
                if {[string match "*infinite at*" [dict get $p note]]} {
                    dict set p status FAIL
                    dict set p note "not recovered within the hold (inf) or an infinite value; [dict get $p note]"
                }
                lappend lines [line $row $view $rm railstep [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
                lappend parts [dict_with_rm $p $rm]
            }
            lappend lines [verdict $row $view $parts greatest]
        }
    }
    lappend lines [count_line [spec_row $targets ideal_elements] ideal_elements $signoff]
    set grid [list [list [dict get $cond ptyp] [dict get $cond ttyp]]]
    set lines [concat $lines [master_mismatch_lines [spec_row $targets master_mismatch] $data $views \
        [dict get $cond mc_ci] $grid $vends]]
    if {![dict exists $cond rearm]} { error "design target rearm_time: the re-arm cases (spec/rearm.tsv, check::read_rearm) were not given" }
    foreach view $views {
        set lines [concat $lines [rearm_lines [spec_row $targets rearm_time] $data $view $cond]]
    }
    return $lines
}

# Lines of the design target rearm_time for VIEW: one part per resistor model, then the verdict.
# The cases, temperatures, supply and band are those of spec/rearm.tsv (dict get $cond rearm,
# from check::read_rearm); the process corners those of spec/corners.tsv. Every case must be
# there at every corner and temperature with its time to re-arm (trearm), its final output
# current (ifinal) and, for a brown-out, the output current before the dip (ibefore). Figure: the
# greatest time to re-arm (inf: never back). The part fails on a figure past the limit, a case
# missing, a value unmeasured (nan) or negative, and on a state check: ifinal (the state the
# block ends in) and ibefore (the state a brown-out starts from) must be within the band of the
# DC bench's master current (dc/imaster) at the same view, corner, resistor model, temperature and
# supply; a zero-current or intermediate state fails there even where it has 'settled', and a
# missing DC current fails (the state cannot be judged).
proc check::rearm_lines {row data view cond} {
    variable resmodels
    variable scale
    set re [dict get $cond rearm]
    set k [dict get $scale [dict get $row unit]]
    set band [dict get $re band]; set sup [dict get $re supply]
    set kinds {}
    foreach c [dict get $re cases] { dict set kinds [dict get $c bench] [dict get $c kind] }
    set lines {}; set parts {}
    foreach rm $resmodels {
        set idx {}; set dc {}; set n 0; set offc 0
        foreach r $data {
            lassign $r v corner m b q t vdd val where
            if {$v ne $view || $m ne $rm} { continue }
            if {$b eq "dc" && $q eq "imaster" && [same $vdd $sup]} { dict set dc [list $corner $t] $val; continue }
            if {![dict exists $kinds $b] || $q ni {trearm ifinal ibefore}} { continue }
            incr n
            set tl ""
            foreach x [dict get $re temps] { if {[same $t $x 1e-9]} { set tl $x } }
            if {$tl eq "" || ![same $vdd $sup]} { incr offc; continue }
            set key [list $corner $tl $b]
            if {[dict exists $idx $key $q]} { error "$where: $b $q given twice at $corner/[fmt $t]C" }
            dict set idx $key $q $val
        }
        if {!$n} {
            set p [dict create status "NOT BUILT" figure - worst - note "no re-arm data (cases of spec/rearm.tsv) for resistor model $rm" items {}]
            lappend lines [line $row $view $rm rearm - - "NOT BUILT" [dict get $p note]]
            lappend parts $p
            continue
        }
        set items {}; set missing {}; set nans {}; set infs {}; set negs {}; set states {}; set nodc {}
        set ncase 0; set ncomplete 0
        foreach corner [dict get $cond procs] {
            foreach t [dict get $re temps] {
                set idc ""
                foreach {key val} $dc { if {[lindex $key 0] eq $corner && [same [lindex $key 1] $t 1e-9]} { set idc $val } }
                dict for {b kind} $kinds {
                    incr ncase
                    set lab "$b:$corner/[fmt $t]C/[fmt $sup]V"
                    set key [list $corner $t $b]
                    set qs [expr {$kind eq "dip" ? {trearm ifinal ibefore} : {trearm ifinal}}]
                    set complete 1
                    foreach q $qs {
                        if {![dict exists $idx $key $q]} { lappend missing "$q $lab"; set complete 0; continue }
                        set v [dict get $idx $key $q]
                        if {[is_nan $v]} { lappend nans "$q $lab"; continue }
                        if {$q eq "trearm"} {
                            if {$v < 0} { lappend negs $lab; continue }
                            if {![is_finite $v]} { lappend infs $lab }
                            lappend items [list [expr {$v * $k}] $lab]
                            continue
                        }
                        if {$idc eq "" || ![is_finite $idc] || $idc <= 0} {
                            if {"$corner/[fmt $t]C" ni $nodc} { lappend nodc "$corner/[fmt $t]C" }
                            continue
                        }
                        set rel [expr {$v / $idc - 1.0}]
                        if {!(abs($rel) <= $band * (1 + 1e-9))} {
                            set what [expr {$q eq "ifinal" ? "ends at" : "starts the dip at"}]
                            lappend states "$lab $what [format %.3g [expr {100.0 * $v / $idc}]] % of the DC current"
                        }
                    }
                    incr ncomplete $complete
                }
            }
        }
        set ok 1; set notes {}
        lappend notes "$ncomplete of $ncase cases complete"
        if {$offc} { lappend notes "$offc values at other temperatures or supplies not judged" }
        if {[llength $missing]} { set ok 0; lappend notes "missing [join $missing {, }]" }
        if {[llength $nans]} { set ok 0; lappend notes "unmeasured (nan) at [join $nans {, }]" }
        if {[llength $negs]} { set ok 0; lappend notes "negative at [join $negs {, }]" }
        if {[llength $infs]} { set ok 0; lappend notes "never back (inf) at [join $infs {, }]" }
        if {[llength $nodc]} { set ok 0; lappend notes "no DC current at [fmt $sup] V to judge the state at [join $nodc {, }]" }
        if {[llength $states]} { set ok 0; lappend notes "not the running state (band [fmt [expr {100.0 * $band}]] %): [join $states {, }]" }
        set e [extremes $items]
        if {[dict get $e n] == 0} {
            set p [dict create status FAIL figure nan worst - note [join $notes "; "] items {}]
        } else {
            if {![le_max [dict get $e greatest] [dict get $row max]]} { set ok 0 }
            set p [dict create status [expr {$ok ? "PASS" : "FAIL"}] figure [fmt [dict get $e greatest]] \
                worst [dict get $e greatest_at] note [join $notes "; "] items $items]
        }
        lappend lines [line $row $view $rm rearm [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
        lappend parts [dict_with_rm $p $rm]
    }
    lappend lines [verdict $row $view $parts greatest]
    return $lines
}

# Lines of the design target master_mismatch: one part a view and resistor model (judge_mc_master;
# the resistor model kit is required, tc judged when present), then one verdict over every view
# and supply (view 'all'): the greatest sigma, and the worse status (a view without Monte Carlo
# results is NOT BUILT, so the verdict is never a pass without every view).
proc check::master_mismatch_lines {row data views nsamples grid vdds} {
    variable resmodels
    set lines {}; set parts {}
    foreach view $views {
        foreach rm $resmodels {
            set recs {}
            foreach r $data {
                lassign $r v c m b
                if {$v eq $view && $m eq $rm && $b eq "mc"} { lappend recs $r }
            }
            set p [judge_mc_master $row $recs $nsamples $grid $vdds]
            if {$rm ne "kit" && [dict get $p status] eq "NOT BUILT"} { continue }
            lappend lines [line $row $view $rm mc [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
            lappend parts [dict_with_rm $p "$view:$rm"]
        }
    }
    lappend lines [verdict $row all $parts greatest]
    return $lines
}

# The {corner temp} cells of GRID at each supply of VDDS that GROUPS (a dict keyed by
# {corner temp vdd}) lacks, as notes "missing C/TC at V V" (empty when every cell is there);
# shared by the Monte Carlo judges of the master current and of the tree.
proc check::mc_grid_missing {groups grid vdds} {
    set notes {}
    foreach g $grid {
        lassign $g c t
        foreach vdd $vdds {
            set found 0
            foreach key [dict keys $groups] {
                lassign $key kc kt kv
                if {$kc eq $c && [same $kt $t] && [same $kv $vdd]} { set found 1 }
            }
            if {!$found} { lappend notes "missing $c/[fmt $t]C at [fmt $vdd] V" }
        }
    }
    return $notes
}

# Monte Carlo results of the master current (bench mc, one view and resistor model): each
# {corner temp vdd} group holds imaster_s<k> and state_s<k> for k = 1..NSAMPLES exactly once,
# mean_master, sigma_master (%) and nbad_master once. A group FAILS on: a sample missing, twice or
# beyond NSAMPLES; an unmeasured (nan) or non-positive value; a state other than 0 or 1; nbad
# above 0 (a sample in a zero-current, intermediate or unsettled state) or not the count of the
# samples with state 0; a mean that is not positive; a negative sigma; a mean or sigma that the samples do not give (the mean
# and the sample standard deviation over n - 1 recomputed here, within 1e-4 relative and 1e-4 %
# absolute for the six digits the bench prints); sigma above the row's maximum. Every {corner
# temp} of GRID must have a group at each supply of VDDS. Returns a judge_part-like dict
# (figure: the greatest sigma in magnitude; items: {|sigma| label}).
proc check::judge_mc_master {row recs nsamples grid vdds} {
    set groups {}
    foreach r $recs {
        lassign $r v corner rm bench qty temp vdd val where
        # the quantities of this bench's master current only (bench mc holds others too)
        if {$qty ni {mean_master sigma_master nbad_master inom} && ![regexp {^(imaster|state)_s[0-9]+$} $qty]} { continue }
        set key [list $corner $temp $vdd]
        if {[regexp {^(imaster|state)_s([0-9]+)$} $qty -> kind k]} { set qty $kind,[scan $k %d] }
        set vals {}
        if {[dict exists $groups $key $qty]} { set vals [dict get $groups $key $qty] }
        lappend vals [list $val $where]
        dict set groups $key $qty $vals
    }
    if {![dict size $groups]} {
        return [dict create status "NOT BUILT" figure - worst - note "no Monte Carlo results of the master current (mc/sigma_master ...)" items {}]
    }
    set ok 1; set notes {}; set items {}; set nabove 0
    set miss [mc_grid_missing $groups $grid $vdds]
    if {[llength $miss]} { set ok 0; set notes [concat $notes $miss] }
    dict for {key q} $groups {
        lassign $key corner temp vdd
        set lab "$corner/[fmt $temp]C/[fmt $vdd]V"
        set bad {}
        # one value of each figure
        foreach f {mean_master sigma_master nbad_master} {
            if {![dict exists $q $f]} { lappend bad "no $f"; set $f nan; continue }
            if {[llength [dict get $q $f]] != 1} { lappend bad "$f given [llength [dict get $q $f]] times" }
            set $f [lindex [dict get $q $f] 0 0]
        }
        set xs {}; set nzero 0
        for {set k 1} {$k <= $nsamples} {incr k} {
            foreach kind {imaster state} {
                if {![dict exists $q $kind,$k]} { lappend bad "sample $k: no $kind"; continue }
                if {[llength [dict get $q $kind,$k]] != 1} { lappend bad "sample $k: $kind given [llength [dict get $q $kind,$k]] times"; continue }
                set x [lindex [dict get $q $kind,$k] 0 0]
                if {$kind eq "imaster"} {
                    if {[is_nan $x] || ![is_finite $x] || $x <= 0} { lappend bad "sample $k: current $x" } else { lappend xs $x }
                } elseif {$x != 0 && $x != 1} {
                    lappend bad "sample $k: state $x is not 0 or 1"
                } elseif {$x == 0} { incr nzero }
            }
        }
        dict for {f v} $q {
            if {[regexp {^(imaster|state),([0-9]+)$} $f -> kind k] && ($k < 1 || $k > $nsamples)} {
                lappend bad "sample $k: $kind beyond the $nsamples samples"
            }
        }
        if {[is_nan $nbad_master] || ![is_finite $nbad_master] || $nbad_master != round($nbad_master) || $nbad_master < 0} {
            lappend bad "nbad_master '$nbad_master' is not a count"
        } else {
            if {$nbad_master > 0} { lappend bad "[fmt $nbad_master] of $nsamples samples in a wrong state (zero-current, intermediate or not settled)" }
            if {$nbad_master != $nzero} { lappend bad "nbad_master [fmt $nbad_master] but $nzero samples with state 0" }
        }
        if {[is_nan $mean_master] || ![is_finite $mean_master] || $mean_master <= 0} { lappend bad "mean_master $mean_master" }
        if {[is_nan $sigma_master] || ![is_finite $sigma_master]} {
            lappend bad "sigma_master $sigma_master"
        } else {
            if {$sigma_master < 0} { lappend bad "negative sigma_master [fmt $sigma_master]" }
            lappend items [list [expr {abs($sigma_master)}] $lab]
            if {![le_max [expr {abs($sigma_master)}] [dict get $row max]]} { set ok 0; incr nabove }
        }
        if {[llength $xs] == $nsamples && $nsamples >= 2 && [is_finite $mean_master] && [is_finite $sigma_master]} {
            set mu [expr {[tcl::mathop::+ {*}$xs] / double($nsamples)}]
            set ss 0.0
            foreach x $xs { set ss [expr {$ss + ($x - $mu) * ($x - $mu)}] }
            set sg [expr {100.0 * sqrt($ss / ($nsamples - 1)) / $mu}]
            if {abs($mu - $mean_master) > 1e-4 * abs($mu)} { lappend bad "mean_master [fmt $mean_master] but the samples' mean is [fmt $mu]" }
            if {abs($sg - $sigma_master) > 1e-4 * abs($sg) + 1e-4} { lappend bad "sigma_master [fmt $sigma_master] % but the samples give [fmt $sg] %" }
        }
        if {[llength $bad]} {
            set ok 0
            if {[llength $bad] > 6} { set bad [concat [lrange $bad 0 5] [list "[expr {[llength $bad] - 6}] more"]] }
            lappend notes "$lab: [join $bad {, }]"
        }
    }
    if {$nabove} { lappend notes "sigma above [dict get $row max] % in $nabove of [dict size $groups] groups" }
    lappend notes "[dict size $groups] groups of $nsamples samples"
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [dict create status FAIL figure nan worst - note [join $notes "; "] items {}]
    }
    return [dict create status [expr {$ok ? "PASS" : "FAIL"}] figure [fmt [dict get $e greatest]] \
        worst [dict get $e greatest_at] note [join $notes "; "] items $items]
}

# Lines of a row judged by the greatest magnitude of quantity Q over several benches: one part a
# bench and resistor model (judge_part greatest_abs with ARGS), then the verdict.
proc check::greatest_over_benches {row data view benches q cond args} {
    variable resmodels
    set lines {}; set parts {}
    foreach bench $benches {
        foreach rm $resmodels {
            set p [judge_part $row [select $data $view $rm $bench $q] $cond greatest_abs {*}$args]
            if {[dict get $p status] eq "NOT BUILT"} { dict set p note "no $bench/$q data for resistor model $rm" }
            lappend lines [line $row $view $rm $bench [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
            lappend parts [dict_with_rm $p "$rm:$bench"]
        }
    }
    lappend lines [verdict $row $view $parts greatest]
    return $lines
}

# Table line of a row judged from one sign-off quantity Q (a count, or the area): the greatest
# value given, against the row's maximum.
proc check::count_line {row q signoff} {
    if {![dict exists $signoff $q]} {
        return [line $row layout - signoff - - "NOT BUILT" "no '$q' in the sign-off results"]
    }
    set vals [dict get $signoff $q]
    set ok 1; set notes {}; set items {}
    foreach vw $vals {
        lassign $vw v where
        if {[is_nan $v]} { set ok 0; lappend notes "unmeasured (nan) at $where"; continue }
        if {$q ne "area_mm2" && [is_finite $v] && $v != round($v)} { error "$where: count '$q' is not a whole number" }
        if {$v < 0} { error "$where: '$q' is negative" }
        lappend items [list $v $where]
    }
    if {[llength $vals] > 1} { lappend notes "given [llength $vals] times; the greatest is taken" }
    set e [extremes $items]
    if {[dict get $e n] == 0} { return [line $row layout - signoff - nan FAIL [join $notes "; "]] }
    if {![le_max [dict get $e greatest] [dict get $row max]]} { set ok 0 }
    return [line $row layout - signoff [dict get $e greatest_at] [fmt [dict get $e greatest]] \
        [expr {$ok ? "PASS" : "FAIL"}] [join $notes "; "]]
}

# Relabels a part's items with the resistor model, so that a verdict names it.
proc check::dict_with_rm {p rm} {
    set items {}
    foreach it [dict get $p items] { lappend items [list [lindex $it 0] "$rm:[lindex $it 1]"] }
    dict set p items $items
    return $p
}

# Lines of a mismatch row of the specification (mismatch_20n, stretch_mismatch) for VIEW: one
# part a resistor model (judge_mc_tree; the resistor model kit is required, tc judged when
# present), then the view's verdict (the greatest figure, the worse status; SCOPE, when given, is
# added to its note: which corners and temperatures the data cover).
proc check::mismatch_lines {row data view nsamples grid vdds {scope ""}} {
    variable resmodels
    set lines {}; set parts {}
    foreach rm $resmodels {
        set p [judge_mc_tree $row [select_bench $data $view $rm mc] $nsamples $grid $vdds]
        if {$rm ne "kit" && [dict get $p status] eq "NOT BUILT"} { continue }
        lappend lines [line $row $view $rm mc [dict get $p worst] [dict get $p figure] [dict get $p status] [dict get $p note]]
        lappend parts [dict_with_rm $p $rm]
    }
    set v [verdict $row $view $parts greatest]
    if {$scope ne ""} { dict set v note "[dict get $v note]; $scope" }
    lappend lines $v
    return $lines
}

# Records of one view, resistor model and bench, any quantity.
proc check::select_bench {data view rm bench} {
    set out {}
    foreach r $data {
        lassign $r v c m b
        if {$v eq $view && $m eq $rm && $b eq $bench} { lappend out $r }
    }
    return $out
}

# The tree's figures recomputed from one group's per-sample currents. CUR: dict '<output>,<k>'
# and 'imaster,<k>' -> current (A), a finite number, for k = 1..N. For each of the eight outputs,
# 100 times the root mean square over the samples of (I - m) / m, m the mean of the eight outputs
# of the same sample; for the 100 nA output, 100 times the root mean square of
# (imaster - 5 m) / (5 m). Returns a dict: <output> -> figure (%) for each of the eight, worst
# (the greatest), worst_at (its output; the first of equal greatest in the outputs' order), dev
# (%); every figure nan when a sample's m is not positive.
proc check::tree_recompute {cur n} {
    variable tree_outputs
    set no [llength $tree_outputs]
    foreach o $tree_outputs { set s2($o) 0.0 }
    set d2 0.0; set okm 1
    for {set k 1} {$k <= $n} {incr k} {
        set sum 0.0
        foreach o $tree_outputs { set sum [expr {$sum + [dict get $cur $o,$k]}] }
        set m [expr {$sum / $no}]
        if {$m <= 0} { set okm 0; break }
        foreach o $tree_outputs {
            set e [expr {[dict get $cur $o,$k] / $m - 1.0}]
            set s2($o) [expr {$s2($o) + $e * $e}]
        }
        set e [expr {[dict get $cur imaster,$k] / (5.0 * $m) - 1.0}]
        set d2 [expr {$d2 + $e * $e}]
    }
    set out [dict create worst nan worst_at - dev nan]
    if {!$okm} {
        foreach o $tree_outputs { dict set out $o nan }
        return $out
    }
    set w -1.0
    foreach o $tree_outputs {
        set fig [expr {100.0 * sqrt($s2($o) / $n)}]
        dict set out $o $fig
        if {$fig > $w} { set w $fig; dict set out worst_at $o }
    }
    dict set out worst $w
    dict set out dev [expr {100.0 * sqrt($d2 / $n)}]
    return $out
}

# Monte Carlo results of the distribution tree (bench mc, one view and resistor model), judged
# against a mismatch row of the specification (ROW: mismatch_20n or stretch_mismatch). Each
# {corner temp vdd} group must hold, exactly once: for k = 1..NSAMPLES the eight outputs'
# currents <output>_s<k> (tree_outputs) and the master current imaster_s<k>, each a positive
# number, and the sample's state state_s<k> (0 or 1, the bench's state check of the master
# current); the figures mismatch_<output> (%, each of the eight), mismatch_worst (%) and
# dev_iout_5m (%), each a number not below zero. A group FAILS on: a current, a state or a figure
# missing, given twice or beyond NSAMPLES; a sample in a wrong state (state 0: its outputs are not
# at 20 nA, whatever their spread); an unmeasured (nan), infinite or non-positive current; a figure that is nan,
# infinite or negative; an unknown tree quantity; a figure the samples do not give (tree_recompute,
# within 1e-4 relative and 1e-4 % absolute for the six digits the bench prints); mismatch_worst
# not the greatest of the eight; an output's figure above the row's maximum. Every {corner temp}
# of GRID must have a group at each supply of VDDS. The figure is the greatest output figure over
# the groups (the bench's, held to the samples as above), its output and group named in worst;
# the note lists every output's figure per group. The 100 nA output's deviation from five times
# the mean of the eight (dev_iout_5m) is held to the samples the same way and printed in the
# note: reported, never judged against the row's limit. Returns a judge_part-like dict (items:
# {figure "<output> <corner>/<temp>C/<vdd>V"}).
proc check::judge_mc_tree {row recs nsamples grid vdds} {
    variable tree_outputs
    set figs [concat [lmap o $tree_outputs {string cat mismatch_ $o}] mismatch_worst dev_iout_5m]
    set groups {}
    foreach r $recs {
        lassign $r v corner rm bench qty temp vdd val where
        if {$bench ne "mc"} { continue }
        set key [list $corner $temp $vdd]
        if {![dict exists $groups $key]} { dict set groups $key {} }
        if {[regexp {^(isrc[1-4]|isnk[1-4]|imaster|state)_s([0-9]+)$} $qty -> o k]} {
            set f $o,[scan $k %d]
        } elseif {$qty in $figs} {
            set f $qty
        } elseif {[regexp {^(mismatch|isrc|isnk|dev_iout)} $qty]} {
            set f unknown,$qty
        } else {
            # the master current's own quantities (judge_mc_master)
            continue
        }
        set vals {}
        if {[dict exists $groups $key $f]} { set vals [dict get $groups $key $f] }
        lappend vals [list $val $where]
        dict set groups $key $f $vals
    }
    if {![dict size $groups]} {
        return [dict create status "NOT BUILT" figure - worst - note "no Monte Carlo results (bench mc) of this view and resistor model" items {}]
    }
    set ok 1; set notes {}; set items {}; set devs {}; set figlines {}; set nabove 0
    set miss [mc_grid_missing $groups $grid $vdds]
    if {[llength $miss]} { set ok 0; set notes [concat $notes $miss] }
    foreach key [lsort -dictionary [dict keys $groups]] {
        set q [dict get $groups $key]
        lassign $key corner temp vdd
        set lab "$corner/[fmt $temp]C/[fmt $vdd]V"
        set bad {}
        dict for {f vals} $q {
            if {[string match unknown,* $f]} { lappend bad "unknown tree quantity '[string range $f 8 end]'" }
            if {[regexp {^([a-z0-9]+),([0-9]+)$} $f -> o k] && ($k < 1 || $k > $nsamples)} {
                lappend bad "sample $k: $o beyond the $nsamples samples"
            }
        }
        # the per-sample currents, and each sample's state (the bench's check of the master
        # current: a sample in a wrong state has its outputs away from 20 nA)
        set cur {}; set complete 1; set nwrong 0
        for {set k 1} {$k <= $nsamples} {incr k} {
            if {![dict exists $q state,$k] || [llength [dict get $q state,$k]] != 1} {
                lappend bad "sample $k: [expr {[dict exists $q state,$k] ? "state given [llength [dict get $q state,$k]] times" : "no state"}]"
            } else {
                set s [lindex [dict get $q state,$k] 0 0]
                if {![is_finite $s] || ($s != 0 && $s != 1)} { lappend bad "sample $k: state $s is not 0 or 1" } elseif {$s == 0} { incr nwrong }
            }
            foreach o [concat $tree_outputs imaster] {
                if {![dict exists $q $o,$k]} { lappend bad "sample $k: no $o"; set complete 0; continue }
                if {[llength [dict get $q $o,$k]] != 1} { lappend bad "sample $k: $o given [llength [dict get $q $o,$k]] times"; set complete 0; continue }
                set x [lindex [dict get $q $o,$k] 0 0]
                if {![is_finite $x] || $x <= 0} { lappend bad "sample $k: $o current $x"; set complete 0; continue }
                dict set cur $o,$k $x
            }
        }
        if {$nwrong} { lappend bad "$nwrong of $nsamples samples in a wrong state (state 0: the outputs are not at 20 nA there)" }
        # the bench's figures
        set pf {}
        foreach f $figs {
            if {![dict exists $q $f]} { lappend bad "no $f"; continue }
            if {[llength [dict get $q $f]] != 1} { lappend bad "$f given [llength [dict get $q $f]] times"; continue }
            set x [lindex [dict get $q $f] 0 0]
            if {![is_finite $x]} { lappend bad "$f $x"; continue }
            if {$x < 0} { lappend bad "negative $f [fmt $x]" }
            dict set pf $f $x
        }
        # held to the samples
        if {$complete && $nsamples >= 1} {
            set rc [tree_recompute $cur $nsamples]
            if {![is_finite [dict get $rc worst]]} {
                lappend bad "a sample's mean of the eight outputs is not positive"
            } else {
                foreach f $figs {
                    set r [expr {$f eq "dev_iout_5m" ? [dict get $rc dev] : [dict get $rc [string range $f 9 end]]}]
                    if {[dict exists $pf $f] && abs([dict get $pf $f] - $r) > 1e-4 * abs($r) + 1e-4} {
                        lappend bad "$f [fmt [dict get $pf $f]] % but the samples give [fmt $r] %"
                    }
                }
            }
        }
        set ofigs {}
        foreach o $tree_outputs { if {[dict exists $pf mismatch_$o]} { lappend ofigs [list [dict get $pf mismatch_$o] $o] } }
        if {[llength $ofigs] == [llength $tree_outputs] && [dict exists $pf mismatch_worst]} {
            set e [extremes $ofigs]
            if {abs([dict get $pf mismatch_worst] - [dict get $e greatest]) > 1e-4 * abs([dict get $e greatest]) + 1e-4} {
                lappend bad "mismatch_worst [fmt [dict get $pf mismatch_worst]] % is not the greatest of the eight ([fmt [dict get $e greatest]] %, [dict get $e greatest_at])"
            }
        }
        foreach it $ofigs {
            lassign $it x o
            lappend items [list $x "$o $lab"]
            if {![le_max $x [dict get $row max]]} { set ok 0; incr nabove }
        }
        if {[llength $ofigs]} {
            lappend figlines "$lab: [join [lmap it $ofigs {string cat [lindex $it 1] " " [fmt [lindex $it 0]]}] {, }] %"
        }
        if {[dict exists $pf dev_iout_5m]} { lappend devs [list [dict get $pf dev_iout_5m] $lab] }
        if {[llength $bad]} {
            set ok 0
            if {[llength $bad] > 6} { set bad [concat [lrange $bad 0 5] [list "[expr {[llength $bad] - 6}] more"]] }
            lappend notes "$lab: [join $bad {, }]"
        }
    }
    if {$nabove} { lappend notes "$nabove of [llength $items] output figures above [dict get $row max] %" }
    lappend notes "[dict size $groups] group(s) of $nsamples samples (required: [join [lmap g $grid {string cat [lindex $g 0] / [fmt [lindex $g 1]] C}] {, }] at [join [lmap v $vdds {fmt $v}] { and }] V)"
    set notes [concat $notes $figlines]
    set ed [extremes $devs]
    if {[dict get $ed n]} {
        lappend notes "the 100 nA output's rms deviation from 5 times the mean of the eight (reported, not judged): greatest [fmt [dict get $ed greatest]] % at [dict get $ed greatest_at], least [fmt [dict get $ed least]] % at [dict get $ed least_at]"
    }
    set e [extremes $items]
    if {[dict get $e n] == 0} {
        return [dict create status FAIL figure nan worst - note [join $notes "; "] items {}]
    }
    return [dict create status [expr {$ok ? "PASS" : "FAIL"}] figure [fmt [dict get $e greatest]] \
        worst [dict get $e greatest_at] note [join $notes "; "] items $items]
}

# Statuses of the rows named in the met list that are not PASS: list of "row view status".
proc check::gate {lines met} {
    set bad {}
    foreach l $lines {
        if {[dict get $l row] in $met && [dict get $l status] ne "PASS"} {
            lappend bad "[dict get $l row] [dict get $l view] [dict get $l resmodel] [dict get $l bench]: [dict get $l status]"
        }
    }
    return $bad
}

# Every unmeasured (nan) value among the records: list of "where".
proc check::nans {data signoff} {
    set out {}
    foreach r $data { if {[is_nan [lindex $r 7]]} { lappend out [lindex $r 8] } }
    dict for {q vals} $signoff {
        foreach vw $vals { if {[is_nan [lindex $vw 0]]} { lappend out [lindex $vw 1] } }
    }
    return $out
}

# Table as TSV text (header line, then one line per table line); tabs and newlines in a field
# become spaces.
proc check::table_tsv {lines} {
    variable table_header
    set out [join $table_header \t]\n
    foreach l $lines {
        set f {}
        foreach k $table_header { lappend f [string map {\t " " \n " " \r " "} [dict get $l $k]] }
        append out [join $f \t]\n
    }
    return $out
}

# Reads build/check/table.tsv back (for the unmet list). Returns a list of line dicts.
proc check::read_table {file} {
    variable table_header
    set lines [read_lines $file]
    if {![llength $lines]} { error "$file: empty" }
    lassign [lindex $lines 0] n hdr
    if {[split $hdr \t] ne $table_header} { error "$file:$n: header is not '[join $table_header { }]'" }
    set out {}
    foreach l [lrange $lines 1 end] {
        lassign $l n text
        set f [split $text \t]
        if {[llength $f] != [llength $table_header]} { error "$file:$n: [llength $f] fields, want [llength $table_header]: '$text'" }
        set d {}
        foreach k $table_header v $f { dict set d $k $v }
        if {[dict get $d status] ni {PASS FAIL {NOT BUILT}}} { error "$file:$n: status '[dict get $d status]' unknown" }
        lappend out $d
    }
    if {![llength $out]} { error "$file: no table line" }
    return $out
}
