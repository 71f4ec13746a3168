# ota_n layout

# Devices as in the schematic (drain gate source bulk kind w l ng)
set devices {
    XMT  {tail vbn  vssa vssa n  96 8 12}
    XM1  {fa   inp  tail vssa n 400 2 20}
    XM2  {fb   inn  tail vssa n 400 2 20}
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

source [file join [file dirname [file normalize [info script]]] opamp_common.tcl]

proc draw {} {
    global cell_width
    set ::instance_count 0
    set ::trunks {}

    # Floorplan, from the bottom: substrate rail, input pair (gates down),
    # substrate rail, tail, NMOS mirror, substrate rail, then the NWell with
    # the folding sources and PMOS cascodes between two well rails. The pair's
    # 20 um fingers lift every band and rail above it by 10 um. The rail
    # between the pair and the tail keeps every part of their N+ diffusion
    # within 20 um of a substrate tie (the kit's latch-up rule LU.b), which
    # the bottom and middle rails, 46 um apart, cannot do alone.
    set cell_width 102.7
    set centre [expr {$cell_width / 2}]
    set lift 10.0
    band pair 23.4 -1 20 {fa tail fb} {inn inp}
    band sink 25.4 1 8 {vssa tail} {vbn}
    band mirror 34.95 1 10 {xa ya vssa yb out} {xa vbcn}
    band lower 52.0 1 12 {xa fa vdda fb out} {vbp vbcp}
    band upper 66.35 1 12 {xa fa vdda fb out} {vbp vbcp}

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
    unit pair [expr {$centre - 20 * 2.38}] XM1 $columns $fingers

    # place the tail with vssa sources at both ends
    say "placing the tail"
    set columns {vssa}
    set fingers {}
    for {set i 0} {$i < 6} {incr i} {
        lappend columns tail vssa
        lappend fingers XMT XMT
    }
    unit sink 1.0 XMT $columns $fingers

    place_mirror 29.8

    # place the folding sources in two rows of 15 fingers beside the PMOS cascodes
    say "placing the folding sources and PMOS cascodes"
    place_folding {XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2} XMP1 4.32 80.58

    check_fingers
    wire_cell {pair sink mirror lower upper} $lift
    # tie the substrate between the pair and the tail, the strip's pSD 0.52 um
    # clear of both diffusions
    rail tie vssa ptap 24.1 24.7 0.75 [expr {$cell_width - 0.75}] 24.1 24.7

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
        route vssa $x {bottom tie sink mirror middle}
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

    label_ports $inp_x $inn_x $out_x
}

write_cell
quit -noprompt
