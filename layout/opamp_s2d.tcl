# opamp_s2d layout

# Devices as in the schematic (drain gate source bulk kind w l ng)
set devices {
    XMT  {tail vbn  vssa vssa n  32 8 4}
    XM1  {fa   inn  tail vssa n 200 2 20}
    XM2  {fb   inp  tail vssa n 200 2 20}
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
set capacitor {w 63.2 l 63.2}
set resistor {w 1 l 30}
set cellname opamp_s2d
set ports {inp inn out vbn vbp vbcn vbcp vdda vssa}

# Wiring grid
set track_pitch 0.8
set wire_width 0.4
set unit_gap 0.5

source [file join [file dirname [file normalize [info script]]] opamp_common.tcl]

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

    # Floorplan, from the bottom: substrate rail, input pair (gates down),
    # tail and output sink, NMOS mirror, substrate rail, then the NWell with the
    # folding sources, PMOS cascodes and output PMOS between two well rails.
    # The output trunk, the nulling resistor and the Miller capacitor stand to
    # the right of the pair.
    set pair_x 1.3
    set centre [expr {$pair_x + 20 * 2.38}]
    set out_x [expr {$pair_x + 40 * 2.38 + 0.8}]
    set resistor_x [expr {$out_x + 3.5}]
    set resistor_y 19.0
    set plate [expr {[dict get $::capacitor w] / 2.0 + 0.6}]
    set cap_x [expr {$resistor_x + 1.5 + $plate}]
    set cap_y 36.5
    set cell_width [expr {$cap_x + $plate + 0.5}]
    band pair 14.4 -1 10 {fa tail fb} {inn inp}
    band sink 15.4 1 8 {vssa out tail} {vbn}
    band mirror 24.95 1 10 {xa ya vssa yb o1} {xa vbcn}
    band lower 42.0 1 12 {xa fa vdda fb o1} {vbp vbcp}
    band upper 56.35 1 12 {xa fa vdda fb o1 out} {vbp vbcp o1}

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
    unit pair $pair_x XM1 $columns $fingers

    # place the tail, then the output sink with a drain at its right end
    say "placing the tail and output sink"
    set x [unit sink 1.3 XMT {vssa tail vssa tail vssa} {XMT XMT XMT XMT}]
    unit sink $x XML {vssa out vssa out vssa out vssa out} {XML XML XML XML XML XML XML}

    place_mirror 1.3

    # place the folding sources in two rows of 9 fingers, then the cascodes and output PMOS
    say "placing the folding sources, PMOS cascodes and output PMOS"
    set x [place_folding {XMP1 XMP2 XMP2 XMP1} XMP2 1.3 51.28]
    unit upper [expr {$x + 0.5}] XMO {vdda out vdda out} {XMO XMO XMO}

    check_fingers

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

    wire_cell {pair sink mirror lower upper}

    say "running the trunks"
    # join the tail to its source, and the folding nodes with fa and fb
    # mirrored about the centre of the pair
    foreach x {12 24} {
        route tail $x {pair sink}
    }
    foreach offset {3 9} {
        route fa [expr {$centre - $offset}] {pair lower upper}
        route fb [expr {$centre + $offset}] {pair lower upper}
    }

    # join the cascode drains to the mirror, o1 and the output
    route xa 57.0 {mirror:track mirror:line lower upper}
    set o1_x [route o1 71.0 {mirror lower upper:track upper:line}]
    trunk out $out_x {sink upper 0}

    # tie the supplies
    foreach x {5 18 31 44 60 73 90 114 134 154} {
        route vdda $x {well lower upper top}
    }
    foreach x {36 50 64 80} {
        route vssa $x {sink mirror middle}
    }
    foreach x {114 134 154} {
        route vssa $x {bottom middle}
    }

    # extend the bias lines across the cell and join each bias between rows
    foreach {name net} {sink vbn mirror vbcn lower vbp lower vbcp} {
        reach $name $net 0.2 line
        reach $name $net [expr {$cell_width - 0.2}] line
    }
    route vbp 1.0 {lower upper}
    route vbcp 2.0 {lower upper}

    # join the top plate to o1 through a TopMetal1 tab, TopVia1 and Metal4
    set cap_left [expr {$cap_x - $plate}]
    set tab_y 50.0
    set island_x [expr {$cap_left - 1.0}]
    rect metal6 [expr {$island_x - 0.7}] [expr {$tab_y - 1.0}] [expr {$cap_left + 1.6}] [expr {$tab_y + 1.0}]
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
    set inn_x $centre
    set inp_x [expr {$centre + 2.4}]
    trunk inn $inn_x {pair 0}
    trunk inp $inp_x {pair 0}

    label_ports $inp_x $inn_x $out_x
}

write_cell
quit -noprompt
