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

test known-answer {1.125e-8 V2 of window noise and 1.125e-8 V2 of sampled noise give 150 uV and 76.48 dB} -body {
    lassign [shares noise_known] code output
    list $code [figure $output noise_uv] [figure $output dr_db]
} -result {0 150 76.478}

test known-sampled-shares {the reset term, the four steering moves and the frozen op-amp noise keep their own shares} -body {
    lassign [shares noise_known] code output
    list [figure $output share_reset_uv] [figure $output share_steer_open_park_leaves_uv] \
        [figure $output share_steer_open_diode_joins_uv] [figure $output share_steer_close_diode_leaves_uv] \
        [figure $output share_steer_close_park_joins_uv] [figure $output share_frozen_opamp_uv] \
        [figure $output share_steering_uv]
} -result {75 30 40 40 30 25 75}

test known-shares {each contribution lands in its own share, device totals are not counted twice} -body {
    lassign [shares noise_known] code output
    list [figure $output share_integrator_opamps_uv] [figure $output share_flicker_uv] \
        [figure $output share_hold_input_p_uv] [figure $output share_hold_buffer_p_uv] \
        [figure $output share_hold_buffer_n_uv] [figure $output share_other_uv]
} -result {54.77 31.62 63.25 31.62 0 0}

test known-integrator-flicker {the integrator op-amps' flicker alone is scaled by (1.8 / 1.2) squared} -body {
    lassign [shares noise_known] code output
    figure $output share_integrator_flicker_uv
} -result 47.43

test leaving-plate-lower {a leaving capacitor's plate below its counted terms passes} -body {
    lassign [shares noise_leaves_check_low] code output
    list $code [figure $output dr_db]
} -result {0 76.478}

test leaving-plate-higher {a leaving capacitor's plate more than 30% above its counted terms fails} -body {
    lindex [shares noise_leaves_check_high] 0
} -result 1

test reset-check-high {a reset cross-check 33% above the kT C term fails} -body {
    lindex [shares noise_reset_check_high] 0
} -result 1

test reset-check-low {a reset cross-check 33% below the kT C term fails} -body {
    lindex [shares noise_reset_check_low] 0
} -result 1

test diode-joins-check-low {a diode's parked plate 37% below its kT C term fails} -body {
    lindex [shares noise_joins_check_low] 0
} -result 1

test park-joins-check-high {a parking capacitor's parked plate 50% above its kT C term fails} -body {
    lindex [shares noise_park_joins_check_high] 0
} -result 1

test no-reset-check {a log without the reset cross-check fails} -body {
    lindex [shares noise_no_reset_check] 0
} -result 1

test no-frozen-figure {a log without the frozen op-amp noise of the parking capacitor fails} -body {
    lindex [shares noise_no_frozen] 0
} -result 1

test garbled-gain {a garbled window gain fails} -body {
    lindex [shares noise_garbled_gain] 0
} -result 1

test low-gain {a window gain below one fails} -body {
    lindex [shares noise_low_gain] 0
} -result 1

test garbled-line {a value with a unit after it fails} -body {
    lindex [shares noise_garbled] 0
} -result 1

test unbalanced {contributions that do not add up to the total fail} -body {
    lindex [shares noise_unbalanced] 0
} -result 1

test no-reset-figure {a log without the reset kT C figure fails} -body {
    lindex [shares noise_no_reset] 0
} -result 1

test no-steering-figure {a log without the diode's leaving kT C figure fails} -body {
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
