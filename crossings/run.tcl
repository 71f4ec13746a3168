#!/usr/bin/env tclsh
# Mitlux crossings run

# bench, corner and temperatures of each case
set cases {
    level_shifter    ss_3v6_m40c_1v08   -40
    level_shifter    sf_3v6_m40c_1v08   -40
    integrator_step  tt_3v3_27c         27
    integrator_step  ss_3v0_125c        125
    integrator_step  ff_3v6_m40c        -40
    integrator_leak  ff_3v6_125c        27,125
    stability        ss_3v0_125c        125
    stability        ff_3v0_125c        125
    stability        ff_3v6_m40c        -40
    stability        tt_3v3_27c_wcs     27
    stability        tt_3v3_27c_bcs     27
    stability        ss_3v0_m40c_bcs    -40
    stability        ff_3v6_125c_wcs    125
    settling         ss_3v0_125c        125
    settling         ff_3v0_125c        125
    settling         ff_3v6_m40c        -40
    settling         tt_3v3_27c_wcs     27
    settling         tt_3v3_27c_bcs     27
    settling         ss_3v0_m40c_bcs    -40
    settling         ff_3v6_125c_wcs    125
    channel          ss_3v0_125c        125
    channel          ff_3v0_125c        125
    channel          ff_3v6_m40c        -40
    channel          tt_3v3_27c_wcs     27
    channel          tt_3v3_27c_bcs     27
    channel          ss_3v0_m40c_bcs    -40
    channel          ff_3v6_125c_wcs    125
}

set config crossings/crossings.toml
set out build/crossings
file mkdir $out
set summary [open [file join $out summary.txt] w]
set total [expr {[llength $cases] / 3}]
set index 0

# Run each case once and keep what signoff printed
foreach {bench corner temps} $cases {
    incr index
    puts "crossings: $index of $total, $bench at $corner, $temps C"
    set folder [file join $out ${bench}_$corner]
    set command [list signoff sim $config $bench --corner $corner --at temp=$temps -j 2 --out $folder]
    catch {exec {*}$command 2>@1} output
    puts $summary "== $bench $corner temp=$temps"
    puts $summary $output
    flush $summary

    # Echo the figures and rows, which signoff judged at this corner
    foreach line [split $output \n] {
        if {[string match "row *" $line] || [string match "$bench *" $line]} {
            puts "  $line"
        }
    }
}
close $summary
puts "crossings: $total cases run, summary in [file join $out summary.txt]"
