# Helpers of the tests of the specification check on planted results (tests/test_check.tcl,
# tests/test_tsweep.tcl), sourced after tests/harness.tcl and signoff/check_lib.tcl; it holds no
# case. The planted passing set is tests/cases/check/pass/ (written by the project, not
# measured): results.tsv and reported.tsv of each view, and the sign-off results. A test sets
# ::work (its folder under build/tests/) before it plants.
set base [file join $::harness::root tests cases check pass]
set checktcl [file join $::harness::root signoff check.tcl]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# Copies the passing set to ::work/NAME and applies EDITS, each one of
#   {set VIEW CORNER RM BENCH QTY TEMP VDD VALUE}  change the value of exactly one line
#   {drop VIEW PATTERN}    drop every data line matching the glob PATTERN
#   {append VIEW TEXT}     append a line
#   {write VIEW TEXT}      replace the results file
#   {reverse VIEW}         reverse the order of the data lines
#   {rmfile VIEW} {rmview VIEW}  remove the results file / the view's folder
#   {signoff TEXT}         replace signoff/signoff.tsv   {rmsignoff}  remove the folder
# VIEW:rep instead of VIEW edits the view's reported.tsv (the data reported, not judged).
# Returns the case folder.
proc plant {name edits} {
    set dir [file join $::work $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::base sim] [file join $dir sim]
    file copy [file join $::base signoff] [file join $dir signoff]
    foreach e $edits {
        set op [lindex $e 0]; set view [lindex $e 1]
        set fname results.tsv
        if {[regsub {:rep$} $view {} view]} { set fname reported.tsv }
        set f [file join $dir sim $view $fname]
        switch -- $op {
            set {
                lassign $e - - corner rm bench qty temp vdd value
                set out {}; set hit 0
                foreach line [split [string trimright [slurp $f] \n] \n] {
                    set x [split $line \t]
                    if {[string index $line 0] ne "#" && [lrange $x 0 4] eq [list $view $corner $rm $bench $qty] &&
                        [lindex $x 5] == $temp && [lindex $x 6] == $vdd} {
                        incr hit
                        lset x 7 $value
                        set line [join $x \t]
                    }
                    lappend out $line
                }
                if {$hit != 1} { error "plant $name: $hit lines match {$e}" }
                spit $f [join $out \n]\n
            }
            drop {
                set out {}; set hit 0
                foreach line [split [string trimright [slurp $f] \n] \n] {
                    if {[string index $line 0] ne "#" && [string match [lindex $e 2] $line]} { incr hit; continue }
                    lappend out $line
                }
                if {!$hit} { error "plant $name: nothing matches {$e}" }
                spit $f [join $out \n]\n
            }
            append { set h [open $f a]; puts $h [lindex $e 2]; close $h }
            write { spit $f [lindex $e 2] }
            reverse {
                set hdr {}; set data {}
                foreach line [split [string trimright [slurp $f] \n] \n] {
                    if {[string index $line 0] eq "#"} { lappend hdr $line } else { lappend data $line }
                }
                spit $f [join [concat $hdr [lreverse $data]] \n]\n
            }
            rmfile { file delete $f }
            rmview { file delete -force [file join $dir sim $view] }
            signoff { spit [file join $dir signoff signoff.tsv] [lindex $e 1] }
            rmsignoff { file delete -force [file join $dir signoff] }
            default { error "plant: unknown edit $op" }
        }
    }
    return $dir
}

# Runs the check on a case folder with a met list; returns {status output table} (table: the
# list of lines of out/table.tsv, empty when the check wrote none).
proc run_check {dir {met {}} args} {
    set metf [file join $dir met.txt]
    spit $metf [join $met \n][expr {[llength $met] ? "\n" : ""}]
    set out [file join $dir out]
    lassign [run_cmd tclsh $::checktcl -results [file join $dir sim] -signoff [file join $dir signoff] \
        -out $out -met $metf {*}$args] status text
    set table {}
    if {[file exists [file join $out table.tsv]]} { set table [check::read_table [file join $out table.tsv]] }
    return [list $status $text $table]
}

# The table line of ROW in VIEW for resistor model RM (all: the verdict) and BENCH.
proc tline {table row view {rm all} {bench all}} {
    foreach l $table {
        if {[dict get $l row] eq $row && [dict get $l view] eq $view && [dict get $l resmodel] eq $rm &&
            [dict get $l bench] eq $bench} { return $l }
    }
    error "no table line $row $view $rm $bench"
}
proc status {table row view {rm all} {bench all}} { dict get [tline $table $row $view $rm $bench] status }

# Evaluates planted records (view sch) directly with the check's procs (::spec and ::cond set
# by the test); returns the lines. rec makes one planted record.
proc eval_planted {recs {signoff {}}} {
    return [check::evaluate $::spec $::cond {sch} $recs $signoff]
}
proc rec {corner rm bench qty temp vdd value} {
    return [list sch $corner $rm $bench $qty [expr {double($temp)}] [expr {double($vdd)}] [check::value $value] planted]
}
