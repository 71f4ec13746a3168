#!/usr/bin/env tclsh
# Mitlux model records, too long for CI
#
# Generates doc/model_records.rst and the tables under build/model_records/.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join $root build model_records]
source [file join $root model records_math.tcl]
set corners {tt_3v3_27c ss_3v0_m40c ff_3v6_125c}
array set supplies {tt_3v3_27c {3.3 1.2} ss_3v0_m40c {3.0 1.08} ff_3v6_125c {3.6 1.32}}

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc progress {message} {
    puts "records: $message"
    flush stdout
}

# Take the model's parameters from the model bench at one corner
proc parameters {corner} {
    global out
    set folder [file join $out bench_$corner]
    progress "running the model bench at $corner"
    if {[catch {exec signoff sim signoff/mitlux.toml model --corner $corner --out $folder 2>@1} output]} {
        fail "the model bench failed at $corner: $output"
    }
    set log [glob -nocomplain [file join $folder spec model * command.log]]
    if {[llength $log] != 1} {
        fail "no command log of the model bench at $corner"
    }
    set channel [open [lindex $log 0] r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^param_(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "unparsed parameter in '$line'"
        }
        dict set values [string toupper $name] $value
    }
    foreach name {error_pct channel_vdiff_v model_vdiff_v small_error_pct small_channel_vdiff_v
            small_model_vdiff_v noise32_uv noise8_uv} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            fail "the model bench printed no $name at $corner"
        }
        dict set values bench_$name $value
    }
    if {[dict size $values] < 20} {
        fail "only [dict size $values] figures from the model bench at $corner"
    }
    return $values
}

# Run the model for some frames and return the Vdiff of each
# The model's reading noise is off unless the settings turn it on.
proc frames {values corner settings} {
    global root out supplies
    set flags {}
    set silent [dict create NOISE_INT32_V 0.0 NOISE_INT8_V 0.0 NOISE_P_V 0.0 NOISE_N_V 0.0]
    dict for {name value} [dict merge $values $silent] {
        if {![string match bench_* $name] && ![dict exists $settings $name]} {
            lappend flags -Pframe_tb.$name=$value
        }
    }
    lassign $supplies($corner) vdda dvdd
    lappend flags -Pframe_tb.VDDA=$vdda -Pframe_tb.DVDD=$dvdd
    dict for {name value} $settings {
        lappend flags -Pframe_tb.$name=$value
    }
    set image [file join $out frame.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$flags [file join $root model channel.sv] \
            [file join $root rtl sequencer.sv] [file join $root model frame_tb.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp: $output"
    }
    set readings {}
    foreach {line value} [regexp -all -inline -line {^frame \d+ vdiff_v = (\S+)$} $output] {
        lappend readings $value
    }
    set wanted [expr {[dict exists $settings FRAMES] ? [dict get $settings FRAMES] : 1}]
    if {[llength $readings] != $wanted} {
        fail "the model gave [llength $readings] of $wanted frames: $output"
    }
    return $readings
}

file mkdir $out
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    fail "no commit to name: $commit"
}
if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with changes in the working tree"
}
set full_scale_a 125e-9
set records [dict create]

foreach corner $corners {
    set values [parameters $corner]
    dict set records $corner bench $values

    # Linearity over 50 levels, endpoint line through 2% and 100%
    progress "linearity at $corner"
    set levels {}
    for {set step 0} {$step < 50} {incr step} {
        lappend levels [expr {0.02 + 0.98 * $step / 49.0}]
    }
    set readings {}
    foreach level $levels {
        lappend readings [lindex [frames $values $corner [dict create LIT_A [expr {$level * $full_scale_a}]]] 0]
    }
    if {[catch {endpoint_inl $levels $readings} result]} {
        fail "linearity at $corner: $result"
    }
    lassign $result worst worst_level inl
    set table [open [file join $out linearity_$corner.csv] w]
    puts $table "level_pct,vdiff_v,inl_pct"
    foreach level $levels reading $readings error $inl {
        puts $table [format "%.2f,%.6f,%.5f" [expr {100.0 * $level}] $reading $error]
    }
    close $table
    dict set records $corner inl $worst
    dict set records $corner inl_level $worst_level

    # Full scale at every setting
    progress "every setting at $corner"
    set table [open [file join $out settings_$corner.csv] w]
    puts $table "tint_sel,cap_sel,window_us,cf_pf,current_na,vdiff_v"
    set settings {}
    for {set tint 0} {$tint < 8} {incr tint} {
        for {set cap 0} {$cap < 4} {incr cap} {
            set window [expr {16e-6 * ($tint + 1)}]
            set capacitance [expr {8e-12 * ($cap + 1)}]
            set current [expr {0.5 * $capacitance / $window}]
            set reading [lindex [frames $values $corner \
                [dict create TINT_SEL $tint CAP_SEL $cap LIT_A $current]] 0]
            puts $table [format "%d,%d,%.0f,%.0f,%.2f,%.6f" $tint $cap [expr {$window * 1e6}] \
                [expr {$capacitance * 1e12}] [expr {$current * 1e9}] $reading]
            lappend settings $reading
        }
    }
    close $table
    set sorted [lsort -real $settings]
    dict set records $corner settings_low [lindex $sorted 0]
    dict set records $corner settings_high [lindex $sorted end]

    # PWM light over a whole period of phase
    # The 12.8 us pulse of 1.25 uA repeats every 128 us. Its start moves over the
    # period in 64 steps, and each reading is taken against the mid-window one.
    progress "PWM phase at $corner"
    set window_open 15500.0
    set middle [lindex [frames $values $corner [dict create LIT_A 1.25e-6 PWM_PERIOD_NS 128000 \
        PWM_WIDTH_NS 12800 PWM_DELAY_NS [expr {$window_open + 64000 - 6400}]]] 0]
    set table [open [file join $out pwm_$corner.csv] w]
    puts $table "pulse_start_us,vdiff_v,error_pct"
    set readings {}
    for {set step 0} {$step < 64} {incr step} {
        set start [expr {$window_open + 2000.0 * $step}]
        lappend readings [lindex [frames $values $corner [dict create LIT_A 1.25e-6 PWM_PERIOD_NS 128000 \
            PWM_WIDTH_NS 12800 PWM_DELAY_NS [expr {$start - 128000 * ($start > 128000 ? 1 : 0)}]]] 0]
        puts $table [format "%.1f,%.6f,%.5f" [expr {($start - $window_open) / 1000.0}] [lindex $readings end] \
            [expr {100.0 * ([lindex $readings end] - $middle) / $middle}]]
    }
    close $table
    if {[catch {worst_deviation $readings $middle} worst]} {
        fail "PWM phase at $corner: $worst"
    }
    dict set records $corner pwm $worst

    # Reading noise of 1,000 dark frames at 16 us, 32 and 8 pF, with the model's noise on
    # and its first seed
    foreach setting {32 8} cap {3 0} {
        progress "1,000 noisy frames at $setting pF at $corner"
        set noisy [dict create TINT_SEL 0 CAP_SEL $cap LIT_A 0.0 FRAMES 1000 NOISE_SEED 1]
        foreach name {NOISE_INT32_V NOISE_INT8_V NOISE_P_V NOISE_N_V} {
            dict set noisy $name [dict get $values $name]
        }
        set readings [frames $values $corner $noisy]
        if {[catch {spread $readings} rms]} {
            fail "noise at $setting pF at $corner: $rms"
        }
        set table [open [file join $out noise${setting}_$corner.csv] w]
        puts $table "frame,vdiff_v"
        set index 0
        foreach reading $readings {
            puts $table "[incr index],$reading"
        }
        close $table
        dict set records $corner noise$setting [expr {$rms * 1e6}]
    }
}

# Write the record
set doc [open [file join $root doc model_records.rst] w]
puts $doc "Model records"
puts $doc "============="
puts $doc ""
puts $doc ".. Generated by model/records.tcl (make records). Do not edit by hand."
puts $doc ""
puts $doc "These records run the real-number model (model/channel.sv, driven by rtl/sequencer.sv in Icarus)."
puts $doc "Its parameters at each corner come from the model bench of signoff/mitlux.toml, run by"
puts $doc "\`\`signoff sim signoff/mitlux.toml model --corner CORNER\`\` in the same make target. That bench"
puts $doc "simulates the integrator, the single-to-differential stage and the hold as schematic blocks, the"
puts $doc "drawn core's capacitance, window-edge charges and light at the edges on its extraction, and the noise"
puts $doc "deck at 32 and 8 pF with the extracted core's wire loads. It compares two frames with"
puts $doc "the channel on transistors with the extracted core: full scale at 32 pF and 128 us on Vdiff, and"
puts $doc "full scale at 8 pF and 16 us with 5 nA of dark current on both diodes, on Vdiff and on each held"
puts $doc "output in % of its half of Vdiff."
puts $doc "Every figure below comes from the model. The tables behind them are in build/model_records/."
puts $doc "The model's blocks are linear, so its INL shows only the window and the swing limits. The"
puts $doc "transistor INL at eight levels is the row linearity of the datasheet."
puts $doc ""
puts $doc "This run was made from commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
puts $doc ""
puts $doc "Model bench"
puts $doc "-----------"
puts $doc ""
puts $doc ".. list-table::"
puts $doc "   :header-rows: 1"
puts $doc ""
puts $doc "   * - Corner"
puts $doc "     - 32 pF, 128 us: model Vdiff (V)"
puts $doc "     - transistor Vdiff, extracted core (V)"
puts $doc "     - difference (%)"
puts $doc "     - 8 pF, 16 us, 5 nA dark: model Vdiff (V)"
puts $doc "     - transistor Vdiff, extracted core (V)"
puts $doc "     - worst difference, Vdiff and held outputs (%)"
foreach corner $corners {
    set bench [dict get $records $corner bench]
    puts $doc "   * - $corner"
    puts $doc [format "     - %.5f" [dict get $bench bench_model_vdiff_v]]
    puts $doc [format "     - %.5f" [dict get $bench bench_channel_vdiff_v]]
    puts $doc [format "     - %.3f" [dict get $bench bench_error_pct]]
    puts $doc [format "     - %.5f" [dict get $bench bench_small_model_vdiff_v]]
    puts $doc [format "     - %.5f" [dict get $bench bench_small_channel_vdiff_v]]
    puts $doc [format "     - %.3f" [dict get $bench bench_small_error_pct]]
}
puts $doc ""
puts $doc "Parameters"
puts $doc "----------"
puts $doc ""
puts $doc "The parameters that the model bench derived at each corner, as model/channel.sv takes them"
puts $doc "(SI units: F, V, C, A, s, V/s). A bench of your own sets these, VDDA and DVDD, and NOISE_SEED."
puts $doc ""
puts $doc ".. list-table::"
puts $doc "   :header-rows: 1"
puts $doc ""
puts $doc "   * - Parameter"
foreach corner $corners {
    puts $doc "     - $corner"
}
set names {}
dict for {name value} [dict get $records [lindex $corners 0] bench] {
    if {![string match bench_* $name]} {
        lappend names $name
    }
}
foreach name $names {
    puts $doc "   * - $name"
    foreach corner $corners {
        puts $doc [format "     - %.6g" [dict get $records $corner bench $name]]
    }
}
puts $doc ""
puts $doc "Records"
puts $doc "-------"
puts $doc ""
puts $doc "Linearity uses 50 levels from 2 to 100% of full scale (125 nA, 128 us, 32 pF), with the endpoint"
puts $doc "line through 2 and 100%. Full scale is read at each of the 32 settings of tint_sel and cap_sel with"
puts $doc "the current that makes 0.5 V on the integrator. PWM light of 128 us period, 12.8 us pulses and 1.25 uA"
puts $doc "peak is read with its pulse starting at 64 points 2 us apart over the period, against the reading with"
puts $doc "the pulse in the middle of the window."
puts $doc ""
puts $doc ".. list-table::"
puts $doc "   :header-rows: 1"
puts $doc ""
puts $doc "   * - Corner"
puts $doc "     - Worst INL, 50 levels (% of full scale)"
puts $doc "     - Full scale over 32 settings (V)"
puts $doc "     - Worst PWM phase error (%)"
puts $doc "     - Against the limits"
foreach corner $corners {
    set inl [dict get $records $corner inl]
    set low [dict get $records $corner settings_low]
    set high [dict get $records $corner settings_high]
    set pwm [dict get $records $corner pwm]
    set verdicts {}
    lappend verdicts [expr {abs($inl) <= 0.2 ? "INL met" : "INL missed"}]
    lappend verdicts [expr {$low >= 0.87 && $high <= 1.15 ? "full scale met" : "full scale missed"}]
    lappend verdicts [expr {abs($pwm) <= 0.2 ? "PWM met" : "PWM missed"}]
    puts $doc "   * - $corner"
    puts $doc [format "     - %.4f at %.0f%%" $inl [expr {100.0 * [dict get $records $corner inl_level]}]]
    puts $doc [format "     - %.4f to %.4f" $low $high]
    puts $doc [format "     - %.4f" $pwm]
    puts $doc "     - [join $verdicts {, }]"
}
puts $doc ""
puts $doc "The limits are those of the rows linearity (0.2% of full scale), full_scale (0.87 to 1.15 V)"
puts $doc "and pulsed_light (0.2%), which the rows themselves hold on transistors at eight levels, at the"
puts $doc "full-scale setting and at four phases."
puts $doc ""
puts $doc "Reading noise"
puts $doc "-------------"
puts $doc ""
puts $doc "The model draws one normal value a frame for each integrator and for each hold side, with the"
puts $doc "rms that the model bench takes from the noise deck at that corner (an estimate from .noise plus"
puts $doc "kT/C, at 128 us). Each record runs 1,000 dark frames at 16 us with NOISE_SEED = 1 and gives the"
puts $doc "spread of Vdiff about its mean (the sample standard deviation). With 1,000 frames the spread"
puts $doc "itself scatters by about 2.2% rms from seed to seed, so the aim is 5%."
puts $doc ""
puts $doc ".. list-table::"
puts $doc "   :header-rows: 1"
puts $doc ""
puts $doc "   * - Corner"
puts $doc "     - 32 pF: estimate (uV)"
puts $doc "     - model, 1,000 frames (uV)"
puts $doc "     - difference (%)"
puts $doc "     - 8 pF: estimate (uV)"
puts $doc "     - model, 1,000 frames (uV)"
puts $doc "     - difference (%)"
puts $doc "     - Against 5%"
foreach corner $corners {
    set bench [dict get $records $corner bench]
    puts $doc "   * - $corner"
    set verdicts {}
    foreach setting {32 8} {
        set estimate [dict get $bench bench_noise${setting}_uv]
        set model [dict get $records $corner noise$setting]
        set difference [expr {100.0 * ($model - $estimate) / $estimate}]
        puts $doc [format "     - %.2f" $estimate]
        puts $doc [format "     - %.2f" $model]
        puts $doc [format "     - %.2f" $difference]
        lappend verdicts [expr {abs($difference) <= 5.0 ? "$setting pF met" : "$setting pF missed"}]
    }
    puts $doc "     - [join $verdicts {, }]"
}
close $doc
progress "wrote doc/model_records.rst"
