# Model parameter tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model_parameters.tcl]

proc read_case {case name} {
    global cases
    set channel [open [file join $cases $case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Derive the parameters of one case folder, returning the error or the dict.
proc derive {case} {
    puts "model_parameters.test: deriving $case"
    set logs {}
    foreach deck {integrator core stage hold} {
        if {[catch {model_figures [read_case $case $deck.log]} figures]} {
            return [list 1 $figures]
        }
        lappend logs $figures
    }
    set code [catch {model_parameters {*}$logs} result]
    return [list $code $result]
}

# Split the noise of one case folder, returning the error or the dict.
proc split_noise {case} {
    puts "model_parameters.test: splitting the noise of $case"
    set runs {}
    foreach setting {32 8} {
        if {[catch {model_noise_figures [read_case $case noise$setting.log]} figures]} {
            return [list 1 $figures]
        }
        lappend runs $figures
    }
    set code [catch {model_noise {*}$runs} result]
    return [list $code $result]
}

# Round a parameter to four significant digits
proc value {result name} {
    format %.4g [dict get $result $name]
}

test known-capacitance {the drawn core's ramps of 32.25 and 8.1 pF give 8.05 pF a bank and 0.05 pF stray, not the integrator's 8 and 0.2 pF} -body {
    lassign [derive model_known] code result
    list $code [value $result BANK_C] [value $result STRAY_C]
} -result {0 8.05e-12 5e-14}

test known-leak {a leak of 3 pA at 32 pF and 1.5 pA at 8 pF is 1 pA on the node and 0.5 pA a bank} -body {
    lassign [derive model_known] code result
    list [value $result LEAK_NODE_A] [value $result LEAK_BANK_A]
} -result {1e-12 5e-13}

test known-input {input errors of 50 ns at 32 pF and 54 ns at 8 pF, times the slope, average to 52 ns} -body {
    lassign [derive model_known] code result
    value $result INPUT_TAU
} -result 5.2e-08

test known-edges {the window's edge charges of every setting, the mean of the core's two halves, keep their own values and signs} -body {
    lassign [derive model_known] code result
    set values {}
    foreach setting {8 16 24 32} {
        lappend values [format %.3g [dict get $result OPEN_Q$setting]] [format %.3g [dict get $result CLOSE_Q$setting]]
    }
    set values
} -result {1.5e-14 2.65e-14 7e-15 2.75e-14 3e-15 2.8e-14 -5e-16 2.85e-14}

test known-light-edges {light on across the edges leaves 30 ns plus 2e-20 F s over Cf at the open and 1.5 ns plus 1.5e-19 F s over Cf at the close} -body {
    lassign [derive model_known] code result
    list [value $result OPEN_LIGHT_S] [value $result OPEN_LIGHT_FS] \
        [value $result CLOSE_LIGHT_S] [value $result CLOSE_LIGHT_FS]
} -result {3e-08 2e-20 1.5e-09 1.5e-19}

test known-rest {the reset offset, the mean of -3.5 and -3.7 uV, and the swing below vdda} -body {
    lassign [derive model_known] code result
    list [value $result RESET_V] [value $result TOP_V]
} -result {-3.6e-06 0.05}

test known-stage {a follower gain of 0.998 and an inverter gain of 0.9996 with their offsets} -body {
    lassign [derive model_known] code result
    list [value $result FOLLOW_GAIN] [value $result FOLLOW_OFFSET_V] \
        [value $result INVERT_GAIN] [value $result INVERT_OFFSET_V]
} -result {0.998 0.0001 0.9996 -0.0001}

test known-hold {hold sides of 0.5 and 0.25 us average to 0.375 us, with their own pedestals and droop over 48 us} -body {
    lassign [derive model_known] code result
    list [value $result HOLD_TAU] [value $result HOLD_OFFSET_P_V] [value $result HOLD_OFFSET_N_V] \
        [value $result DROOP_P] [value $result DROOP_N]
} -result {3.75e-07 0.0003 -0.0004 -0.1042 0.2083}

test negative-stray {a core whose 8 pF ramp reads 7.9 pF against banks of 8.12 pF fails on the negative stray capacitance} -body {
    lassign [derive model_core_negative_stray] code result
    list $code [string match "*stray capacitance of the core reads*negative*" $result]
} -result {1 1}

test negative-stray-integrator {an integrator whose 8 pF ramp reads 7.9 pF against banks of 8.1 pF fails the same way} -body {
    lassign [derive model_negative_stray] code result
    list $code [string match "*stray capacitance of the integrator reads*negative*" $result]
} -result {1 1}

test no-swing {an overdriven run that ramps as far as eight full-scale ramps has not reached the swing, and fails} -body {
    lassign [derive model_no_swing] code result
    list $code [string match "*does not reach the integrator's swing*" $result]
} -result {1 1}

test garbled-value {a value that is not a number fails} -body {
    lindex [derive model_garbled] 0
} -result 1

test missing-value {a log without the summing-node voltage of the light run fails} -body {
    derive model_missing
} -result {1 {no full32 sum_error_v in the block runs}}

test missing-core-value {a core log without the replica's closing step at 16 pF fails} -body {
    derive model_core_missing
} -result {1 {no dark16_replica close_step_v in the block runs}}

test unsettled-hold {a hold side that moves away from its input fails} -body {
    lindex [derive model_unsettled] 0
} -result 1

test noise-known {noise of 82.74 uV at 32 pF and 200 uV at 8 pF splits into the integrators' and the sides' draws} -body {
    lassign [split_noise model_noise_known] code result
    list $code [value $result NOISE_INT32_V] [value $result NOISE_INT8_V] \
        [value $result NOISE_P_V] [value $result NOISE_N_V]
} -result {0 2.431e-05 6.881e-05 3.082e-05 3.421e-05}

test noise-adds-up {the draws add up to each estimate in Vdiff} -body {
    lassign [split_noise model_noise_known] code result
    set sides [expr {[dict get $result NOISE_P_V] ** 2 + [dict get $result NOISE_N_V] ** 2}]
    list [format %.6g [expr {1e6 * sqrt(8 * [dict get $result NOISE_INT32_V] ** 2 + $sides)}]] \
        [format %.6g [expr {1e6 * sqrt(8 * [dict get $result NOISE_INT8_V] ** 2 + $sides)}]]
} -result {82.7406 200}

test noise-garbled {a noise figure that is not a number fails} -body {
    lindex [split_noise model_noise_garbled] 0
} -result 1

test noise-missing {a noise run without the op-amp noise frozen at the edges fails} -body {
    split_noise model_noise_missing
} -result {1 {no share_frozen_opamp_uv in the noise run at 32 pF}}

test noise-excess {integrators' terms above the estimate fail} -body {
    lassign [split_noise model_noise_excess] code result
    list $code [string match "*exceed the noise estimate*" $result]
} -result {1 1}

cleanupTests
