# Mitlux model parameters from block runs

# Times of the integrator deck, in seconds after the window opens or closes
namespace eval model_deck {
    variable full32_a 125e-9
    variable full8_a 31.25e-9
    variable ramp_s 126e-6
    variable open_s 1.1e-6
    variable close_s 3.5e-6
    variable step_s 1e-6
    variable droop_s 50e-6
    variable stage_step_v 0.5
}

# Read the "run name = value" lines of a deck's log into a dict
proc model_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^error} $line]} {
            error "the deck reports: $line"
        }
        if {[regexp {^(\S+) (\w+) = (.*)$} $line -> run figure value]} {
            if {![string is double -strict $value]} {
                error "unparsed value in '$line'"
            }
            dict set figures $run $figure $value
        }
    }
    return $figures
}

proc model_value {figures run name} {
    if {![dict exists $figures $run $name]} {
        error "no $run $name in the block runs"
    }
    set value [dict get $figures $run $name]
    if {![string is double -strict $value]} {
        error "$run $name is not a number: $value"
    }
    return $value
}

# Turn the integrator, stage, hold and supply runs into the model's parameters
proc model_parameters {integrator stage hold supply} {
    namespace upvar model_deck full32_a full32_a full8_a full8_a ramp_s ramp_s \
        open_s open_s close_s close_s step_s step_s droop_s droop_s \
        stage_step_v stage_step_v

    # Ramps of the integrator
    # The dark run gives the leakage ramp, which the light runs carry too.
    set dark_ramp [model_value $integrator dark ramp_v]
    set ramp32 [model_value $integrator full32 ramp_v]
    set ramp8 [model_value $integrator full8 ramp_v]
    if {$ramp32 - $dark_ramp <= 0 || $ramp8 <= 0} {
        error "the light runs do not ramp up"
    }
    set cf32 [expr {$full32_a * $ramp_s / ($ramp32 - $dark_ramp)}]
    set leak [expr {$dark_ramp / $ramp_s * $cf32}]
    set cf8 [expr {($full8_a + $leak) * $ramp_s / $ramp8}]
    set bank [expr {($cf32 - $cf8) / 3.0}]
    set dark_slope [expr {$dark_ramp / $ramp_s}]

    # Steps of the integrator at rest and at the window's edges
    set reset [model_value $integrator dark settle_offset_v]
    set open [expr {([model_value $integrator dark open_step_v] - $dark_slope * $open_s) * $cf32}]
    set close [expr {([model_value $integrator dark close_step_v] - $dark_slope * $close_s) * $cf32}]
    set input [expr {([model_value $integrator full32 sum_error_v] \
        - [model_value $integrator dark sum_error_v]) / $full32_a}]

    # Transfer of the single-to-differential stage
    # Each run gives the error of outp against vint and of outn against 2 vdvcm - vint.
    set low_p [model_value $stage v1.5 outp_error_v]
    set low_n [model_value $stage v1.5 outn_error_v]
    set high_p [model_value $stage v2.0 outp_error_v]
    set high_n [model_value $stage v2.0 outn_error_v]
    set follow [expr {($stage_step_v + $high_p - $low_p) / $stage_step_v}]
    set invert [expr {($stage_step_v - $high_n + $low_n) / ($stage_step_v + $high_p - $low_p)}]
    set follow_offset $low_p
    set invert_offset [expr {$low_n + $invert * $low_p}]

    # Hold time constant, pedestal and droop of each side
    set taus {}
    foreach side {p n} {
        set first [model_value $hold $side one_error_v]
        set second [model_value $hold $side two_error_v]
        if {$first * $second <= 0 || abs($second) >= abs($first)} {
            error "hold side $side does not settle toward its input"
        }
        lappend taus [expr {$step_s / log($first / $second)}]
        set offset($side) [model_value $hold $side offset_v]
        set droop($side) [expr {[model_value $hold $side droop_v] / $droop_s}]
    }

    return [dict create \
        BANK_C $bank STRAY_C [expr {$cf8 - $bank}] RESET_V $reset OPEN_Q $open CLOSE_Q $close \
        LEAK_A $leak INPUT_R $input \
        FOLLOW_GAIN $follow FOLLOW_OFFSET_V $follow_offset \
        INVERT_GAIN $invert INVERT_OFFSET_V $invert_offset \
        HOLD_TAU [expr {([lindex $taus 0] + [lindex $taus 1]) / 2.0}] \
        HOLD_OFFSET_P_V $offset(p) HOLD_OFFSET_N_V $offset(n) \
        DROOP_P $droop(p) DROOP_N $droop(n) \
        SUPPLY_A [model_value $supply all supply_a]]
}
