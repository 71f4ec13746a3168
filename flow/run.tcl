# Sequencer flow and its figures

set root [file dirname [file dirname [file normalize [info script]]]]
set stages {synth floorplan place cts route finish}
set corners {slow fast}
set supplies {slow 1.08 fast 1.32}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a whole-number metric, taking its last entry
proc metric {text path name} {
    set pattern [format {"%s"\s*:\s*([^,\s\}]+)} $name]
    set values [regexp -all -inline $pattern $text]
    if {![llength $values]} {
        error "$path has no $name"
    }
    set value [lindex $values end]
    if {![string is digit -strict $value]} {
        error "$path gives $name as '$value'"
    }
    return [scan $value %d]
}

# Count the violations left by the detailed route, spacing and antenna
proc route_violations {path} {
    set text [read_text $path]
    return [expr {[metric $text $path detailedroute__route__drc_errors]
        + [metric $text $path detailedroute__antenna__violating__nets]}]
}

# Read the worst setup and hold slack over the corners
proc worst_slacks {path} {
    global corners
    set slacks [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (setup|hold) (\S+)$} $line -> corner check value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path has an unreadable line '$line'"
        }
        if {$corner ni $corners} {
            error "$path names an unknown corner '$corner'"
        }
        if {[dict exists $slacks $check $corner]} {
            error "$path gives $check slack twice at $corner"
        }
        dict set slacks $check $corner $value
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slacks $check $corner]} {
                error "$path has no $check slack at $corner"
            }
        }
        lappend worst [tcl::mathfunc::min {*}[dict values [dict get $slacks $check]]]
    }
    return $worst
}

# Read the current drawn from dvdd at each corner, and the largest of them
# Each corner's power is divided by the supply of its Liberty file.
proc corner_currents {path} {
    global corners supplies
    set currents [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) power (\S+)$} $line -> corner value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]
                || $value < 0} {
            error "$path has an unreadable line '$line'"
        }
        if {$corner ni $corners} {
            error "$path names an unknown corner '$corner'"
        }
        if {[dict exists $currents $corner]} {
            error "$path gives the power twice at $corner"
        }
        dict set currents $corner [expr {$value / [dict get $supplies $corner]}]
    }
    foreach corner $corners {
        if {![dict exists $currents $corner]} {
            error "$path has no power at $corner"
        }
    }
    return $currents
}

# Print the figures
proc figures {route_metrics slack_report power_report} {
    global corners
    set violations [route_violations $route_metrics]
    lassign [worst_slacks $slack_report] setup hold
    set currents [corner_currents $power_report]
    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    foreach corner $corners {
        puts [format "dvdd_current_%s_ua = %.4f" $corner [expr {[dict get $currents $corner] * 1e6}]]
    }
    puts [format "dvdd_current_ua = %.4f" [expr {[tcl::mathfunc::max {*}[dict values $currents]] * 1e6}]]
}

# Read the two files of a finished run from a folder given as the argument
if {$argc == 1} {
    set folder [lindex $argv 0]
    if {[catch {figures [file join $folder 5_2_route.json] [file join $folder 6_corner_slack.rpt] \
            [file join $folder 6_corner_power.rpt]} message]} {
        fail $message
    }
    exit 0
}
if {$argc != 0} {
    fail "usage: tclsh flow/run.tcl ?folder?"
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# Start from an empty work folder
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
cd $work

# Run the stock flow stage by stage on two cores
# The flow runs from the work folder because some steps write into the current folder.
set make [list make -j1 -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
set start [clock seconds]
foreach stage $stages {
    puts "running $stage"
    flush stdout
    if {[catch {exec {*}$make $stage >>& $log} message]} {
        fail "$stage failed, see $log"
    }
}
puts "flow finished in [expr {([clock seconds] - $start) / 60}] min"

set logs [file join $work logs ihp-sg13g2 sequencer base]
set reports [file join $work reports ihp-sg13g2 sequencer base]
if {[catch {figures [file join $logs 5_2_route.json] [file join $reports 6_corner_slack.rpt] \
        [file join $reports 6_corner_power.rpt]} message]} {
    fail $message
}
