# Minimal test harness: one line per case, PASS / FAIL / MISS, exit status at the end.
namespace eval harness {
    variable npass 0
    variable nfail 0
    variable nmiss 0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# test NAME BODY: BODY must return normally; an error is a failure.
proc test {name body} {
    if {[catch {uplevel 1 $body} msg]} {
        incr ::harness::nfail
        puts "FAIL $name: [lindex [split $msg \n] 0]"
    } else {
        incr ::harness::npass
        puts "PASS $name"
    }
}

# miss NAME BODY: a case known to fail; it is run and reported, and does not fail CI.
# If it starts to pass it is reported as PASS so that it can be promoted.
proc miss {name why body} {
    if {[catch {uplevel 1 $body} msg]} {
        incr ::harness::nmiss
        puts "MISS $name: $why ([lindex [split $msg \n] 0])"
    } else {
        incr ::harness::npass
        puts "PASS $name (listed as a miss, now passes)"
    }
}

# say MSG: a line of evidence printed under the case (e.g. what a gate said when it failed).
proc say {msg} {
    foreach l [split [string trimright $msg] \n] { puts "    | $l" }
}

proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} {
        if {$msg eq ""} { set msg "assertion failed: $cond" }
        error $msg
    }
}

# expect_fail SCRIPT: SCRIPT must raise an error (a gate that must reject its input).
proc expect_fail {body {pattern *}} {
    if {![catch {uplevel 1 $body} msg]} {
        error "expected a failure, got a pass"
    }
    if {![string match $pattern $msg]} {
        error "failed for the wrong reason: $msg"
    }
    return $msg
}

# run_cmd ARGS: run a command, return {status output}
proc run_cmd {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    if {$status} {
        set code [lindex [dict get $opts -errorcode] end]
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { set code 1 }
        return [list $code $out]
    }
    return [list 0 $out]
}

proc harness_done {} {
    puts "# [file tail [info script]]: $::harness::npass passed, $::harness::nfail failed, $::harness::nmiss listed misses"
    exit [expr {$::harness::nfail > 0}]
}
