# Sequencer figure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass fail error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches sequencer.tcl]
set cases [file join $root tests cases]

# Read one case folder, returning the exit code and the output
proc sequencer_figures {case} {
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

test known-answer {three failed checks on the RTL and two unknown bits on the gates add up over both netlists} -body {
    lassign [sequencer_figures sequencer_known] code output
    list $code [figure $output failures] [figure $output unknown_outputs]
} -result {0 3 2}

test no-failures-line {a bench log that stops before its failures line fails and prints no figure} -body {
    lassign [sequencer_figures sequencer_no_failures] code output
    list $code [figure $output failures] [figure $output unknown_outputs]
} -result {1 {} {}}

test garbled-failures {a failure count with letters after it fails} -body {
    lindex [sequencer_figures sequencer_garbled_failures] 0
} -result 1

test no-unknown-line {a reset log without its count of unknown outputs fails} -body {
    lassign [sequencer_figures sequencer_no_unknown] code output
    list $code [figure $output unknown_outputs]
} -result {1 {}}

test garbled-unknown {a count of unknown outputs with a unit after it fails} -body {
    lindex [sequencer_figures sequencer_garbled_unknown] 0
} -result 1

test miscount {a failure count below the number of reported misses fails} -body {
    lindex [sequencer_figures sequencer_miscount] 0
} -result 1

test no-checks {a log that made no checks fails} -body {
    lindex [sequencer_figures sequencer_no_checks] 0
} -result 1

test failures-not-last {a bench log whose last figure is not the failure count fails} -body {
    lindex [sequencer_figures sequencer_failures_not_last] 0
} -result 1

test missing-log {a folder without the reset log of the gates fails} -body {
    lindex [sequencer_figures sequencer_missing_log] 0
} -result 1

test missing-folder {a folder without any log fails} -body {
    lindex [sequencer_figures no_such_case] 0
} -result 1

cleanupTests
