# Flow figure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass fail error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root flow run.tcl]
set cases [file join $root tests cases]

# Read one case folder, returning the exit code and the output
proc flow_figures {case} {
    global script cases
    set code [catch {exec tclsh $script [file join $cases $case] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

test known-answer {spacing and the last antenna count add up, slow setup and a negative fast hold are the worst} -body {
    lassign [flow_figures flow_known] code output
    list $code [figure $output route_violations] [figure $output setup_slack_ns] [figure $output hold_slack_ns]
} -result {0 3 499.4584 -0.0973}

test fast-corner-first {fast setup and slow hold are the worst when the fast corner comes first} -body {
    lassign [flow_figures flow_fast_first] code output
    list $code [figure $output route_violations] [figure $output setup_slack_ns] [figure $output hold_slack_ns]
} -result {0 0 12.5000 0.0500}

test known-current {power over each corner's supply, 10.8 uW at 1.08 V slow and 6.6 uW at 1.32 V fast, with slow the larger} -body {
    lassign [flow_figures flow_known] code output
    list $code [figure $output dvdd_current_slow_ua] [figure $output dvdd_current_fast_ua] [figure $output dvdd_current_ua]
} -result {0 10.0000 5.0000 10.0000}

test fast-current-first {the fast corner's current is the larger when it comes first} -body {
    lassign [flow_figures flow_fast_first] code output
    list $code [figure $output dvdd_current_slow_ua] [figure $output dvdd_current_fast_ua] [figure $output dvdd_current_ua]
} -result {0 5.0000 20.0000 20.0000}

test no-power-report {a run without its power report fails} -body {
    lassign [flow_figures flow_no_power] code output
    list $code [figure $output dvdd_current_ua]
} -result {1 {}}

test garbled-power {a power with a unit after it fails} -body {
    lindex [flow_figures flow_garbled_power] 0
} -result 1

test power-at-one-corner {a power report without the fast corner fails} -body {
    lindex [flow_figures flow_power_one_corner] 0
} -result 1

test no-hold-at-fast {a report without the fast corner's hold slack fails} -body {
    lassign [flow_figures flow_no_hold] code output
    list $code [figure $output hold_slack_ns]
} -result {1 {}}

test no-drc-count {route metrics without the final violation count fail} -body {
    lassign [flow_figures flow_no_drc_count] code output
    list $code [figure $output route_violations]
} -result {1 {}}

test garbled-slack {a slack with a unit after it fails} -body {
    lindex [flow_figures flow_garbled_slack] 0
} -result 1

test garbled-route {a violation count that is no number fails} -body {
    lindex [flow_figures flow_garbled_route] 0
} -result 1

test missing-folder {a folder without the run's files fails} -body {
    lindex [flow_figures no_such_case] 0
} -result 1

cleanupTests
