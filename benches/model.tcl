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

# Run one deck at this corner and return its "run name = value" lines as a dict
proc simulate {deck} {
    global env folder
    set name [file rootname [file tail $deck]]
    set body [expand $deck]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $name at $env(SIGNOFF_CORNER)"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts -nonewline $channel $body
    close $channel

    progress "running $deck"
    set env(PDK) ihp-sg13g2
    set log [file join $folder $name.log]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b '$path'" >$log 2>@1} message]
    set output [read_text $log]
    if {$code} {
        fail "$deck failed, see $log: $message"
    }
    if {[catch {model_figures $output} figures]} {
        fail "$deck: $figures"
    }
    return $figures
}

# Run the model in Icarus for one full-scale frame
proc run_model {parameters} {
    global env root folder
    set flags {}
    dict for {name value} $parameters {
        lappend flags -Pframe_tb.$name=$value
    }
    lappend flags -Pframe_tb.VDDA=$env(SIGNOFF_VDD) -Pframe_tb.DVDD=$env(SIGNOFF_DVDD)
    set image [file join $folder model.vvp]
    progress "running the model in Icarus"
    if {[catch {exec iverilog -g2012 -o $image {*}$flags \
            [file join $root model channel.sv] [file join $root rtl sequencer.sv] \
            [file join $root model frame_tb.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp: $output"
    }
    if {![regexp -line {^frame 1 vdiff_v = (\S+)$} $output -> vdiff] || ![string is double -strict $vdiff]} {
        fail "the model printed no Vdiff: $output"
    }
    return $vdiff
}

write_spiceinit

# Simulate the blocks
set integrator [simulate benches/model_integrator.sp]
set stage [simulate benches/model_s2d.sp]
set hold [simulate benches/model_hold.sp]
set supply [simulate benches/model_supply.sp]

# Derive the model's parameters
if {[catch {model_parameters $integrator $stage $hold $supply} parameters]} {
    fail $parameters
}
dict for {name value} $parameters {
    puts "param_[string tolower $name] = $value"
}

# Compare one full-scale frame
set model_vdiff [run_model $parameters]
set channel [simulate benches/model_frame.sp]
if {![dict exists $channel channel vdiff_v]} {
    fail "the transistor frame printed no Vdiff"
}
set channel_vdiff [dict get $channel channel vdiff_v]
set difference [expr {100.0 * ($model_vdiff - $channel_vdiff) / $channel_vdiff}]
puts "model_vdiff_v = $model_vdiff"
puts "channel_vdiff_v = $channel_vdiff"
puts [format "model_minus_channel_pct = %.4f" $difference]
puts [format "error_pct = %.4f" [expr {abs($difference)}]]
