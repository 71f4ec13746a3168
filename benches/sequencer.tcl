# Sequencer bench and reset test

set root [file dirname [file dirname [file normalize [info script]]]]
set netlists {rtl gates}

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

proc progress {message} {
    puts "sequencer: $message"
    flush stdout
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

# Read the count that ends one log
# The count must be the log's last figure line and equal the number of lines that
# report a miss, and the log must show that checks were made.
proc log_count {path name miss} {
    set text [read_text $path]
    set figures {}
    set misses 0
    foreach line [split $text \n] {
        if {[string match "$miss *" $line]} {
            incr misses
        } elseif {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            lappend figures $key [string trim $value]
        }
    }
    if {![llength $figures]} {
        error "$path has no figure lines"
    }
    lassign [lrange $figures end-1 end] key value
    if {$key ne $name} {
        error "$path does not end with $name"
    }
    if {![string is digit -strict $value]} {
        error "$path gives $name as '$value'"
    }
    set value [scan $value %d]
    if {$value != $misses} {
        error "$path gives $name as $value but reports $misses"
    }
    if {![dict exists $figures checks]} {
        error "$path has no count of checks"
    }
    set checks [dict get $figures checks]
    if {![string is digit -strict $checks] || $checks == 0} {
        error "$path gives checks as '$checks'"
    }
    return $value
}

# Print both figures from the logs of one folder
proc figures {folder} {
    global netlists
    set failures 0
    set unknown 0
    foreach netlist $netlists {
        incr failures [log_count [file join $folder bench_$netlist.log] failures fail]
        incr unknown [log_count [file join $folder reset_$netlist.log] unknown_outputs unknown]
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

# Read the logs of a finished run from a folder given as the argument
if {$argc == 1} {
    if {[catch {figures [lindex $argv 0]} message]} {
        fail $message
    }
    exit 0
}
if {$argc != 0} {
    fail "usage: tclsh benches/sequencer.tcl ?folder?"
}

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
foreach path [list $liberty [file join $cells verilog sg13g2_stdcell.v] [file join $cells verilog sg13g2_udp.v]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Start from an empty work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build sequencer]
}
file mkdir $folder
foreach netlist $netlists {
    file delete -force [file join $folder bench_$netlist.log] [file join $folder reset_$netlist.log]
}

# Synthesise the sequencer onto the kit's cells
progress "synthesising rtl/sequencer.sv"
set gates [file join $folder sequencer_gates.v]
set channel [open [file join $folder synth.ys] w]
puts $channel "read_slang [file join $root rtl sequencer.sv]"
puts $channel "synth -top sequencer -flatten"
puts $channel "dfflibmap -liberty $liberty"
puts $channel "abc -liberty $liberty"
puts $channel "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
puts $channel "opt_clean -purge"
puts $channel "stat -liberty $liberty"
puts $channel "write_verilog -noattr -noexpr $gates"
close $channel
if {[catch {exec yosys -s [file join $folder synth.ys] >& [file join $folder synth.log]}]} {
    fail "synthesis failed, see [file join $folder synth.log]"
}
if {![regexp {(\d+)\s+[\d.E+]+\s+cells} [read_text [file join $folder synth.log]] -> count]} {
    fail "synthesis gave no cell count, see [file join $folder synth.log]"
}
progress "$count cells in $gates"

# Copy the cell models without their ifnone paths
# Icarus stops at an ifnone on an edge-sensitive path. Every delay in the kit's models
# is zero, so the function is unchanged.
set models [read_text [file join $cells verilog sg13g2_stdcell.v]]
set removed [regsub -all {ifnone\s+\([^;]*\)\s*=\s*\([^;]*\);} $models {} models]
if {$removed == 0 || [string match "*ifnone*" $models]} {
    fail "the ifnone paths of the cell models were not all removed"
}
set cell_models [file join $folder sg13g2_stdcell.v]
set channel [open $cell_models w]
puts -nonewline $channel $models
close $channel

# Compile one testbench and run it, echoing its progress and misses
proc simulate {name sources} {
    global folder
    set image [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set log [file join $folder $name.log]
    progress "compiling $name"
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $compile_log}]} {
        fail "$name does not compile, see $compile_log"
    }
    progress "running $name"
    set output [open $log w]
    set pipe [open |[list vvp -n $image 2>@1] r]
    set misses 0
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^\w+ = } $line] || [string match {*$finish called*} $line]} {
            continue
        }
        if {[regexp {^(fail|unknown) at } $line]} {
            incr misses
            if {$misses == 21} {
                progress "$name: further misses are in $log only"
            }
            if {$misses > 20} {
                continue
            }
        }
        progress "$name: $line"
    }
    close $output
    if {[catch {close $pipe} message]} {
        fail "$name failed, see $log: $message"
    }
}

set udp [file join $cells verilog sg13g2_udp.v]
set rtl [list [file join $root rtl sequencer.sv]]
set netlist_sources(rtl) $rtl
set netlist_sources(gates) [list $gates $cell_models $udp]
foreach netlist $netlists {
    simulate bench_$netlist [concat $netlist_sources($netlist) \
        [list [file join $root model channel.sv] [file join $root model sequencer_tb.sv]]]
    simulate reset_$netlist [concat $netlist_sources($netlist) [list [file join $root model sequencer_reset_tb.sv]]]
}

# Print the figures
if {[catch {figures $folder} message]} {
    fail $message
}
