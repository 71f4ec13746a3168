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

# Each deck of the bench, with its folder, its changed lines and the lane it runs in
# The decks share no result, so they run in three lanes at once, each lane one deck
# after another on one thread: both transistor frames with the two short block decks,
# the core deck's eight runs, and the integrator deck with both noise runs.
set decks {
    model_frame       benches/model_frame.sp       {}  a
    model_frame_small benches/model_frame_small.sp {}  a
    model_hold        benches/model_hold.sp        {}  a
    model_s2d         benches/model_s2d.sp         {}  a
    model_core        benches/model_core.sp        {}  b
    model_integrator  benches/model_integrator.sp  {}  c
    noise32           benches/noise.sp             {}  c
    noise8            benches/noise.sp             {{.param noise_banks = 1} {.param noise_banks = 0}}  c
}

# Write every deck, then run the lanes and wait for all of them
# Each run leaves its exit status beside its log, so a deck that fails is named, and
# one whose status is missing fails as well.
proc run_decks {} {
    global decks folder env
    set env(PDK) ihp-sg13g2
    array set lanes {}
    foreach {name deck changes lane} $decks {
        if {[string match noise* $name]} {
            set place [file join $folder $name]
            file mkdir $place
            file copy -force [file join $folder .spiceinit] [file join $place .spiceinit]
            set path [file join $place run.sp]
            set log [file join $place run.log]
        } else {
            set place $folder
            set path [file join $folder $name.sp]
            set log [file join $folder $name.log]
        }
        write_deck $deck $path $changes
        file delete -force $log.rc
        append lanes($lane) "(cd '$place' && ngspice -b '$path' > '$log' 2>&1); echo \$? > '$log.rc'; "
        dict set ::logs $name $log
    }
    set pipes {}
    foreach lane [lsort [array names lanes]] {
        set names {}
        foreach {name deck changes l} $decks {
            if {$l eq $lane} {
                lappend names $name
            }
        }
        progress "lane $lane: [join $names {, }]"
        lappend pipes [open "|sh -c {$lanes($lane)}" r]
    }
    foreach pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            fail "a lane of decks stopped: $message"
        }
    }
    foreach {name deck changes lane} $decks {
        set log [dict get $::logs $name]
        if {![file readable $log.rc]} {
            fail "$name left no exit status, see $log"
        }
        set code [string trim [read_text $log.rc]]
        if {$code ne "0"} {
            fail "$name ($deck) failed with status $code, see $log"
        }
        progress "$name done"
    }
}

# Read the "run name = value" lines of one deck's log as a dict
proc figures_of {name} {
    set log [dict get $::logs $name]
    if {[catch {model_figures [read_text $log]} figures]} {
        fail "$name: $figures"
    }
    return $figures
}

# Read the noise shares of one setting's run folder
proc noise_of {name setting} {
    global root
    set log [dict get $::logs $name]
    if {![regexp -line {^setting_cf_pf = (\S+)$} [read_text $log] -> cf] || abs($cf - $setting) > 1e-6} {
        fail "the noise deck did not run at $setting pF"
    }
    progress "reading the noise shares at $setting pF"
    if {[catch {exec tclsh [file join $root benches noise_shares.tcl] [file dirname $log] 2>@1} shares]} {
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
set logs [dict create]
run_decks

# Derive the model's parameters from the blocks
if {[catch {model_parameters [figures_of model_integrator] [figures_of model_core] \
        [figures_of model_s2d] [figures_of model_hold]} parameters]} {
    fail $parameters
}

# Take the reading noise from the noise deck at 32 and 8 pF
set noise32 [noise_of noise32 32]
set noise8 [noise_of noise8 8]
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
set channel [channel_reading [figures_of model_frame] benches/model_frame.sp vdiff_v]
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
set channel [channel_reading [figures_of model_frame_small] benches/model_frame_small.sp {vdiff_v out_p_v out_n_v}]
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
