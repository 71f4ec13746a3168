# Noise share script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches noise_shares.tcl]
set cases [file join $root tests cases]

# Run the script on one case folder, returning its exit code and output.
proc shares {case} {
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

test known-answer {1e-8 V2 of window noise, 100 uV of reset and 50 uV of steering noise give 150 uV and 76.48 dB} -body {
    lassign [shares noise_known] code output
    list $code [figure $output noise_uv] [figure $output dr_db]
} -result {0 150 76.478}

test known-sampled-shares {the reset and steering terms keep their own shares} -body {
    lassign [shares noise_known] code output
    list [figure $output share_reset_uv] [figure $output share_steering_uv]
} -result {100 50}

test known-shares {each contribution lands in its own share, device totals are not counted twice} -body {
    lassign [shares noise_known] code output
    list [figure $output share_integrator_opamps_uv] [figure $output share_flicker_uv] \
        [figure $output share_hold_input_p_uv] [figure $output share_hold_buffer_p_uv] \
        [figure $output share_hold_buffer_n_uv] [figure $output share_other_uv]
} -result {54.77 31.62 63.25 44.72 0 0}

test garbled-line {a value with a unit after it fails} -body {
    lindex [shares noise_garbled] 0
} -result 1

test unbalanced {contributions that do not add up to the total fail} -body {
    lindex [shares noise_unbalanced] 0
} -result 1

test no-reset-figure {a log without the reset kT/C figure fails} -body {
    lindex [shares noise_no_reset] 0
} -result 1

test no-steering-figure {a log without the steering kT/C figure fails} -body {
    lindex [shares noise_no_steering] 0
} -result 1

test negative-contribution {a switch whose noise reads negative fails} -body {
    lindex [shares noise_negative] 0
} -result 1

test nan-contribution {a contribution that reads nan fails} -body {
    lindex [shares noise_nan] 0
} -result 1

test missing-folder {a run folder without its files fails} -body {
    lindex [shares no_such_case] 0
} -result 1

cleanupTests
