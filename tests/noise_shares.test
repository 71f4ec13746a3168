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

# Run a case that must fail, returning its exit code and whether its message names the reason.
proc refused {case reason} {
    lassign [shares $case] code output
    return [list $code [regexp -- $reason $output]]
}

test known-answer {1.1e-8 V2 of window noise and 8.436e-9 V2 of sampled noise give 139.4 uV and 77.11 dB} -body {
    lassign [shares noise_known] code output
    list $code [figure $output noise_uv] [figure $output dr_db]
} -result {0 139.4 77.114}

test known-spread {the smaller of each pair and the flicker at the window's gain give 128.2 uV and 77.84 dB} -body {
    lassign [shares noise_known] code output
    list [figure $output noise_low_uv] [figure $output dr_high_db]
} -result {128.2 77.839}

test known-checks {each check takes only its own switches of the active integrator, each frozen term only the op-amp without its flicker} -body {
    lassign [shares noise_known] code output
    list [figure $output reset_check_uv] [figure $output steer_diode_joins_check_uv] \
        [figure $output steer_diode_leaves_check_uv] [figure $output frozen_reset_uv] \
        [figure $output frozen_diode_uv]
} -result {50 44 36 30 20}

test known-sampled-shares {the larger of each term and its check counts, a term above its check and a check above its term} -body {
    lassign [shares noise_known] code output
    list [figure $output share_reset_uv] [figure $output share_steer_open_diode_joins_uv] \
        [figure $output share_steer_close_diode_leaves_uv] [figure $output share_frozen_opamp_uv] \
        [figure $output share_steering_uv]
} -result {60 44 40 36.06 62.74}

test reset-check-counts {a reset check 17% above its term counts in place of the term} -body {
    lassign [shares noise_reset_check_counts] code output
    list $code [figure $output share_reset_uv] [figure $output noise_uv] [figure $output dr_db] \
        [figure $output dr_high_db]
} -result {0 70 144 76.833 77.558}

test known-shares {each contribution lands in its own share, device totals are not counted twice} -body {
    lassign [shares noise_known] code output
    list [figure $output share_integrator_opamps_uv] [figure $output share_flicker_uv] \
        [figure $output share_hold_input_p_uv] [figure $output share_hold_buffer_p_uv] \
        [figure $output share_hold_buffer_n_uv] [figure $output share_integrator_switches_uv] \
        [figure $output share_other_uv]
} -result {54.77 31.62 63.25 27.39 0 0 0}

test steering-switch-left-out {the steering switch's live noise is printed apart and not counted in the window} -body {
    lassign [shares noise_known] code output
    list [figure $output steering_switch_live_uv] [regexp -line {^share_steering_switches_uv} $output]
} -result {15.81 0}

test known-integrator-flicker {the integrator op-amps' flicker alone is scaled by (1.8 / 1.2) squared} -body {
    lassign [shares noise_known] code output
    figure $output share_integrator_flicker_uv
} -result 47.43

test leaving-plate-lower {a leaving diode's plate 70% below its kT/C term passes, and the term counts} -body {
    lassign [shares noise_leaves_check_low] code output
    list $code [figure $output share_steer_close_diode_leaves_uv] [figure $output dr_db] [figure $output dr_high_db]
} -result {0 40 77.114 78.155}

test leaving-plate-higher {a leaving diode's plate 100% above its kT/C term fails} -body {
    refused noise_leaves_check_high {steer_diode_leaves_check reads 80 uV, more than 30% above}
} -result {1 1}

test reset-check-high {a reset check 33% above the kT/C term fails} -body {
    refused noise_reset_check_high {reset_check reads 80 uV against 60 uV}
} -result {1 1}

test reset-check-low {a reset check 33% below the kT/C term fails} -body {
    refused noise_reset_check_low {reset_check reads 40 uV against 60 uV}
} -result {1 1}

test diode-joins-check-lower {a joining diode's plate 37% below its kT/C term passes, and the term counts} -body {
    lassign [shares noise_joins_check_low] code output
    list $code [figure $output share_steer_open_diode_joins_uv] [figure $output dr_db] [figure $output dr_high_db]
} -result {0 40 77.190 78.105}

test diode-joins-check-high {a joining diode's plate 50% above its kT/C term fails} -body {
    refused noise_joins_check_high {steer_diode_joins_check reads 60 uV, more than 30% above}
} -result {1 1}

test no-reset-check {a run without the reset check's analysis fails} -body {
    refused noise_no_reset_check {cannot read .*noise_reset.txt}
} -result {1 1}

test no-switch {a check analysis without one of its switches fails} -body {
    refused noise_no_switch {no contribution of .xarraya.xdrestn.}
} -result {1 1}

test no-frozen-figure {an analysis of the summing node without the op-amp's noise fails} -body {
    refused noise_no_frozen {no contribution of .xampa. in .*noise_frozen_close.txt}
} -result {1 1}

test check-garbled {a check contribution with a unit after it fails} -body {
    refused noise_check_garbled {unparsed line in .*noise_leaves.txt}
} -result {1 1}

test check-negative {a switch whose noise reads negative in a check fails} -body {
    refused noise_check_negative {xdparkn.* in .*noise_joins.txt is -1}
} -result {1 1}

test check-unbalanced {check contributions that do not add up to their total fail} -body {
    refused noise_check_unbalanced {noise_frozen_open.txt add up to}
} -result {1 1}

test garbled-gain {a garbled window gain fails} -body {
    refused noise_garbled_gain {flicker_gain_window missing}
} -result {1 1}

test low-gain {a window gain below one fails} -body {
    refused noise_low_gain {flicker_gain_window is 0.6}
} -result {1 1}

test low-frame-gain {a frame gain below the window's gain fails} -body {
    refused noise_low_frame_gain {flicker_gain_frame is 1.1, below}
} -result {1 1}

test garbled-line {a value with a unit after it fails} -body {
    refused noise_garbled {unparsed line in .*noise_totals.txt}
} -result {1 1}

test unbalanced {contributions that do not add up to the total fail} -body {
    refused noise_unbalanced {noise_totals.txt add up to}
} -result {1 1}

test no-reset-figure {a log without the reset kT/C figure fails} -body {
    refused noise_no_reset {reset_ktc_uv missing}
} -result {1 1}

test no-steering-figure {a log without the diode's leaving kT/C figure fails} -body {
    refused noise_no_steering {steer_close_diode_leaves_uv missing}
} -result {1 1}

test negative-contribution {a contribution that reads negative fails} -body {
    refused noise_negative {nsg13_hv_nmos_flicker in .*noise_totals.txt is -1}
} -result {1 1}

test nan-contribution {a contribution that reads nan fails} -body {
    refused noise_nan {nsg13_hv_nmos_flicker in .*noise_totals.txt is nan}
} -result {1 1}

test missing-folder {a run folder without its files fails} -body {
    refused no_such_case {cannot read}
} -result {1 1}

cleanupTests
