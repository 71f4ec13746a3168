# opamp_s2d layout

# Devices as in the schematic (drain gate source bulk kind w l ng)
set devices {
    XMT  {tail vbn  vssa vssa n  32 8 4}
    XM1  {fa   inn  tail vssa n  50 2 5}
    XM2  {fb   inp  tail vssa n  50 2 5}
    XMP1 {fa   vbp  vdda vdda p 108 4 9}
    XMP2 {fb   vbp  vdda vdda p 108 4 9}
    XMC1 {xa   vbcp fa   vdda p  80 1 8}
    XMC2 {o1   vbcp fb   vdda p  80 1 8}
    XMN3 {xa   vbcn ya   vssa n  20 1 2}
    XMN4 {o1   vbcn yb   vssa n  20 1 2}
    XMN5 {ya   xa   vssa vssa n  20 8 2}
    XMN6 {yb   xa   vssa vssa n  20 8 2}
    XMO  {out  o1   vdda vdda p  24 1 3}
    XML  {out  vbn  vssa vssa n  56 8 7}
}
# Miller capacitor, top plate on o1, and its nulling resistor
set capacitor {w 52 l 52}
set resistor {w 1 l 30}
set cellname opamp_s2d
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

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.1
}

proc via4 {x y} {
    square metal4 $x $y 0.2
    square metal5 $x $y 0.2
    square via4 $x $y 0.1
}

# TopVia1 on a Metal5 island, the 0.42 um cut drawn with its 0.1 um border
proc topvia {x y} {
    square metal5 $x $y 0.41
    square via5 $x $y 0.31
}

proc draw {} {
    global cell_width
    set ::instance_count 0
    set ::trunks {}

    # Floorplan, from the bottom: substrate rail, input pair and tail (gates
    # down), output sink, NMOS mirror, substrate rail, then the NWell with the
    # folding sources, PMOS cascodes and output PMOS between two well rails.
    # The nulling resistor and the Miller capacitor stand to the right.
    set cap_x 105.1
    set cap_y 36.5
    set resistor_x 77.0
    set resistor_y 19.0
    set cell_width [expr {$cap_x + 26.6 + 0.5}]
    set centre 15.58
    band pair 14.4 -1 10 {fa tail fb vssa} {inn inp vbn}
    band sink 15.4 1 8 {vssa out} {vbn}
    band mirror 24.95 1 10 {xa ya vssa yb o1} {xa vbcn}
    band lower 42.0 1 12 {xa fa vdda fb o1} {vbp vbcp}
    band upper 56.35 1 12 {xa fa vdda fb o1 out} {vbp vbcp o1}

    # Place the input pair with its drains in the order A B A B A B between tail
    # sources, then the tail. The outer drains have one finger each, one of
    # either device, so the ends need no dummy.
    say "placing the input pair and tail"
    set columns {fa}
    set fingers {}
    foreach name {XM1 XM2 XM1 XM2 XM1} {
        lappend columns tail [device [expr {$name eq "XM1" ? "XM2" : "XM1"}] drain]
        lappend fingers $name [expr {$name eq "XM1" ? "XM2" : "XM1"}]
    }
    unit pair [expr {$centre - 5 * 2.38}] XM1 $columns $fingers
    unit pair 31.66 XMT {vssa tail vssa tail vssa} {XMT XMT XMT XMT}

    # place the output sink with a vssa source at its left end
    say "placing the output sink"
    unit sink 1.3 XML {vssa out vssa out vssa out vssa out} {XML XML XML XML XML XML XML}

    # place the NMOS mirror and then its cascodes, each in ABBA order between dummies
    say "placing the NMOS mirror"
    set x 1.3
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [unit mirror $x XMN5 {ya vssa} {XMN5}]
    set x [unit mirror $x XMN6 {yb vssa} {XMN6}]
    set x [unit mirror $x XMN6 {vssa yb} {XMN6}]
    set x [unit mirror $x XMN5 {vssa ya} {XMN5}]
    set x [unit mirror $x XMN5 {vssa vssa} {-}]
    set x [expr {$x + 1.0}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]
    set x [unit mirror $x XMN3 {xa ya} {XMN3}]
    set x [unit mirror $x XMN4 {o1 yb} {XMN4}]
    set x [unit mirror $x XMN4 {yb o1} {XMN4}]
    set x [unit mirror $x XMN3 {ya xa} {XMN3}]
    set x [unit mirror $x XMN3 {vssa vssa} {-}]

    # Place the folding sources in two rows of 9 fingers. XMP1 and XMP2 change
    # places between the rows, so each takes every position once and has one
    # finger at a drain end. Only the vdda ends get a dummy, because Magic gives
    # a dummy on fa or fb the whole node's junction area. The PMOS cascodes
    # follow in ABBA and BAAB order, and the output PMOS comes last.
    say "placing the folding sources, PMOS cascodes and output PMOS"
    set columns {vdda vdda}
    set fingers {-}
    foreach name {XMP1 XMP2 XMP2 XMP1} {
        lappend columns [device $name drain] vdda
        lappend fingers $name $name
    }
    lappend columns fb
    lappend fingers XMP2
    foreach {bandname swap order} {
            upper {} {XMC1 XMC2 XMC2 XMC1}
            lower {fa fb fb fa XMP1 XMP2 XMP2 XMP1} {XMC2 XMC1 XMC1 XMC2}} {
        unit $bandname 1.3 XMP1 [string map $swap $columns] [string map $swap $fingers]
        set x [unit $bandname 51.28 XMC1 {vdda vdda} {-}]
        foreach name $order {
            set source [device $name source]
            set x [unit $bandname $x $name [list $source [device $name drain] $source] [list $name $name]]
        }
        set x [unit $bandname $x XMC1 {vdda vdda} {-}]
    }
    unit upper [expr {$x + 0.5}] XMO {vdda out vdda out} {XMO XMO XMO}

    # count the fingers of every device
    say "checking the fingers against the schematic"
    dict for {name values} $::devices {
        if {![info exists ::finger_count($name)] || $::finger_count($name) != [lindex $values 7]} {
            error "$name has [expr {[info exists ::finger_count($name)] ? $::finger_count($name) : 0}] fingers, not [lindex $values 7]"
        }
    }

    # place the Miller capacitor and the nulling resistor by their centres
    say "placing the Miller capacitor and nulling resistor"
    set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$::capacitor lmax 75 wmax 75]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
    identify XCC
    set cell [magic::gencell_makecell sg13g2::rppd {*}$::resistor bar 0 guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $resistor_x] [um $resistor_y]
    identify XRZ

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
    # join the folding nodes, with fa and fb mirrored about the centre of the pair
    foreach offset {3 9} {
        route fa [expr {$centre - $offset}] {pair lower upper}
        route fb [expr {$centre + $offset}] {pair lower upper}
    }

    # join the cascode drains to the mirror, o1 and the output
    route xa 57.0 {mirror:track mirror:line lower upper}
    set o1_x [route o1 71.0 {mirror lower upper:track upper:line}]
    set out_x 73.5
    trunk out $out_x {sink upper 0}

    # tie the supplies
    foreach x {5 18 31 44 60 73 90 110 130} {
        route vdda $x {well lower upper top}
    }
    foreach x {36 50 64} {
        route vssa $x {bottom pair sink mirror middle}
    }
    foreach x {90 110 130} {
        route vssa $x {bottom middle}
    }

    # extend the bias lines across the cell and join each bias between rows
    foreach {name net} {sink vbn mirror vbcn lower vbp lower vbcp} {
        reach $name $net 0.2 line
        reach $name $net [expr {$cell_width - 0.2}] line
    }
    route vbn 40.0 {pair:line sink:line}
    route vbp 1.0 {lower upper}
    route vbcp 2.0 {lower upper}

    # join the top plate to o1 through a TopMetal1 tab, TopVia1 and Metal4
    set cap_left [expr {$cap_x - 26.6}]
    set tab_y 50.0
    set island_x [expr {$cap_left - 1.0}]
    rect metal6 [expr {$island_x - 0.7}] [expr {$tab_y - 1.0}] [expr {$cap_x - 25.0}] [expr {$tab_y + 1.0}]
    topvia $island_x $tab_y
    via4 $island_x $tab_y
    horizontal metal4 $o1_x $island_x $tab_y
    via3 $o1_x $tab_y

    # drop the bottom plate (zc) onto the resistor head
    set head [expr {$resistor_y + 15.24}]
    rect metal5 [expr {$resistor_x - 0.5}] [expr {$head - 0.5}] [expr {$cap_left + 1.0}] [expr {$head + 0.5}]
    via4 $resistor_x $head
    via3 $resistor_x $head
    via2 $resistor_x $head

    # join the resistor foot to the output
    set foot [expr {$resistor_y - 15.24}]
    horizontal metal3 $out_x $resistor_x $foot
    via2 $resistor_x $foot

    # bring the inputs to the bottom edge
    set inn_x 13.98
    set inp_x 16.33
    trunk inn $inn_x {pair 0}
    trunk inp $inp_x {pair 0}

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

# Add EXTBlock (111/0) over each resistor's poly, because Magic writes rppd without it
set extblock {
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(body)
    cell.shapes(extblock).insert((body + heads).merged().sized(180))
    count += body.count()
if count == 0:
    sys.exit("no rppd body found")
layout.write(path)
print(f"EXTBlock over {count} rppd bodies")
}
if {![info exists env(PYTHON_EXE)]} {
    puts stderr "$cellname: PYTHON_EXE is not set, so EXTBlock can't be added"
    exit 1
}
if {[catch {exec $env(PYTHON_EXE) - [file join $outdir $cellname.gds] << $extblock} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
say $message
say "wrote [file join $outdir $cellname.gds]"
quit -noprompt
