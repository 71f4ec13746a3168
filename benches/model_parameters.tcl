# Mitlux model parameters from block runs

# Light of the integrator's and the core's runs, and the step of the stage deck
# The decks print the spans between their readings themselves.
namespace eval model_deck {
    variable full32_a 1e-6
    variable full8_a 250e-9
    variable core_full32_a 1e-6
    variable core_full8_a 250e-9
    variable diode_c 10e-12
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

# Effective capacitance at 32 and 8 pF from a light ramp less the dark ramp of each
# setting, each over the span its run prints, returned as 32 pF, 8 pF, a bank and the
# part common to every setting
proc model_capacitance {figures what dark32 full32 dark8 full8 light32 light8} {
    foreach setting {32 8} dark [list $dark32 $dark8] full [list $full32 $full8] \
            light [list $light32 $light8] {
        set dark_slope [model_slope $figures $dark]
        set span [model_span $figures $full]
        set light_ramp [model_value $figures $full ramp_v]
        if {$light_ramp - $dark_slope * $span <= 0} {
            error "the light run of $what at $setting pF does not ramp up"
        }
        set cf($setting) [expr {$light * $span / ($light_ramp - $dark_slope * $span)}]
    }
    set bank [expr {($cf(32) - $cf(8)) / 3.0}]
    set stray [expr {$cf(8) - $bank}]
    if {$bank <= 0} {
        error "a bank of $what reads [format %.4g $bank] F, so 32 pF is not above 8 pF"
    }
    if {$stray < 0} {
        error "the stray capacitance of $what reads [format %.4g $stray] F, negative, so its\
            ramps of 32 and 8 pF disagree with a bank count"
    }
    return [list $cf(32) $cf(8) $bank $stray]
}

# The span over which one run's ramp is read, which must be positive
proc model_span {figures run} {
    set span [model_value $figures $run ramp_span_s]
    if {$span <= 0} {
        error "the ramp span of $run is not positive"
    }
    return $span
}

# The level of one run after the close against vcm, the sum of its readings
proc model_level {figures run} {
    expr {[model_value $figures $run settle_offset_v] + [model_value $figures $run open_step_v] \
        + [model_value $figures $run ramp_v] + [model_value $figures $run close_step_v]}
}

# The slope of one run's ramp, in V/s
proc model_slope {figures run} {
    expr {[model_value $figures $run ramp_v] / [model_span $figures $run]}
}

# Turn the integrator, core, stage and hold runs into the model's parameters
proc model_parameters {integrator core stage hold} {
    namespace upvar model_deck full32_a full32_a full8_a full8_a stage_step_v stage_step_v \
        core_full32_a core_full32_a core_full8_a core_full8_a diode_c diode_c
    foreach {figures what} [list $integrator "the integrator deck" $core "the core deck"] \
            run {deck core} {
        foreach name {open_span_s close_span_s} {
            set span($run,$name) [model_value $figures $run $name]
            if {$span($run,$name) <= 0} {
                error "the span $name of $what is not positive"
            }
        }
    }

    # Ramps of the integrator alone at 32 and 8 pF
    # Each dark run gives the leakage ramp of its setting over 128 us, which its light
    # run carries too. The leak is a summing-node part plus a part for each bank
    # selected, and the input error a time constant times the slope I / Cf.
    lassign [model_capacitance $integrator "the integrator" dark32 full32 dark8 full8 \
        $full32_a $full8_a] cf(32) cf(8)
    foreach setting {32 8} light [list $full32_a $full8_a] {
        set leak($setting) [expr {[model_slope $integrator dark$setting] * $cf($setting)}]
        set tau($setting) [expr {([model_value $integrator full$setting sum_error_v] \
            - [model_value $integrator dark$setting sum_error_v]) * $cf($setting) / $light}]
    }
    set bank_leak [expr {($leak(32) - $leak(8)) / 3.0}]
    set node_leak [expr {$leak(8) - $bank_leak}]

    # Capacitance of the drawn core, from its active integrator over a 16 us window
    # The core's wiring adds to Cf, so the model takes Cf from here.
    lassign [model_capacitance $core "the core" dark32_active full32_active dark8_active full8_active \
        $core_full32_a $core_full8_a] - - bank stray

    # Steps of the core's integrators at rest, and at the window's edges at every setting
    # Each dark run's step, less its leakage ramp over the step's span, moves the
    # setting's capacitance by the edge's charge. The two integrators are averaged.
    set reset 0.0
    set edges [dict create]
    foreach half {active replica} {
        set reset [expr {$reset + [model_value $core dark32_$half settle_offset_v] / 2.0}]
    }
    foreach setting {8 16 24 32} banks {1 2 3 4} {
        set capacitance [expr {$banks * $bank + $stray}]
        set open 0.0
        set close 0.0
        foreach half {active replica} {
            set run dark${setting}_$half
            set slope [model_slope $core $run]
            set open [expr {$open + ([model_value $core $run open_step_v] \
                - $slope * $span(core,open_span_s)) * $capacitance / 2.0}]
            set close [expr {$close + ([model_value $core $run close_step_v] \
                - $slope * $span(core,close_span_s)) * $capacitance / 2.0}]
        }
        dict set edges OPEN_Q$setting $open
        dict set edges CLOSE_Q$setting $close
    }

    # Light on at the window's edges, from the core's light and open runs against its
    # dark runs
    # Each run's level after the close, less the dark run's, is the charge on Cf. Less
    # the light that the window integrates, and less the diode's own input error where
    # the model counts it, which for light on at the close stays on the diode, it is
    # what light on across the edges leaves. The open runs, with the light on through
    # reset and off 8 us into the window, give the open's share, and the light runs, with
    # the light on throughout, both shares, so the close's is the rest. Each is taken per
    # ampere at 32 and 8 pF and split into a part common to both and a part over Cf.
    set input_tau [expr {($tau(32) + $tau(8)) / 2.0}]
    foreach setting {32 8} banks {4 1} light [list $core_full32_a $core_full8_a] {
        set setting_cf($setting) [expr {$banks * $bank + $stray}]
        set dark [model_level $core dark${setting}_active]
        foreach run [list open${setting}_active full${setting}_active] {
            set charge($run) [expr {(([model_level $core $run] - $dark) * $setting_cf($setting) \
                - $light * [model_value $core $run lit_s]) / $light}]
        }
        set open_light($setting) $charge(open${setting}_active)
        set close_light($setting) [expr {$charge(full${setting}_active) - $open_light($setting) \
            + $diode_c * $input_tau / $setting_cf($setting)}]
    }
    set inverse [expr {1.0 / $setting_cf(8) - 1.0 / $setting_cf(32)}]
    foreach edge {open close} {
        upvar 0 ${edge}_light per_ampere
        set per_farad($edge) [expr {($per_ampere(8) - $per_ampere(32)) / $inverse}]
        set common($edge) [expr {$per_ampere(32) - $per_farad($edge) / $setting_cf(32)}]
    }

    # Swing of the integrator, from a run at eight times full scale
    set top [model_value $integrator top8 headroom_v]
    if {[model_value $integrator top8 ramp_v] > 0.9 * 8.0 * [model_value $integrator full8 ramp_v]} {
        error "the run at eight times full scale does not reach the integrator's swing"
    }
    if {$top <= 0} {
        error "the integrator's swing reads [format %.4g $top] V below vdda"
    }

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
    set step_s [model_value $hold deck step_span_s]
    set droop_s [model_value $hold deck droop_span_s]
    if {$step_s <= 0 || $droop_s <= 0} {
        error "the hold deck's spans are not positive"
    }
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

    return [dict merge $edges [dict create \
        BANK_C $bank STRAY_C $stray RESET_V $reset \
        LEAK_NODE_A $node_leak LEAK_BANK_A $bank_leak \
        INPUT_TAU $input_tau TOP_V $top \
        OPEN_LIGHT_S $common(open) OPEN_LIGHT_FS $per_farad(open) \
        CLOSE_LIGHT_S $common(close) CLOSE_LIGHT_FS $per_farad(close) \
        FOLLOW_GAIN $follow FOLLOW_OFFSET_V $follow_offset \
        INVERT_GAIN $invert INVERT_OFFSET_V $invert_offset \
        HOLD_TAU [expr {([lindex $taus 0] + [lindex $taus 1]) / 2.0}] \
        HOLD_OFFSET_P_V $offset(p) HOLD_OFFSET_N_V $offset(n) \
        DROOP_P $droop(p) DROOP_N $droop(n)]]
}

# Read the "name = value" lines that the noise shares print into a dict
proc model_noise_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unparsed value in '$line'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Split the noise estimates of 32 and 8 pF into the model's draws
# Each estimate is the rms of Vdiff in uV. The integrators' own terms reach Vdiff
# times 2 from each of two integrators, so one integrator's draw at vint is their
# power over 8. The rest, the stage, the hold, the bias and what no group names, is
# taken from 32 pF and given to the hold sides: each side its own buffer and input
# and half of what is common. The draws then add up to each estimate in Vdiff.
proc model_noise {noise32 noise8} {
    set own {share_reset_uv share_steer_open_diode_joins_uv share_steer_close_diode_leaves_uv
        share_frozen_opamp_uv share_integrator_flicker_uv share_integrator_opamps_uv
        share_integrator_switches_uv}
    foreach setting {32 8} figures [list $noise32 $noise8] {
        foreach name [concat noise_uv $own] {
            if {![dict exists $figures $name]} {
                error "no $name in the noise run at $setting pF"
            }
            if {!([dict get $figures $name] >= 0)} {
                error "$name at $setting pF is [dict get $figures $name]"
            }
        }
        set total($setting) [expr {([dict get $figures noise_uv] * 1e-6) ** 2}]
    }
    set integrators 0.0
    foreach name $own {
        set integrators [expr {$integrators + ([dict get $noise32 $name] * 1e-6) ** 2}]
    }
    set rest [expr {$total(32) - $integrators}]
    if {$rest < 0} {
        error "the integrators' terms exceed the noise estimate at 32 pF"
    }
    foreach side {p n} {
        set power 0.0
        foreach part [list hold_buffer_$side hold_input_$side] {
            if {![dict exists $noise32 share_${part}_uv]} {
                error "no share_${part}_uv in the noise run at 32 pF"
            }
            set power [expr {$power + ([dict get $noise32 share_${part}_uv] * 1e-6) ** 2}]
        }
        set side_power($side) $power
    }
    set common [expr {$rest - $side_power(p) - $side_power(n)}]
    if {$common < 0} {
        error "the hold sides' terms exceed what the integrators leave of the estimate"
    }
    foreach setting {32 8} {
        set own_power [expr {$total($setting) - $rest}]
        if {$own_power <= 0} {
            error "the noise estimate at $setting pF leaves nothing to the integrators"
        }
        set int($setting) [expr {sqrt($own_power / 8.0)}]
    }
    return [dict create \
        NOISE_INT32_V $int(32) NOISE_INT8_V $int(8) \
        NOISE_P_V [expr {sqrt($side_power(p) + $common / 2.0)}] \
        NOISE_N_V [expr {sqrt($side_power(n) + $common / 2.0)}]]
}
