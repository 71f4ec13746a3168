# Operating-point guard of the noise and stability benches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Copy the parts of the project that the noise bench reads, optionally without
# the inductors that give the summing nodes their DC path, and run the bench at
# tt through the sign-off command. Returns the exit code and the run's log.
proc noise_run {keep_dc_path} {
    global root
    set copy [file join [temporaryDirectory] dc_path_$keep_dc_path]
    file delete -force $copy
    file mkdir $copy
    foreach folder {benches ip signoff} {
        file copy [file join $root $folder] [file join $copy $folder]
    }

    # remove both inductors and the series source of the active one
    if {!$keep_dc_path} {
        set path [file join $copy benches loop_fixture.spice]
        set handle [open $path]
        set fixture [read $handle]
        close $handle
        set removed [regsub -all -line {^(ldc[ar]|vdca) .*$} $fixture "" fixture]
        if {$removed != 3} {
            error "expected two DC-path inductors and one series source in the fixture, found $removed lines"
        }
        set handle [open $path w]
        puts -nonewline $handle $fixture
        close $handle
    }

    puts "  running the noise bench [expr {$keep_dc_path ? {with} : {without}}] its DC path"
    set out [file join $copy build run]
    set code [catch {exec sh -c "cd '$copy' && signoff sim signoff/mitlux.toml noise --corner tt_3v3_27c --out '$out'" 2>@1} output]
    set logs [glob -nocomplain [file join $out spec noise * run.log]]
    if {[llength $logs] != 1} {
        error "expected one run log of the noise bench, found [llength $logs]: $output"
    }
    set handle [open [lindex $logs 0]]
    set log [read $handle]
    close $handle
    return [list $code $log]
}

test dc-path-kept {with the DC path the operating point passes the 10 mV guard} -body {
    lassign [noise_run 1] code log
    set offset ""
    regexp -line {^vint_offset_mv = (\S+)$} $log -> offset
    list [expr {$offset ne "" && abs($offset) < 10}] [regexp -line {^window_hold_uv = } $log]
} -result {1 1}

test dc-path-removed {without the DC path the bench stops at the guard} -body {
    lassign [noise_run 0] code log
    list [regexp {error: vint is not within 10 mV} $log] [regexp -line {^window_hold_uv = } $log]
} -result {1 0}

cleanupTests
