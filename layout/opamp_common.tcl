# Op-amp layout procs

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file join $root build layout]

proc say {text} {
    puts "$::cellname: $text"
    flush stdout
}

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.155
    square metal2 $x $y 0.155
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.1
}

proc horizontal {layer x1 x2 y} {
    set half [expr {$::wire_width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc device {name field} {
    set index [lsearch {drain gate source bulk kind w l ng} $field]
    return [lindex [dict get $::devices $name] $index]
}

# One generator cell for each finger size
proc generator {kind w l nf} {
    set key "$kind $w $l $nf"
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos \
            w $w l $l nf $nf conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    return $::generated($key)
}

# A band is a row of units with the diffusion edge away from the gate pads
# at base and the pads toward dir (1 up, -1 down)
proc band {name base dir widest tracks lines} {
    set ::band($name) [dict create base $base dir $dir widest $widest \
        tracks $tracks lines $lines columns {} fingers {} dummies {}]
}

proc band_get {name key} {
    return [dict get $::band($name) $key]
}

proc track_y {name net} {
    set index [lsearch [band_get $name tracks] $net]
    if {$index < 0} {error "band $name has no track for $net"}
    set offset [expr {0.35 + $index * $::track_pitch}]
    return [expr {[band_get $name base] + [band_get $name dir] * $offset}]
}

proc line_y {name net} {
    set index [lsearch [band_get $name lines] $net]
    if {$index < 0} {error "band $name has no gate line for $net"}
    set offset [expr {[band_get $name widest] + 0.75 + $index * $::track_pitch}]
    return [expr {[band_get $name base] + [band_get $name dir] * $offset}]
}

# Place one generator cell in a band and return where the next unit starts.
# columns holds the net of each diffusion column and fingers the device of
# each finger, with - for a dummy that is tied to its outer column.
proc unit {bandname x0 model columns fingers} {
    set nf [llength $fingers]
    if {[llength $columns] != $nf + 1} {error "$model unit: $nf fingers need [expr {$nf + 1}] columns"}
    set kind [device $model kind]
    set w [expr {double([device $model w]) / [device $model ng]}]
    set l [device $model l]
    set pitch [expr {$l + 0.38}]
    set base [band_get $bandname base]
    set dir [band_get $bandname dir]
    if {$w > [band_get $bandname widest]} {error "$model is wider than band $bandname"}

    # place the cell by its own origin
    set cell [generator $kind $w $l $nf]
    set origin_x [expr {$x0 + $nf * $pitch / 2}]
    set origin_y [expr {$base + $dir * ($w / 2 + 0.095)}]
    box values 0 0 0 0
    if {$dir > 0} {
        getcell $cell child 0 0 parent [um $origin_x] [um $origin_y]
    } else {
        getcell $cell v child 0 0 parent [um $origin_x] [um $origin_y]
    }
    identify "${model}_[incr ::instance_count]"

    # record columns and fingers, checking each finger against the schematic
    set band $::band($bandname)
    for {set k 0} {$k <= $nf} {incr k} {
        dict lappend band columns [list [expr {$x0 + $k * $pitch}] [lindex $columns $k] $w]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set centre [expr {$x0 + ($i + 0.5) * $pitch}]
        set left [lindex $columns $i]
        set right [lindex $columns [expr {$i + 1}]]
        set name [lindex $fingers $i]
        if {$name eq "-"} {
            if {$left ne $right} {error "dummy finger $i of a $model unit lies between $left and $right"}
            if {$i == 0} {
                set side [expr {$x0 - 0.13}]
            } elseif {$i == $nf - 1} {
                set side [expr {$x0 + $nf * $pitch + 0.13}]
            } else {
                error "dummy finger $i of a $model unit is not at an end"
            }
            dict lappend band dummies [list $centre $side $w]
            continue
        }
        set ends [lsort [list $left $right]]
        if {$ends ne [lsort [list [device $name drain] [device $name source]]]} {
            error "finger $i of $name lies between $left and $right"
        }
        if {[device $name kind] ne $kind || abs(double([device $name w]) / [device $name ng] - $w) > 1e-6 || [device $name l] != $l} {
            error "finger $i of $name has the size of $model"
        }
        dict lappend band fingers [list $centre [device $name gate] $w]
        incr ::finger_count($name)
    }
    set ::band($bandname) $band
    return [expr {$x0 + $nf * $pitch + 0.3 + $::unit_gap}]
}

# Buses over the diffusion, gate stubs and lines, and dummy ties of a band
proc wire_band {name} {
    set base [band_get $name base]
    set dir [band_get $name dir]

    # draw the source and drain buses
    foreach net [band_get $name tracks] {
        set y [track_y $name $net]
        set xs {}
        foreach column [band_get $name columns] {
            lassign $column x column_net w
            if {$column_net ne $net} continue
            if {$dir * ($y - $base) > $w - 0.4} {error "track $net of band $name leaves a $w um finger"}
            via1 $x $y
            lappend xs $x
        }
        if {[llength $xs] == 0} {error "band $name has a track for $net but no column"}
        set ::span($name,track,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set ::vias($name,track,$net) $xs
        horizontal metal2 {*}$::span($name,track,$net) $y
    }
    foreach column [band_get $name columns] {
        if {[lsearch [band_get $name tracks] [lindex $column 1]] < 0} {
            error "band $name has no track for [lindex $column 1]"
        }
    }

    # draw the gate stubs and lines
    foreach net [band_get $name lines] {
        set y [line_y $name $net]
        set xs {}
        foreach finger [band_get $name fingers] {
            lassign $finger centre gate w
            if {$gate ne $net} continue
            set pad [expr {$base + $dir * ($w + 0.14)}]
            rect metal1 [expr {$centre - 0.15}] $pad [expr {$centre + 0.15}] [expr {$y + $dir * 0.155}]
            via1 $centre $y
            lappend xs $centre
        }
        if {[llength $xs] == 0} {error "band $name has a line for $net but no gate"}
        set ::span($name,line,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set ::vias($name,line,$net) $xs
        horizontal metal2 {*}$::span($name,line,$net) $y
    }
    foreach finger [band_get $name fingers] {
        if {[lsearch [band_get $name lines] [lindex $finger 1]] < 0} {
            error "band $name has no line for gate [lindex $finger 1]"
        }
    }

    # tie each dummy gate to its outer column
    foreach dummy [band_get $name dummies] {
        lassign $dummy centre side w
        rect metal1 $side [expr {$base + $dir * ($w - 0.3)}] $centre [expr {$base + $dir * ($w + 0.3)}]
    }
}

# Stretch a bus or gate line of a band to x
proc reach {name net x {kind ""}} {
    lassign [landing $name:$kind $net] name kind y
    lassign $::span($name,$kind,$net) x1 x2
    set x1 [expr {min($x1, $x)}]
    set x2 [expr {max($x2, $x)}]
    horizontal metal2 $x1 $x2 $y
    set ::span($name,$kind,$net) [list $x1 $x2]
}

# Tap strip under a Metal2 rail
proc rail {name net kind y1 y2 x1 x2 rail_y1 rail_y2} {
    if {$kind eq "ptap"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] $y1 [expr {$x2 - 0.02}] $y2
    set y [expr {($y1 + $y2) / 2}]
    set ::vias($name,$net) {}
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 2.0}]} {
        via1 $x $y
        lappend ::vias($name,$net) $x
    }
    rect metal2 0 $rail_y1 $::cell_width $rail_y2
    set ::rail($name) [list $net [expr {($rail_y1 + $rail_y2) / 2}]]
}

# Where a trunk of net lands on a band: its track, or its gate line when
# the target reads band:line
proc landing {target net} {
    lassign [split $target :] name kind
    if {$kind eq ""} {
        set kind [expr {[lsearch [band_get $name tracks] $net] >= 0 ? "track" : "line"}]
    }
    return [list $name $kind [${kind}_y $name $net]]
}

# Vertical Metal3 wire with a via at each target: a band's track or line
# of net, a rail, or a number for a free end
proc trunk {net x targets} {
    set ys {}
    foreach target $targets {
        if {[string is double $target]} {
            lappend ys $target
            continue
        }
        if {[info exists ::rail($target)]} {
            lassign $::rail($target) rail_net y
            if {$rail_net ne $net} {error "trunk $net lands on rail $target of $rail_net"}
            foreach via $::vias($target,$net) {
                if {abs($via - $x) < 0.36} {error "trunk $net at $x sits on a via1 of rail $target"}
            }
            via2 $x $y
            lappend ys $y
            continue
        }
        lassign [landing $target $net] name kind y
        foreach via $::vias($name,$kind,$net) {
            if {abs($via - $x) < 0.36} {error "trunk $net at $x sits on a via1 of band $name"}
        }
        reach $name $net $x $kind
        via2 $x $y
        lappend ys $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach other $::trunks {
        lassign $other other_net other_x other_y1 other_y2
        if {abs($other_x - $x) < 0.82 && $other_y1 < $y2 + 0.6 && $y1 < $other_y2 + 0.6} {
            error "trunk $net at $x crowds trunk $other_net at $other_x"
        }
    }
    lappend ::trunks [list $net $x $y1 $y2]
    set half [expr {$::wire_width / 2}]
    set bottom [expr {$y1 == 0 ? 0 : $y1 - $half}]
    rect metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y2 + $half}]
}

# Nearest x to x0 where a trunk lands clear of the via1s of its targets
proc free_x {net x0 targets} {
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$x0 + (($step % 2) ? 1 : -1) * ($step / 2) * 0.05}]
        set clear 1
        foreach target $targets {
            if {[string is double $target]} continue
            if {[info exists ::rail($target)]} {
                set vias $::vias($target,$net)
            } else {
                lassign [landing $target $net] name kind
                set vias $::vias($name,$kind,$net)
            }
            foreach via $vias {
                if {abs($via - $x) < 0.4} {set clear 0}
            }
        }
        foreach other $::trunks {
            if {abs([lindex $other 1] - $x) < 0.85} {set clear 0}
        }
        if {$clear} {return $x}
    }
    error "no room for trunk $net near $x0"
}

proc route {net x0 targets} {
    set x [free_x $net $x0 $targets]
    trunk $net $x $targets
    return $x
}

# Place the NMOS mirror and then its cascodes, each in ABBA order between dummies
proc place_mirror {x} {
    set output [device XMN4 drain]
    say "placing the NMOS mirror"
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [unit mirror $x XMN5 {ya vssa} {XMN5}]
    set x [unit mirror $x XMN6 {yb vssa} {XMN6}]
    set x [unit mirror $x XMN6 {vssa yb} {XMN6}]
    set x [unit mirror $x XMN5 {vssa ya} {XMN5}]
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [expr {$x + 1.0}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]
    set x [unit mirror $x XMN3 {xa ya} {XMN3}]
    set x [unit mirror $x XMN4 [list $output yb] {XMN4}]
    set x [unit mirror $x XMN4 [list yb $output] {XMN4}]
    set x [unit mirror $x XMN3 {ya xa} {XMN3}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]
    return $x
}

# Place the folding sources in the upper and lower rows, with the drains in
# order and one last finger, then the PMOS cascodes in ABBA and BAAB order.
# XMP1 and XMP2 change places between the rows, so each takes every position
# once and has one finger at a drain end. Only the vdda ends get a dummy,
# because Magic gives a dummy on fa or fb the whole node's junction area.
proc place_folding {order last source_x cascode_x} {
    set columns {vdda vdda}
    set fingers {-}
    foreach name $order {
        lappend columns [device $name drain] vdda
        lappend fingers $name $name
    }
    lappend columns [device $last drain]
    lappend fingers $last
    foreach {bandname swap cascodes} {
            upper {} {XMC1 XMC2 XMC2 XMC1}
            lower {fa fb fb fa XMP1 XMP2 XMP2 XMP1} {XMC2 XMC1 XMC1 XMC2}} {
        unit $bandname $source_x XMP1 [string map $swap $columns] [string map $swap $fingers]
        set x [unit $bandname $cascode_x XMC1 {vdda vdda} {-}]
        foreach name $cascodes {
            set source [device $name source]
            set x [unit $bandname $x $name [list $source [device $name drain] $source] [list $name $name]]
        }
        set x [unit $bandname $x XMC1 {vdda vdda} {-}]
    }
    return $x
}

# Count the fingers of every device
proc check_fingers {} {
    say "checking the fingers against the schematic"
    dict for {name values} $::devices {
        if {![info exists ::finger_count($name)] || $::finger_count($name) != [lindex $values 7]} {
            error "$name has [expr {[info exists ::finger_count($name)] ? $::finger_count($name) : 0}] fingers, not [lindex $values 7]"
        }
    }
}

# Wire each band, then draw the substrate and well rails and the NWell.
# Every rail above the bottom one rises by lift, for a cell whose bands
# over the input pair sit that much higher.
proc wire_cell {bands {lift 0.0}} {
    set width $::cell_width
    say "wiring the bands"
    foreach name $bands {
        wire_band $name
    }
    set ::cell_top [expr {73.12 + $lift}]
    rail bottom vssa ptap 0.3 1.3 0.75 [expr {$width - 0.75}] 0 1.3
    set y [expr {37.3 + $lift}]
    rail middle vssa ptap $y [expr {$y + 1.0}] 0.75 [expr {$width - 0.75}] $y [expr {$y + 1.0}]
    set y [expr {40.0 + $lift}]
    rail well vdda ntap $y [expr {$y + 1.0}] 1.0 [expr {$width - 1.0}] $y [expr {$y + 1.0}]
    set y [expr {71.5 + $lift}]
    rail top vdda ntap $y [expr {$y + 1.0}] 1.0 [expr {$width - 1.0}] $y $::cell_top
    rect nwell 0 [expr {39.3 + $lift}] $width $::cell_top
}

# Label the ports at the edges
proc label_ports {inp_x inn_x out_x} {
    say "labelling the ports"
    set half [expr {$::wire_width / 2}]
    foreach {net x} [list inp $inp_x inn $inn_x out $out_x] {
        pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.4
    }
    foreach {name net} {sink vbn lower vbp mirror vbcn lower vbcp} {
        set y [line_y $name $net]
        pin $net metal2 0 [expr {$y - $half}] 0.4 [expr {$y + $half}]
    }
    pin vdda metal2 0 [expr {$::cell_top - 1.62}] 0.4 $::cell_top
    pin vssa metal2 0 0 0.4 1.3
}

# Draw the cell into build/layout, then write its .mag and GDS
proc write_cell {} {
    set name $::cellname
    set gds [file join $::outdir $name.gds]
    file mkdir $::outdir
    cd $::outdir
    file delete -force $name.mag $name.gds
    drc off
    snap internal
    units microns
    load $name -silent
    if {[catch {draw} message]} {
        puts stderr "$name: $message"
        exit 1
    }
    select top cell
    set bbox [box values]
    say "cell is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] by [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
    catch {cellname delete "(UNNAMED)"}
    writeall force
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        puts stderr "$name: Magic wrote no GDS"
        exit 1
    }
    say "wrote $gds"
}
