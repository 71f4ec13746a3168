# Model parameter tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model_parameters.tcl]

# Derive the parameters of one case folder, returning the error or the dict.
proc derive {case} {
    global cases
    set logs {}
    foreach deck {integrator stage hold supply} {
        set channel [open [file join $cases $case $deck.log] r]
        set text [read $channel]
        close $channel
        if {[catch {model_figures $text} figures]} {
            return [list 1 $figures]
        }
        lappend logs $figures
    }
    set code [catch {model_parameters {*}$logs} result]
    return [list $code $result]
}

# Round a parameter to four significant digits
proc value {result name} {
    format %.4g [dict get $result $name]
}

test known-capacitance {ramps of 32 pF and 8.2 pF with 1 pA of leakage give 7.933 pF a bank and 0.2667 pF stray} -body {
    lassign [derive model_known] code result
    list $code [value $result BANK_C] [value $result STRAY_C] [value $result LEAK_A]
} -result {0 7.933e-12 2.667e-13 1e-12}

test known-steps {reset, open and close steps and the input error keep their signs} -body {
    lassign [derive model_known] code result
    list [value $result RESET_V] [format %.3g [dict get $result OPEN_Q]] \
        [format %.3g [dict get $result CLOSE_Q]] [value $result INPUT_R]
} -result {0.0002 -6.4e-15 3.2e-15 1520}

test known-stage {a follower gain of 0.998 and an inverter gain of 0.9996 with their offsets} -body {
    lassign [derive model_known] code result
    list [value $result FOLLOW_GAIN] [value $result FOLLOW_OFFSET_V] \
        [value $result INVERT_GAIN] [value $result INVERT_OFFSET_V]
} -result {0.998 0.0001 0.9996 -0.0001}

test known-hold {hold sides of 0.5 and 0.25 us average to 0.375 us, with their own pedestals and droop} -body {
    lassign [derive model_known] code result
    list [value $result HOLD_TAU] [value $result HOLD_OFFSET_P_V] [value $result HOLD_OFFSET_N_V] \
        [value $result DROOP_P] [value $result DROOP_N] [value $result SUPPLY_A]
} -result {3.75e-07 0.0003 -0.0004 -0.1 0.2 0.00047}

test garbled-value {a value that is not a number fails} -body {
    lindex [derive model_garbled] 0
} -result 1

test missing-value {a log without the summing-node voltage of the light run fails} -body {
    derive model_missing
} -result {1 {no full32 sum_error_v in the block runs}}

test unsettled-hold {a hold side that moves away from its input fails} -body {
    lindex [derive model_unsettled] 0
} -result 1

cleanupTests
