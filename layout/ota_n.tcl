# ota_n layout

# Devices as in the schematic (drain gate source bulk kind w l ng)
set devices {
    XMT  {tail vbn  vssa vssa n  96 8 12}
    XM1  {fa   inp  tail vssa n 200 1 20}
    XM2  {fb   inn  tail vssa n 200 1 20}
    XMP1 {fa   vbp  vdda vdda p 180 4 15}
    XMP2 {fb   vbp  vdda vdda p 180 4 15}
    XMC1 {xa   vbcp fa   vdda p  80 1  8}
    XMC2 {out  vbcp fb   vdda p  80 1  8}
    XMN3 {xa   vbcn ya   vssa n  20 1  2}
    XMN4 {out  vbcn yb   vssa n  20 1  2}
    XMN5 {ya   xa   vssa vssa n  16 8  2}
    XMN6 {yb   xa   vssa vssa n  16 8  2}
}
set cellname ota_n
set ports {inp inn out vbn vbp vbcn vbcp vdda vssa}

# Wiring grid
set track_pitch 0.8
set wire_width 0.4
set unit_gap 0.5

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

proc draw {} {
    global cell_width
    set ::instance_count 0
    set ::trunks {}

    # Floorplan, from the bottom: substrate rail, input pair (gates down),
    # tail, NMOS mirror, substrate rail, then the NWell with the folding
    # sources and PMOS cascodes between two well rails
    set cell_width 102.7
    set centre [expr {$cell_width / 2}]
    band pair 14.4 -1 10 {fa tail fb} {inn inp}
    band sink 15.4 1 8 {vssa tail} {vbn}
    band mirror 24.95 1 10 {xa ya vssa yb out} {xa vbcn}
    band lower 42.0 1 12 {xa fa vdda fb out} {vbp vbcp}
    band upper 56.35 1 12 {xa fa vdda fb out} {vbp vbcp}

    # Place the input pair as 20 drains between tail sources. The order turns
    # into itself with XM1 and XM2 exchanged when read backwards, so both share
    # one centroid and each has one finger at an end, and no dummy is needed.
    say "placing the input pair"
    set columns {tail}
    set fingers {}
    foreach drain {A B A B A B B A B B A A B A A B A B A B} {
        set name [string map {A XM1 B XM2} $drain]
        lappend columns [device $name drain] tail
        lappend fingers $name $name
    }
    unit pair [expr {$centre - 20 * 1.38}] XM1 $columns $fingers

    # place the tail with vssa sources at both ends
    say "placing the tail"
    set columns {vssa}
    set fingers {}
    for {set i 0} {$i < 6} {incr i} {
        lappend columns tail vssa
        lappend fingers XMT XMT
    }
    unit sink 1.0 XMT $columns $fingers

    # place the NMOS mirror and then its cascodes, each in ABBA order between dummies
    say "placing the NMOS mirror"
    set x 29.8
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [unit mirror $x XMN5 {ya vssa} {XMN5}]
    set x [unit mirror $x XMN6 {yb vssa} {XMN6}]
    set x [unit mirror $x XMN6 {vssa yb} {XMN6}]
    set x [unit mirror $x XMN5 {vssa ya} {XMN5}]
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [expr {$x + 1.0}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]
    set x [unit mirror $x XMN3 {xa ya} {XMN3}]
    set x [unit mirror $x XMN4 {out yb} {XMN4}]
    set x [unit mirror $x XMN4 {yb out} {XMN4}]
    set x [unit mirror $x XMN3 {ya xa} {XMN3}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]

    # Place the folding sources in two rows of 15 fingers. XMP1 and XMP2 change
    # places between the rows, so each takes every position once and has one
    # finger at a drain end. Only the vdda ends get a dummy, because Magic gives
    # a dummy on fa or fb the whole node's junction area. The PMOS cascodes go
    # beside them in ABBA and BAAB order.
    say "placing the folding sources and PMOS cascodes"
    set columns {vdda vdda}
    set fingers {-}
    foreach name {XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2} {
        lappend columns [device $name drain] vdda
        lappend fingers $name $name
    }
    lappend columns fa
    lappend fingers XMP1
    foreach {bandname swap order} {
            upper {} {XMC1 XMC2 XMC2 XMC1}
            lower {fa fb fb fa XMP1 XMP2 XMP2 XMP1} {XMC2 XMC1 XMC1 XMC2}} {
        unit $bandname 4.32 XMP1 [string map $swap $columns] [string map $swap $fingers]
        set x [unit $bandname 80.58 XMC1 {vdda vdda} {-}]
        foreach name $order {
            set source [device $name source]
            set x [unit $bandname $x $name [list $source [device $name drain] $source] [list $name $name]]
        }
        set x [unit $bandname $x XMC1 {vdda vdda} {-}]
    }

    # count the fingers of every device
    say "checking the fingers against the schematic"
    dict for {name values} $::devices {
        if {![info exists ::finger_count($name)] || $::finger_count($name) != [lindex $values 7]} {
            error "$name has [expr {[info exists ::finger_count($name)] ? $::finger_count($name) : 0}] fingers, not [lindex $values 7]"
        }
    }

    # wire each band
    say "wiring the bands"
    foreach name {pair sink mirror lower upper} {
        wire_band $name
    }

    # draw the substrate and well rails
    rail bottom vssa ptap 0.3 1.3 0.75 [expr {$cell_width - 0.75}] 0 1.3
    rail middle vssa ptap 37.3 38.3 0.75 [expr {$cell_width - 0.75}] 37.3 38.3
    rail well vdda ntap 40.0 41.0 1.0 [expr {$cell_width - 1.0}] 40.0 41.0
    rail top vdda ntap 71.5 72.5 1.0 [expr {$cell_width - 1.0}] 71.5 73.12
    rect nwell 0 39.3 $cell_width 73.12

    say "running the trunks"
    # join the tail and the folding nodes, with fa and fb mirrored about the centre
    foreach offset {-22 -8 8 22} {
        route tail [expr {$centre + $offset}] {pair sink}
    }
    foreach offset {14 7.5 6 -4.5} {
        route fa [expr {$centre - $offset}] {pair lower upper}
        route fb [expr {$centre + $offset}] {pair lower upper}
    }

    # join the cascode drains to the mirror and bring the output down
    route xa 86.5 {mirror:track mirror:line lower upper}
    set out_x 92.0
    trunk out $out_x {mirror lower upper 0}

    # tie the supplies
    foreach x {8 24 40 56 72 88 98} {
        route vdda $x {well lower upper top}
    }
    foreach x {3 20 84 100} {
        route vssa $x {bottom sink mirror middle}
    }

    # extend the bias lines across the cell and join the PMOS gate lines between rows
    foreach {name net} {sink vbn mirror vbcn lower vbp lower vbcp} {
        reach $name $net 0.2 line
        reach $name $net [expr {$cell_width - 0.2}] line
    }
    route vbp 2.0 {lower upper}
    route vbcp 101.0 {lower upper}

    # bring the inputs to the bottom edge
    set inp_x 48.35
    set inn_x 54.15
    trunk inp $inp_x {pair 0}
    trunk inn $inn_x {pair 0}

    # label the ports at the edges
    say "labelling the ports"
    set half [expr {$::wire_width / 2}]
    foreach {net x} [list inp $inp_x inn $inn_x out $out_x] {
        pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.4
    }
    foreach {name net} {sink vbn lower vbp mirror vbcn lower vbcp} {
        set y [line_y $name $net]
        pin $net metal2 0 [expr {$y - $half}] 0.4 [expr {$y + $half}]
    }
    pin vdda metal2 0 71.5 0.4 73.12
    pin vssa metal2 0 0 0.4 1.3
}

# Draw the cell into build/layout, then write it
file mkdir $outdir
cd $outdir
file delete -force $cellname.mag $cellname.gds
drc off
snap internal
units microns
load $cellname -silent
if {[catch {draw} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
select top cell
set bbox [box values]
say "cell is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] by [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write [file join $outdir $cellname.gds]
if {![file exists $cellname.gds] || [file size $cellname.gds] == 0} {
    puts stderr "$cellname: Magic wrote no GDS"
    exit 1
}
say "wrote [file join $outdir $cellname.gds]"
quit -noprompt
