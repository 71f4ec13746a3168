#!/usr/bin/env tclsh
# Noise shares and dynamic range

# full-scale Vdiff of the specification, 125 nA for 128 us on 32 pF
set full_scale_v 1.0

# Fail a cross-check that strays more than this fraction from its kT C terms.
# The checks stop at the switch edge while the kT C terms take the switch's whole
# band, and the reset check counts the op-amp's noise too, so they agree only to
# about 25%. A wrong capacitor, a lost move (a factor of sqrt 2) or a lost
# integrator still shows.
set tolerance 0.3

# share names, matched in this order against the instance path of each contribution
set groups {
    integrator_flicker   {\.xamp[ar]\..*(flicker|1/f)}
    flicker              {flicker|1/f}
    integrator_opamps    {\.xampa\.|\.xampr\.}
    integrator_switches  {\.xarraya\.|\.xarrayr\.}
    s2d_opamps           {\.xfollow\.|\.xinvert\.}
    s2d_resistors        {\.xnetwork\.}
    hold_buffer_p        {\.xbufp\.}
    hold_buffer_n        {\.xbufn\.}
    hold_input_p         {\.xsidep\.}
    hold_input_n         {\.xsiden\.}
    bias                 {\.xbias\.}
}

proc fail {message} {
    puts stderr "noise_shares: $message"
    exit 1
}

# Read the name = value lines of a file. Where strict, any other non-blank
# line fails, so a garbled contribution is never dropped quietly.
proc read_pairs {path strict} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set pairs {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[regexp {^(.+?)\s+=\s+(\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend pairs $name $value
        } elseif {$strict && $line ne ""} {
            close $handle
            fail "unparsed line in $path: $line"
        }
    }
    close $handle
    return $pairs
}

# Pick one figure from the deck's log.
proc log_figure {pairs name} {
    set found {}
    foreach {key value} $pairs {
        if {$key eq $name} {
            set found $value
        }
    }
    if {$found eq ""} {
        fail "$name missing from the log"
    }
    return $found
}

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    fail "no run folder given and SIGNOFF_DIR is not set"
}
puts stderr "noise_shares: reading $folder"

set totals [read_pairs [file join $folder noise_totals.txt] 1]
set log [read_pairs [file join $folder run.log] 0]

# Take the sampled terms from the log, each in uV rms of Vdiff
set moves {steer_open_park_leaves steer_open_diode_joins steer_close_diode_leaves steer_close_park_joins}
set sampled {}
foreach term [concat reset_ktc $moves frozen_diode frozen_park] {
    set value [log_figure $log ${term}_uv]
    if {!($value >= 0)} {
        fail "${term}_uv is $value"
    }
    set figure($term) $value
}
foreach term {reset_check steer_diode_joins_check steer_park_joins_check steer_diode_leaves_check steer_park_leaves_check} {
    set value [log_figure $log ${term}_uv]
    if {!($value > 0)} {
        fail "${term}_uv is $value"
    }
    set figure($term) $value
}
foreach gain {window frame} {
    set value [log_figure $log flicker_gain_$gain]
    if {!($value >= 1)} {
        fail "flicker_gain_$gain is $value, below the unity gain of a follower"
    }
    set flicker_gain($gain) $value
}

# Compare each kT C term with .noise of its own node up to the switch edge
proc cross_check {name check expected} {
    global tolerance
    puts stderr "noise_shares: $name check [format %.4g $check] uV against [format %.4g $expected] uV"
    if {abs($check - $expected) > $tolerance * $expected} {
        fail "$name check reads [format %.4g $check] uV against [format %.4g $expected] uV, more than [expr {round($tolerance * 100)}]% apart"
    }
}
cross_check reset $figure(reset_check) $figure(reset_ktc)
cross_check "diode joining" $figure(steer_diode_joins_check) $figure(steer_open_diode_joins)
cross_check "parking capacitor joining" $figure(steer_park_joins_check) $figure(steer_close_park_joins)

# Check a leaving capacitor's plate against its kT C and frozen op-amp noise together.
# The plate reads lower, because the summing node's noise holds the switch's own
# noise in opposite phase, so only an excess fails.
foreach {name check move frozen} {
    "diode leaving" steer_diode_leaves_check steer_close_diode_leaves frozen_diode
    "parking capacitor leaving" steer_park_leaves_check steer_open_park_leaves frozen_park
} {
    set expected [expr {hypot($figure($move), $figure($frozen))}]
    puts stderr "noise_shares: $name check [format %.4g $figure($check)] uV against at most [format %.4g $expected] uV"
    if {$figure($check) > (1 + $tolerance) * $expected} {
        fail "$name check reads [format %.4g $figure($check)] uV, more than [expr {round($tolerance * 100)}]% above the [format %.4g $expected] uV counted"
    }
}

# Keep the output contributions. A device's own total is dropped where its
# parts are listed too, so nothing is counted twice.
set names {}
set total ""
foreach {name value} $totals {
    if {$name eq "onoise_total"} {
        set total $value
    } elseif {[string match onoise_total_* $name]} {
        lappend names $name
    }
}
if {$total eq ""} {
    fail "onoise_total missing"
}
set known [dict create]
foreach name $names {
    dict set known $name 1
}
set parents [dict create]
foreach name $names {
    foreach cut [regexp -all -inline -indices {[_ ]} $name] {
        set prefix [string range $name 0 [expr {[lindex $cut 0] - 1}]]
        if {[dict exists $known $prefix]} {
            dict set parents $prefix 1
        }
    }
}
set leaves {}
foreach {name value} $totals {
    if {[string match onoise_total_* $name] && ![dict exists $parents $name]} {
        lappend leaves [string range $name 13 end] $value
    }
}

# Sum the contributions into shares, in V squared.
set sum 0.0
foreach {share pattern} $groups {
    set power($share) 0.0
}
set power(other) 0.0
foreach {name value} $leaves {
    if {!($value >= 0)} {
        fail "contribution $name is $value, which voids the estimate"
    }
    set sum [expr {$sum + $value}]
    set chosen other
    foreach {share pattern} $groups {
        if {[regexp -nocase $pattern $name]} {
            set chosen $share
            break
        }
    }
    set power($chosen) [expr {$power($chosen) + $value}]
}
if {$total <= 0 || abs($sum - $total) > 0.01 * $total} {
    fail "contributions add up to $sum V2, not to the total $total V2"
}

# Scale the integrator op-amps' flicker to the frame. .noise sees it at the window's
# noise gain, but the slow op-amp noise is frozen once more on each capacitor that
# leaves the summing node, so over a frame it reaches vint at 1 + (Cd + Cpark) / Cf.
set flicker_scale [expr {($flicker_gain(frame) / $flicker_gain(window)) ** 2}]
puts stderr "noise_shares: integrator flicker scaled by [format %.4g $flicker_scale] in power"
set window_power [expr {$total + ($flicker_scale - 1) * $power(integrator_flicker)}]
set power(integrator_flicker) [expr {$flicker_scale * $power(integrator_flicker)}]

# Print each share and the dynamic range.
set sampled_power 0.0
foreach term [concat reset_ktc $moves] {
    puts "share_[string map {_ktc {}} $term]_uv = [format %.4g $figure($term)]"
    set sampled_power [expr {$sampled_power + ($figure($term) * 1e-6) ** 2}]
}
set frozen_uv [expr {hypot($figure(frozen_diode), $figure(frozen_park))}]
puts "share_frozen_opamp_uv = [format %.4g $frozen_uv]"
set sampled_power [expr {$sampled_power + ($frozen_uv * 1e-6) ** 2}]
set steering_power [expr {($frozen_uv * 1e-6) ** 2}]
foreach move $moves {
    set steering_power [expr {$steering_power + ($figure($move) * 1e-6) ** 2}]
}
puts "share_steering_uv = [format %.4g [expr {sqrt($steering_power) * 1e6}]]"
foreach share [concat [dict keys $groups] other] {
    puts "share_${share}_uv = [format %.4g [expr {sqrt($power($share)) * 1e6}]]"
}
set noise_v [expr {sqrt($window_power + $sampled_power)}]
puts "noise_uv = [format %.4g [expr {$noise_v * 1e6}]]"
puts "dr_db = [format %.3f [expr {20 * log10($full_scale_v / $noise_v)}]]"
