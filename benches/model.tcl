#!/usr/bin/env tclsh
# Mitlux model against the transistors

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc progress {message} {
    puts "model: $message"
    flush stdout
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
source [file join $root benches model_parameters.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write ngspice's start-up file for the kit
# The kit's own file loads the OSDI models. One thread keeps each run on one core.
proc write_spiceinit {} {
    global env root folder
    set text [read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set numdgt=10"
    puts $channel $text
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# Copy a deck with its includes written out, and $ROOT put in
proc expand {path} {
    global root
    set lines [split [read_text [file join $root $path]] "\n"]
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            append text [expand $included]
            continue
        }
        append text [string map [list {$ROOT} $root] $line] "\n"
    }
    return $text
}

# Write one deck at this corner into a folder, with its settings changed
# Each change replaces one whole line of the deck, which must be there.
proc write_deck {deck path changes} {
    global env
    set name [file rootname [file tail $deck]]
    set body [expand $deck]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    foreach {line replacement} $changes {
        set lines [split $body "\n"]
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            fail "$deck has no line '$line' to change"
        }
        set body [join [lreplace $lines $index $index $replacement] "\n"]
    }
    set channel [open $path w]
    puts $channel "* $name at $env(SIGNOFF_CORNER)"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts -nonewline $channel $body
    close $channel
}

# Run ngspice on one deck in a folder and return its log
proc run_deck {deck folder path log} {
    global env
    progress "running $deck in [file tail $folder]"
    set env(PDK) ihp-sg13g2
    set code [catch {exec sh -c "cd '$folder' && ngspice -b '$path'" >$log 2>@1} message]
    set output [read_text $log]
    if {$code} {
        fail "$deck failed, see $log: $message"
    }
    return $output
}

# Run one deck at this corner and return its "run name = value" lines as a dict
proc simulate {deck} {
    global folder
    set name [file rootname [file tail $deck]]
    set path [file join $folder $name.sp]
    write_deck $deck $path {}
    set output [run_deck $deck $folder $path [file join $folder $name.log]]
    if {[catch {model_figures $output} figures]} {
        fail "$deck: $figures"
    }
    return $figures
}

# Run the noise deck at one capacitor setting in a folder of its own, then its shares
# The deck and the shares script write and read their files in the run folder, as
# under signoff, so each setting has its own.
proc simulate_noise {setting banks} {
    global folder root
    set place [file join $folder noise$setting]
    file mkdir $place
    file copy -force [file join $folder .spiceinit] [file join $place .spiceinit]
    set path [file join $place run.sp]
    write_deck benches/noise.sp $path [list {.param noise_banks = 1} ".param noise_banks = $banks"]
    set output [run_deck benches/noise.sp $place $path [file join $place run.log]]
    if {![regexp -line {^setting_cf_pf = (\S+)$} $output -> cf] || abs($cf - $setting) > 1e-6} {
        fail "the noise deck did not run at $setting pF"
    }
    progress "reading the noise shares at $setting pF"
    if {[catch {exec tclsh [file join $root benches noise_shares.tcl] $place 2>@1} shares]} {
        fail "noise shares at $setting pF: $shares"
    }
    if {[catch {model_noise_figures $shares} figures]} {
        fail "noise shares at $setting pF: $figures"
    }
    return $figures
}

# Run the model in Icarus for one frame, and return its Vdiff and held outputs
proc run_model {parameters settings} {
    global env root folder
    set flags {}
    dict for {name value} [dict merge $parameters $settings] {
        lappend flags -Pframe_tb.$name=$value
    }
    lappend flags -Pframe_tb.VDDA=$env(SIGNOFF_VDD) -Pframe_tb.DVDD=$env(SIGNOFF_DVDD)
    set image [file join $folder model.vvp]
    progress "running the model in Icarus with $settings"
    if {[catch {exec iverilog -g2012 -o $image {*}$flags \
            [file join $root model channel.sv] [file join $root rtl sequencer.sv] \
            [file join $root model frame_tb.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp: $output"
    }
    set reading [dict create]
    foreach name {vdiff_v out_p_v out_n_v} {
        if {![regexp -line "^frame 1 $name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            fail "the model printed no $name: $output"
        }
        dict set reading $name $value
    }
    return $reading
}

# Read the transistor frame's figures, each a number
proc channel_reading {figures deck names} {
    set reading [dict create]
    foreach name $names {
        if {![dict exists $figures channel $name]} {
            fail "$deck printed no $name"
        }
        dict set reading $name [dict get $figures channel $name]
    }
    return $reading
}

write_spiceinit

# Simulate the blocks
set integrator [simulate benches/model_integrator.sp]
set core [simulate benches/model_core.sp]
set stage [simulate benches/model_s2d.sp]
set hold [simulate benches/model_hold.sp]

# Derive the model's parameters
if {[catch {model_parameters $integrator $core $stage $hold} parameters]} {
    fail $parameters
}

# Take the reading noise from the noise deck at 32 and 8 pF
set noise32 [simulate_noise 32 1]
set noise8 [simulate_noise 8 0]
if {[catch {model_noise $noise32 $noise8} noise]} {
    fail $noise
}
set parameters [dict merge $parameters $noise]
dict for {name value} $parameters {
    puts "param_[string tolower $name] = $value"
}
puts "noise32_uv = [dict get $noise32 noise_uv]"
puts "noise8_uv = [dict get $noise8 noise_uv]"

# Compare two frames with the model's reading noise off, since the transistors are
# silent in transient
set silent [dict create NOISE_INT32_V 0.0 NOISE_INT8_V 0.0 NOISE_P_V 0.0 NOISE_N_V 0.0]

# One full-scale frame, 32 pF and 128 us, on Vdiff
set model [run_model $parameters [dict merge $silent [dict create TINT_SEL 7 CAP_SEL 3 LIT_A 125e-9 DARK_A 0.0]]]
set channel [channel_reading [simulate benches/model_frame.sp] benches/model_frame.sp vdiff_v]
set model_vdiff [dict get $model vdiff_v]
set channel_vdiff [dict get $channel vdiff_v]
set difference [expr {100.0 * ($model_vdiff - $channel_vdiff) / $channel_vdiff}]
puts "model_vdiff_v = $model_vdiff"
puts "channel_vdiff_v = $channel_vdiff"
puts [format "model_minus_channel_pct = %.4f" $difference]
puts [format "error_pct = %.4f" [expr {abs($difference)}]]

# One frame at 8 pF and 16 us at the setting's full scale with 5 nA of dark current on
# both diodes, on Vdiff and on each held output from vcm
# A held output's error is taken in % of its half of the transistors' Vdiff.
set model [run_model $parameters [dict merge $silent [dict create TINT_SEL 0 CAP_SEL 0 LIT_A 255e-9 DARK_A 5e-9]]]
set channel [channel_reading [simulate benches/model_frame_small.sp] benches/model_frame_small.sp {vdiff_v out_p_v out_n_v}]
set channel_vdiff [dict get $channel vdiff_v]
if {abs($channel_vdiff) < 0.1} {
    fail "the transistor frame at 8 pF reads $channel_vdiff V, far below its full scale"
}
set worst 0.0
foreach name {vdiff_v out_p_v out_n_v} scale [list $channel_vdiff [expr {$channel_vdiff / 2.0}] [expr {$channel_vdiff / 2.0}]] {
    set model_value [dict get $model $name]
    if {$name ne "vdiff_v"} {
        set model_value [expr {$model_value - 1.5}]
    }
    set difference [expr {100.0 * ($model_value - [dict get $channel $name]) / abs($scale)}]
    set short [string map {_v {}} $name]
    puts "small_model_${name} = $model_value"
    puts "small_channel_${name} = [dict get $channel $name]"
    puts [format "small_${short}_model_minus_channel_pct = %.4f" $difference]
    set worst [expr {max($worst, abs($difference))}]
}
puts [format "small_error_pct = %.4f" $worst]
