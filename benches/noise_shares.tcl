#!/usr/bin/env tclsh
# Noise shares and dynamic range

# full-scale Vdiff of the specification, 125 nA for 128 us on 32 pF
set full_scale_v 1.0

# Fail a cross-check that strays more than this fraction from its kT/C term.
# A term that lost a move or an integrator leaves its check 41% above it, and so does
# a capacitor of half its size.
set tolerance 0.3

# share names, matched in this order against the instance path of each contribution
set groups {
    steering_switches    {\.xarray[ar]\.xsteern\.}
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

# kT/C terms, their checks, the analysis and switches of each and the side that fails
# The bank selects and the parking switch are in series with the capacitors that
# reset freezes, so their noise belongs to the reset term. The diode's plate reads
# well below kT/Cd as it leaves and as it joins, because the corner of its switches
# (about 150 Ohm on 10 pF for xsteern at tt, about 300 Ohm for xdparkn and xdrestn in
# series) lies beyond the op-amp's band, so the charge divides between Cd and the
# capacitance on the far side. The term is then the bound of a slow edge, so only an
# excess fails there.
set checks {
    reset_ktc                 reset_check               noise_reset.txt   {xrstn xsel0n xsel1n xsel2n xsel3n xpsteern}  both
    steer_open_diode_joins    steer_diode_joins_check   noise_joins.txt   {xdparkn xdrestn}  above
    steer_close_diode_leaves  steer_diode_leaves_check  noise_leaves.txt  {xsteern}  above
}

# op-amp noise frozen as the window opens and as it closes
# Only the op-amp's own devices count. The switches have their kT/C terms, and the
# bias noise is common to both integrators, so it leaves Vdiff.
set frozen {
    frozen_reset  noise_frozen_open.txt
    frozen_diode  noise_frozen_close.txt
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

# Read the output contributions of one .noise analysis, in V squared. A device's
# own total is dropped where its parts are listed too, so nothing is counted twice.
proc read_contributions {path} {
    set pairs [read_pairs $path 1]
    set names {}
    set total ""
    foreach {name value} $pairs {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend names $name
        }
    }
    if {$total eq ""} {
        fail "onoise_total missing from $path"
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
    set sum 0.0
    foreach {name value} $pairs {
        if {![string match onoise_total_* $name] || [dict exists $parents $name]} {
            continue
        }
        set name [string range $name 13 end]
        if {!($value >= 0)} {
            fail "contribution $name in $path is $value, which voids the estimate"
        }
        set sum [expr {$sum + $value}]
        lappend leaves $name $value
    }
    if {$total <= 0 || abs($sum - $total) > 0.01 * $total} {
        fail "contributions in $path add up to $sum V2, not to the total $total V2"
    }
    return $leaves
}

# Add up the contributions whose instance path matches, in V squared. Nothing
# matching fails, so a renamed device can never read as a quiet one.
proc power_of {leaves path pattern {skip {}}} {
    set power 0.0
    set found 0
    foreach {name value} $leaves {
        if {[regexp $pattern $name]} {
            set found 1
            if {$skip eq "" || ![regexp -nocase $skip $name]} {
                set power [expr {$power + $value}]
            }
        }
    }
    if {!$found} {
        fail "no contribution of [string map {\\ {}} $pattern] in $path"
    }
    return $power
}

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    fail "no run folder given and SIGNOFF_DIR is not set"
}
puts stderr "noise_shares: reading $folder"

set log [read_pairs [file join $folder run.log] 0]

# Take the kT/C terms and the flicker gains from the log, the terms in uV of Vdiff
foreach {term check path instances side} $checks {
    set value [log_figure $log ${term}_uv]
    if {!($value >= 0)} {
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
if {$flicker_gain(frame) < $flicker_gain(window)} {
    fail "flicker_gain_frame is $flicker_gain(frame), below the window's $flicker_gain(window)"
}

# Take each check from its own switches' noise on its own node
foreach {term check path instances side} $checks {
    set path [file join $folder $path]
    set leaves [read_contributions $path]
    set check_power 0.0
    foreach instance $instances {
        set check_power [expr {$check_power + [power_of $leaves $path "\\.xarraya\\.$instance\\."]}]
    }
    if {!($check_power > 0)} {
        fail "$check reads $check_power V2, so its switches are not on"
    }
    set figure($check) [expr {sqrt($check_power) * 1e6}]
    puts "${check}_uv = [format %.4g $figure($check)]"
}

# Take the op-amp's noise frozen at each edge, flicker apart
# The flicker is counted once, in the window's share at the frame's gain.
foreach {term path} $frozen {
    set path [file join $folder $path]
    set opamp_power [power_of [read_contributions $path] $path {\.xampa\.} {flicker|1/f}]
    set figure($term) [expr {sqrt($opamp_power) * 1e6}]
    puts "${term}_uv = [format %.4g $figure($term)]"
}

# Compare each kT/C term with its check, and count the larger
set counted_power 0.0
set low_power 0.0
foreach {term check path instances side} $checks {
    set value $figure($term)
    set reading $figure($check)
    if {$side eq "above"} {
        puts stderr "noise_shares: $term check [format %.4g $reading] uV against at most [format %.4g $value] uV"
        if {$reading > (1 + $tolerance) * $value} {
            fail "$check reads [format %.4g $reading] uV, more than [expr {round($tolerance * 100)}]% above the [format %.4g $value] uV of ${term}_uv"
        }
    } else {
        puts stderr "noise_shares: $term check [format %.4g $reading] uV against [format %.4g $value] uV"
        if {abs($reading - $value) > $tolerance * $value} {
            fail "$check reads [format %.4g $reading] uV against [format %.4g $value] uV of ${term}_uv, more than [expr {round($tolerance * 100)}]% apart"
        }
    }
    set counted($term) [expr {max($value, $reading)}]
    set low($term) [expr {min($value, $reading)}]
    set counted_power [expr {$counted_power + ($counted($term) * 1e-6) ** 2}]
    set low_power [expr {$low_power + ($low($term) * 1e-6) ** 2}]
}
set frozen_power [expr {($figure(frozen_reset) * 1e-6) ** 2 + ($figure(frozen_diode) * 1e-6) ** 2}]
set counted_power [expr {$counted_power + $frozen_power}]
set low_power [expr {$low_power + $frozen_power}]

# Sum the window's contributions into shares, in V squared
set leaves [read_contributions [file join $folder noise_totals.txt]]
foreach {share pattern} $groups {
    set share_power($share) 0.0
}
set share_power(other) 0.0
set total 0.0
foreach {name value} $leaves {
    set total [expr {$total + $value}]
    set chosen other
    foreach {share pattern} $groups {
        if {[regexp -nocase $pattern $name]} {
            set chosen $share
            break
        }
    }
    set share_power($chosen) [expr {$share_power($chosen) + $value}]
}

# Leave out the steering switches, which are off at the sample
# Their noise is frozen as the diode leaves and counted in its kT/C.
puts "steering_switch_live_uv = [format %.4g [expr {sqrt($share_power(steering_switches)) * 1e6}]]"
set window_power [expr {$total - $share_power(steering_switches)}]
set low_power [expr {$low_power + $window_power}]

# Scale the integrator op-amps' flicker from the window's gain to the frame's bound
set flicker_scale [expr {($flicker_gain(frame) / $flicker_gain(window)) ** 2}]
puts stderr "noise_shares: integrator flicker scaled by [format %.4g $flicker_scale] in power"
set window_power [expr {$window_power + ($flicker_scale - 1) * $share_power(integrator_flicker)}]
set share_power(integrator_flicker) [expr {$flicker_scale * $share_power(integrator_flicker)}]
set counted_power [expr {$counted_power + $window_power}]

# Print each share, the dynamic range and the other end of its spread
# The other end counts the smaller of each term and its check, and the flicker at the
# window's own gain, which lies between the unity gain of a slow offset and the bound.
foreach {term check path instances side} $checks {
    puts "share_[string map {_ktc {}} $term]_uv = [format %.4g $counted($term)]"
}
puts "share_frozen_opamp_uv = [format %.4g [expr {sqrt($frozen_power) * 1e6}]]"
set steering_uv [expr {sqrt($counted(steer_open_diode_joins) ** 2 + $counted(steer_close_diode_leaves) ** 2 + $figure(frozen_diode) ** 2)}]
puts "share_steering_uv = [format %.4g $steering_uv]"
foreach share [concat [lrange [dict keys $groups] 1 end] other] {
    puts "share_${share}_uv = [format %.4g [expr {sqrt($share_power($share)) * 1e6}]]"
}
set noise_v [expr {sqrt($counted_power)}]
set low_v [expr {sqrt($low_power)}]
puts "noise_uv = [format %.4g [expr {$noise_v * 1e6}]]"
puts "dr_db = [format %.3f [expr {20 * log10($full_scale_v / $noise_v)}]]"
puts "noise_low_uv = [format %.4g [expr {$low_v * 1e6}]]"
puts "dr_high_db = [format %.3f [expr {20 * log10($full_scale_v / $low_v)}]]"
