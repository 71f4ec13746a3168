#!/usr/bin/env tclsh
# Noise shares and dynamic range

# full-scale Vdiff of the specification, 125 nA for 128 us on 32 pF
set full_scale_v 1.0

# share names, matched in this order against the instance path of each contribution
set groups {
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

# Take the sampled kT/C terms from the log, each in uV rms of Vdiff
set sampled {}
foreach term {reset steering} {
    set value [log_figure $log ${term}_ktc_uv]
    if {!($value >= 0)} {
        fail "${term}_ktc_uv is $value"
    }
    lappend sampled $term $value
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

# Print each share and the dynamic range.
set sampled_power 0.0
foreach {term value} $sampled {
    puts "share_${term}_uv = [format %.4g $value]"
    set sampled_power [expr {$sampled_power + ($value * 1e-6) ** 2}]
}
foreach share [concat [dict keys $groups] other] {
    puts "share_${share}_uv = [format %.4g [expr {sqrt($power($share)) * 1e6}]]"
}
set noise_v [expr {sqrt($total + $sampled_power)}]
puts "noise_uv = [format %.4g [expr {$noise_v * 1e6}]]"
puts "dr_db = [format %.3f [expr {20 * log10($full_scale_v / $noise_v)}]]"
