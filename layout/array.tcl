# Capacitor array of both integrators

# Rows of 2 pF units leave a gap of 2.6 um for bottom-plate tabs. Via4
# must stay 0.81 um clear of a MIM, so it cannot land on the plate itself.
set unit_half 18.85
set unit_pitch_x 38.3
set unit_pitch_y 40.3
set unit_columns 10
set unit_rows 7

# Active units, rows 1 to 5 from the bottom, columns 1 to 8. A is the
# active integrator, R the replica, 0 to 3 the banks and P the parking
# capacitor. Every group is centred on the array, and R mirrors A.
set unit_map {
    {A0 A1 A2 A3 R3 R2 R1 R0}
    {R3 R2 R1 R0 A0 A1 A2 A3}
    {AP RP RP AP RP AP AP RP}
    {A3 A2 A1 A0 R0 R1 R2 R3}
    {R0 R1 R2 R3 A3 A2 A1 A0}
}

# Side buses of the A half in core x, mirrored for R
set side_bus {AP 1.6 A3 5.3 A2 9.0 A1 12.7 A0 16.4}
set side_ground 22.2
set array_x 24.4

proc unit_x {column} {
    return [expr {$::array_x + $::unit_half + $column * $::unit_pitch_x}]
}

proc unit_y {row} {
    return [expr {$::array_y + $::unit_half + $row * $::unit_pitch_y}]
}

proc mirror_x {x} {
    return [expr {$::core_width - $x}]
}

proc unit_at {column row} {
    if {$column < 1 || $column > 8 || $row < 1 || $row > 5} {return D}
    return [lindex $::unit_map [expr {$row - 1}] [expr {$column - 1}]]
}

# Tie a dummy's plates together and to vssa on side dir (l r d u)
proc dummy_tie {x y dir} {
    switch $dir {
        l {set dx -1; set dy 0}
        r {set dx 1; set dy 0}
        d {set dx 0; set dy -1}
        u {set dx 0; set dy 1}
    }
    set edge $::unit_half
    if {$dx != 0} {
        set x1 [expr {$x + $dx * ($edge - 0.05)}]
        set x2 [expr {$x + $dx * ($edge + 3.2)}]
        rect metal5 $x1 [expr {$y - 2.0}] $x2 [expr {$y + 2.0}]
        rect metal6 [expr {$x + $dx * 17.9}] [expr {$y - 1.0}] [expr {$x + $dx * ($edge + 3.0)}] [expr {$y + 1.0}]
        set tie_x [expr {$x + $dx * ($edge + 2.2)}]
        set tie_y $y
    } else {
        set y1 [expr {$y + $dy * ($edge - 0.05)}]
        set y2 [expr {$y + $dy * ($edge + 3.2)}]
        rect metal5 [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
        rect metal6 [expr {$x - 1.0}] [expr {$y + $dy * 17.9}] [expr {$x + 1.0}] [expr {$y + $dy * ($edge + 3.0)}]
        set tie_x $x
        set tie_y [expr {$y + $dy * ($edge + 2.2)}]
    }
    stack $tie_x $tie_y [expr {$dx != 0 ? 3 : 4}] 6
}

# Draw the array from (array_x, array_y), returning each side bus's top
proc cap_array {} {
    set cell [generator cap_cmim w 36.5 l 36.5]
    set right [expr {$::array_x + $::unit_columns * $::unit_pitch_x - 0.6}]
    set bottom [expr {$::array_y - 2.2}]
    set top [expr {$::array_y + $::unit_rows * $::unit_pitch_y - 2.6 + 2.2}]

    # place the units
    for {set row 0} {$row < $::unit_rows} {incr row} {
        for {set column 0} {$column < $::unit_columns} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            set kind [unit_at $column $row]
            place $cell c${column}_$row $x $y 0
            if {$kind ne "D"} continue
            if {$column == 0} {
                dummy_tie $x $y l
            } elseif {$column == $::unit_columns - 1} {
                dummy_tie $x $y r
            } elseif {$row == 0} {
                dummy_tie $x $y d
            } else {
                dummy_tie $x $y u
            }
        }
    }

    # draw the vssa ring
    foreach x [list $::side_ground [mirror_x $::side_ground]] {
        vwire metal3 $x [expr {$bottom - 0.3}] [expr {$top + 0.3}] 0.6
        stack $x $bottom 3 4
        stack $x $top 3 4
    }
    hwire metal4 $bottom $::side_ground [mirror_x $::side_ground] 0.6
    hwire metal4 $top $::side_ground [mirror_x $::side_ground] 0.6

    # tap the bottom plates, A on the upper track and R on the lower
    for {set row 1} {$row <= 5} {incr row} {
        set edge [expr {[unit_y $row] - $::unit_half}]
        set upper [expr {$edge - 0.6}]
        set lower [expr {$edge - 1.6}]
        set line [expr {$row == 3 ? $::side_vcm : $::side_out}]
        hwire metal4 $upper $line [expr {$right + 0.5}] 0.6
        hwire metal4 $lower [expr {$::array_x - 0.5}] [mirror_x $line] 0.6
        stack $line $upper 3 4
        stack [mirror_x $line] $lower 3 4
        for {set column 1} {$column <= 8} {incr column} {
            set x [unit_x $column]
            rect metal5 [expr {$x - 4.0}] [expr {$edge - 2.0}] [expr {$x + 4.0}] [expr {$edge + 0.05}]
            set y [expr {[string index [unit_at $column $row] 0] eq "A" ? $upper : $lower}]
            rect via4 [expr {$x - 3.0}] [expr {$y - 0.1}] [expr {$x + 3.0}] [expr {$y + 0.1}]
        }
    }
    set upper5 [expr {[unit_y 5] - $::unit_half - 0.6}]
    set upper3 [expr {[unit_y 3] - $::unit_half - 0.6}]
    foreach {x y} [list $::side_out $upper5 $::side_vcm $upper3] {
        vwire metal3 $x $::side_start [expr {$y + 0.3}] 0.6
        vwire metal3 [mirror_x $x] $::side_start [expr {$y + 0.3}] 0.6
    }

    # route the top plates over each row, A to the left and R to the right
    set reach [dict create]
    for {set row 1} {$row <= 5} {incr row} {
        set nets {}
        for {set column 1} {$column <= 8} {incr column} {
            set net [unit_at $column $row]
            if {[string index $net 0] eq "A" && [lsearch $nets $net] < 0} {lappend nets $net}
        }
        # share a slot with the mirror track unless the A units pass the axis
        set slots [llength $nets]
        foreach net $nets {
            set last 0
            for {set column 1} {$column <= 8} {incr column} {
                if {[unit_at $column $row] eq $net} {set last $column}
            }
            if {$last >= 5} {set slots [expr {2 * [llength $nets]}]}
        }
        set slot 0
        foreach net $nets {
            set partner R[string index $net 1]
            set y [expr {[unit_y $row] + 14.0 - 4.0 * $slot}]
            if {$slots > [llength $nets]} {
                set ymirror [expr {[unit_y $row] + 14.0 - 4.0 * ($slot + [llength $nets])}]
            } else {
                set ymirror $y
            }
            set bus [dict get $::side_bus $net]
            set last 0
            for {set column 1} {$column <= 8} {incr column} {
                if {[unit_at $column $row] eq $net} {
                    set last $column
                    stack [unit_x $column] $y 6 7
                }
                if {[unit_at $column $row] eq $partner} {
                    stack [unit_x $column] $ymirror 6 7
                }
            }
            hwire metal7 $y [expr {$bus - 1.0}] [expr {[unit_x $last] + 1.0}] 2.0
            hwire metal7 $ymirror [mirror_x [expr {$bus - 1.0}]] [mirror_x [expr {[unit_x $last] + 1.0}]] 2.0
            stack $bus $y 6 7
            stack [mirror_x $bus] $ymirror 6 7
            foreach {key value} [list $net $y $partner $ymirror] {
                if {![dict exists $reach $key] || [dict get $reach $key] < $value} {
                    dict set reach $key $value
                }
            }
            incr slot
        }
    }
    return $reach
}
