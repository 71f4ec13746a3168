# Finger merge tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout merge_fingers.tcl]
set cases [file join $root tests cases]

# Merge one case into the scratch folder, returning the exit code and the merged lines.
proc merge {case} {
    global script cases
    set target [file join [configure -tmpdir] $case.spice]
    file delete -force $target
    set code [catch {exec tclsh $script [file join $cases $case core.spice] $target 2>@1} output]
    set lines {}
    if {[file exists $target]} {
        set channel [open $target r]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
        file delete $target
    }
    return [list $code $lines]
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test known-merge {two fingers of one device, the second turned round, give one device of ng 2} -body {
    lassign [merge merge_known] code lines
    list $code [device $lines X1]
} -result {0 {X1 a b c vssa sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=5p pd=16u ps=14u pre_layout=0}}

test other-length {a finger of another length stays its own device} -body {
    lassign [merge merge_known] code lines
    list [device $lines X3] [device $lines X2]
} -result {{X3 a b c vssa sg13_hv_nmos w=10u l=2u ng=1 ad=1p as=1p pd=4u ps=4u pre_layout=0} {}}

test dummy-dropped {a transistor with all four terminals on one net is dropped, other lines stay} -body {
    lassign [merge merge_known] code lines
    list [device $lines X4] [device $lines X0] [device $lines C0] [lindex $lines end]
} -result {{} {X0 vssa vssa cap_cmim l=36.5u w=36.5u} {C0 a vssa 1.5f} {.ends core}}

test pmos-kept {a single PMOS is written with ng 1} -body {
    lassign [merge merge_known] code lines
    device $lines X5
} -result {X5 c a vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 ad=1p as=1p pd=4u ps=4u pre_layout=0}

test garbled-width {a width that is not a number fails} -body {
    lindex [merge merge_garbled] 0
} -result 1

test missing-file {a missing netlist fails} -body {
    lindex [merge merge_missing] 0
} -result 1

cleanupTests
