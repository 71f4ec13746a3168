# Mitlux core layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
set outdir [file join $root build layout]

proc say {text} {
    puts "core: $text"
    flush stdout
}

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

# Draw each mirrored pair once, in local u, with x = origin_x + side * u
set origin_x 0.0
set origin_y 0.0
set side 1

proc tx {u} {
    return [expr {$::origin_x + $::side * $u}]
}

proc ty {v} {
    return [expr {$::origin_y + $v}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc lrect {layer u1 v1 u2 v2} {
    rect $layer [tx $u1] [ty $v1] [tx $u2] [ty $v2]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc lhwire {layer v u1 u2 width} {
    hwire $layer [ty $v] [tx $u1] [tx $u2] $width
}

proc lvwire {layer u v1 v2 width} {
    vwire $layer [tx $u] [ty $v1] [ty $v2] $width
}

# Stack vias between two metal levels, 6 and 7 being TopMetal1 and TopMetal2
proc stack {x y from to} {
    set pad {0 0.4 0.4 0.4 0.5 0.8 1.9 2.0}
    set cut {0 0.2 0.2 0.2 0.2 0.62 1.9}
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {[lindex $pad $level] / 2.0}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $cut $level] / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc lstack {u v from to} {
    stack [tx $u] [ty $v] $from $to
}

# Label a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Make one generator cell per device size
proc generator {device args} {
    set key [list $device {*}$args]
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $::generated($key)
}

proc place {cell name x y orient} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    if {[instance list exists $name] eq ""} {error "cell $cell could not be placed as $name"}
}

# Place a transistor with its diffusion from base to base + dir * w and
# its gate pads beyond. The generator puts the diffusion centre 0.095 um
# off the cell origin, away from the gate pads.
proc transistor {name kind w l nf u base dir} {
    set cell [generator sg13_hv_${kind}mos w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 0]
    set centre [expr {$base + $dir * ($w / 2.0 + 0.095)}]
    if {$dir > 0} {
        set orient [expr {$::side > 0 ? "0" : "h"}]
    } else {
        set orient [expr {$::side > 0 ? "v" : "180"}]
    }
    place $cell $name [tx $u] [ty $centre] $orient
}

# Read an op-amp cell's size and port labels from its .mag, whose internal
# unit is 5 nm
proc opamp_cell {name} {
    set path [file join $::outdir $name.mag]
    if {![file exists $path]} {error "$path is missing: run the op-amp scripts first"}
    set file [open $path]
    set text [read $file]
    close $file
    set pins [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line - layer x1 y1 x2 y2 - net
        dict set pins $net [list $layer [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
    foreach net {inp inn out vbn vbp vbcn vbcp vdda vssa} {
        if {![dict exists $pins $net]} {error "$name has no port label $net"}
    }
    place $name probe 0 0 0
    select cell probe
    lassign [box values] x1 y1 x2 y2
    delete
    if {$x1 != 0 || $y1 != 0 || $x2 <= 0 || $y2 <= 0} {error "$name does not start at the origin"}
    return [dict create pins $pins width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

# Find an op-amp pin in core coordinates, the cell's origin at (x, y)
proc opamp_pin {cell net x y xflip yflip} {
    lassign [dict get $cell pins $net] layer px py
    return [list $layer [expr {$x + $xflip * $px}] [expr {$y + $yflip * $py}]]
}

source [file join $layout_dir array.tcl]

# Switch columns: name, gate, finger width, fingers, and the nets of the
# diffusion bars from the outer edge inward
set switch_columns {
    park3  en3b       3   1 {bank3 vcm}
    park2  en2b       3   1 {bank2 vcm}
    park1  en1b       3   1 {bank1 vcm}
    park0  vssa       3   1 {bank0 vcm}
    dvcm   resetb     3   1 {vcm dmid}
    dpark  integrateb 7.5 4 {dmid pd dmid pd dmid}
    drest  reset      7.5 4 {dmid out dmid out dmid}
    steer  integrate  7.5 4 {pd sum pd sum pd}
    psteer integrateb 5   2 {park sum park}
    rst    reset      5   1 {out sum}
    sel0   vdda       5   2 {bank0 sum bank0}
    sel1   en1        5   2 {bank1 sum bank1}
    sel2   en2        5   2 {bank2 sum bank2}
    sel3   en3        5   2 {bank3 sum bank3}
}

# A short track that shares the level of another, their spans apart
set switch_shared {dmid sum}

# The block has no PMOS. Its one line over the band is vssa, which feeds the
# plate that ties the array's ring.
set switch_plines {vssa}
set switch_band 9.2
set nmos_l 0.6

proc switch_track {net} {
    if {[dict exists $::switch_shared $net]} {set net [dict get $::switch_shared $net]}
    set index [lsearch $::switch_tracks $net]
    if {$index < 0} {error "switch block has no track $net"}
    return [expr {1.0 + 0.9 * $index}]
}

proc switch_pline {net} {
    set index [lsearch $::switch_plines $net]
    if {$index < 0} {error "switch block has no line $net"}
    return [expr {21.0 + 0.9 * $index}]
}

proc switch_link {net} {
    return [expr {1.2 + 0.9 * [lsearch [concat $::switch_plines vcm] $net]}]
}

# Order the down-links as their tracks
proc switch_downlink {net} {
    return [expr {12.6 + 1.2 * [lsearch $::switch_downlinks $net]}]
}

# Space the columns 1.52 um apart in diffusion, so that the thick-oxide
# rings stay more than 0.86 um apart and are not merged
proc switch_column_u {} {
    set u 23.5
    set previous 0
    set positions {}
    foreach {name gate w nf nets} $::switch_columns {
        set half [expr {0.49 * $nf + 0.15}]
        if {$previous > 0} {set u [expr {$u + $previous + $half + 1.52}]}
        set previous $half
        lappend positions $u
    }
    return $positions
}

# Draw a switch block. NMOS sit under the band of analog tracks and their
# gates drop to the control bus. The local origin lies at the outer edge on
# the diffusion tops.
proc switch_block {prefix bus tops exits} {
    set band $::switch_band

    # place columns and diffusion bars
    set spans [dict create]
    set columns {}
    foreach {name gate w nf nets} $::switch_columns u [switch_column_u] {
        lappend columns [list $u $gate $w $nf]
        transistor ${prefix}_${name}n n $w $::nmos_l $nf $u 0 -1
        for {set i 0} {$i <= $nf} {incr i} {
            set offset [expr {($i - $nf / 2.0) * ($::nmos_l + 0.38)}]
            set left [expr {$u + $offset - 0.12}]
            set right [expr {$u + $offset + 0.12}]
            lrect metal2 $left -1.0 $right [expr {$band - 0.5}]
            set net [lindex $nets $i]
            set x [expr {($left + $right) / 2.0}]
            set v [switch_track $net]
            lrect via2 [expr {$x - 0.1}] [expr {$v - 0.1}] [expr {$x + 0.1}] [expr {$v + 0.1}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    set first [lindex $columns 0 0]
    set last [lindex $columns end 0]

    # draw the analog tracks
    foreach net $::switch_downlinks {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [switch_downlink $net] $b]
    }
    lassign [dict get $spans vcm] a b
    dict set spans vcm [list [switch_link vcm] $b]
    dict for {net u} $exits {
        lassign [dict get $spans $net] a b
        dict set spans $net [list $a $u]
    }
    foreach net [concat $::switch_tracks [dict keys $::switch_shared]] {
        lassign [dict get $spans $net] a b
        lhwire metal3 [switch_track $net] [expr {$a - 0.25}] [expr {$b + 0.25}] 0.4
    }
    foreach {net other} $::switch_shared {
        lassign [dict get $spans $net] a b
        lassign [dict get $spans $other] c d
        if {$b + 0.5 + 0.21 > $c && $d + 0.5 + 0.21 > $a} {error "tracks $net and $other overlap"}
    }

    # run the gate stubs
    foreach column $columns {
        lassign $column u gate w nf
        set nmos_pads {}
        for {set g 0} {$g < $nf} {incr g} {
            lappend nmos_pads [expr {$u + ($g - ($nf - 1) / 2.0) * ($::nmos_l + 0.38)}]
        }
        set bus_y [dict get $bus $gate]
        set nmos_bottom [expr {-$w - 0.3}]
        if {$nf > 1} {
            set nmos_bottom [expr {-$w - 0.95}]
            lrect metal2 [expr {[lindex $nmos_pads 0] - 0.19}] $nmos_bottom [expr {[lindex $nmos_pads end] + 0.19}] [expr {$nmos_bottom + 0.3}]
        }
        foreach x $nmos_pads {
            lrect metal2 [expr {$x - 0.19}] $nmos_bottom [expr {$x + 0.19}] [expr {-$w - 0.1}]
        }
        vwire metal2 [tx $u] [expr {$bus_y - 0.2}] [ty $nmos_bottom] 0.38
        stack [tx $u] $bus_y 2 3
    }

    # tie the substrate
    set tap_left [expr {$first - 1.2}]
    set tap_right [expr {$last + 1.2}]
    lrect hvpsd $tap_left -10.5 $tap_right -9.5
    lrect hvpsc [expr {$tap_left + 0.07}] -10.43 [expr {$tap_right - 0.07}] -9.57
    lrect metal1 $tap_left -10.43 $tap_right -9.57
    set substrate_y [dict get $bus vssa]
    for {set i 1} {$i < [llength $columns]} {incr i 2} {
        set x [expr {([lindex $columns $i-1 0] + [lindex $columns $i 0]) / 2.0}]
        lstack $x -10.0 1 2
        vwire metal2 [tx $x] [expr {$substrate_y - 0.2}] [ty -10.0] 0.3
        stack [tx $x] $substrate_y 2 3
    }

    # link the lines over the band to the bus
    set plate1 [expr {[switch_downlink [lindex $::switch_downlinks 0]] - 0.7}]
    set plate2 [expr {[switch_downlink [lindex $::switch_downlinks end]] + 0.7}]
    foreach net $::switch_plines {
        set v [switch_pline $net]
        set link_u [switch_link $net]
        lhwire metal3 $v [expr {$link_u - 0.25}] $plate2 0.4
        lstack $link_u $v 3 4
        set bus_y [dict get $bus $net]
        stack [tx $link_u] $bus_y 3 4
        vwire metal4 [tx $link_u] $bus_y [ty $v] 0.4
    }
    set link_u [switch_link vcm]
    set bus_y [dict get $bus vcm]
    stack [tx $link_u] $bus_y 3 4
    lstack $link_u [switch_track vcm] 3 4
    vwire metal4 [tx $link_u] $bus_y [ty [switch_track vcm]] 0.4

    # drop the down-links from the array
    # A vssa plate on Metal4 under them takes the array's ring to the vssa line.
    lrect metal4 $plate1 [expr {[switch_pline vssa] - 0.45}] $plate2 [expr {[switch_pline vssa] + 0.45}]
    lstack [expr {($plate1 + $plate2) / 2.0}] [switch_pline vssa] 3 4
    foreach net $::switch_downlinks {
        set down_u [switch_downlink $net]
        set v [switch_track $net]
        lstack $down_u $v 3 5
        vwire metal5 [tx $down_u] [ty $v] [dict get $tops $net] 0.6
    }
}

# Network segments in order (R1 R2 R2 R1 R1 R2 R2 R1, one centroid):
# name, top net, bottom net
set network_segments {
    r1a outp r1ab
    r2a mid  r2ab
    r2b r2bc r2ab
    r1b r1bc r1ab
    r1c r1bc r1cd
    r2c r2bc r2cd
    r2d outn r2cd
    r1d mid  r1cd
}
set network_pitch 2.0
set network_length 48.5

# Track levels over the heads and under them
set network_levels {r1bc 0 r2bc 1 outp 2 outn 2 mid 3 r1ab -1 r1cd -1 r2ab -2 r2cd -2}

proc network_head {} {
    return [expr {$::network_length / 2.0 + 0.28}]
}

proc network_y {net} {
    set level [dict get $::network_levels $net]
    set head [network_head]
    if {$level >= 0} {
        return [expr {$::network_y + $head + 1.2 + 0.9 * $level}]
    }
    return [expr {$::network_y - $head - 0.3 + 0.9 * $level}]
}

proc network_x {position} {
    return [expr {$::core_width / 2.0 + ($position - 3.5) * $::network_pitch}]
}

# Draw the network on the core's axis, a dummy at each end
proc network {} {
    set cell [generator rppd w 1 l $::network_length bar 0 guard 0]
    set head [network_head]
    set y0 $::network_y
    set spans [dict create]
    set position -1
    foreach {name top bottom} [concat {dummy1 - -} $::network_segments {dummy2 - -}] {
        set x [network_x $position]
        place $cell x$name $x $y0 0
        incr position
        if {$top eq "-"} {
            # tie the dummy to the substrate
            vwire metal2 $x [expr {$y0 - $head - 3.8}] [expr {$y0 + $head}] 0.4
            stack $x [expr {$y0 - $head - 3.5}] 1 2
            continue
        }
        foreach {net sign} [list $top 1 $bottom -1] {
            set y [network_y $net]
            vwire metal2 $x [expr {$y0 + $sign * $head}] [expr {$y + $sign * 0.2}] 0.4
            stack $x $y 2 3
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        hwire metal3 [network_y $net] [expr {$a - 0.2}] [expr {$b + 0.2}] 0.4
    }

    # tie the substrate
    set x1 [expr {[network_x -1] - 0.6}]
    set x2 [expr {[network_x 8] + 0.6}]
    set y [expr {$y0 - $head - 3.5}]
    rect hvpsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y - 0.43}] [expr {$x2 - 0.07}] [expr {$y + 0.43}]
    rect metal1 $x1 [expr {$y - 0.43}] $x2 [expr {$y + 0.43}]
    return $spans
}

# Floor plan, from the bottom: the single-to-differential op-amps upside
# down with the network between them, the control and bias bus, both
# switch blocks with their op-amps, and the capacitor array

if {[catch {

set bus_nets {vbcp vbcn vbp vbn en3b en3 en2b en2 en1b en1 resetb reset
              integrateb integrate vdda vcm vssa}
set bias_nets {vbn vbcn vbp vbcp vdda vssa}

load core -silent
snap internal
addpath $outdir
say "reading the op-amp cells"
set ota [opamp_cell ota_n]
set s2d [opamp_cell opamp_s2d]

set core_width [expr {2 * $array_x + $unit_columns * $unit_pitch_x - 0.6}]

# place the op-amp columns, the integrator's beyond its switch block's
# n-well and a bias channel
set block_right [expr {[lindex [switch_column_u] end] + 1.2 + 0.62 + 1.5}]
set ota_x [expr {$block_right + 1.0 + 0.9 * 6}]
set s2d_x [expr {$core_width / 2.0 - 12.0 - [dict get $s2d width]}]

# order the switch tracks
# The top three run on under the op-amp to its pins. The one bound for the
# leftmost pin lies on top, so no stub crosses another track.
set ota_pins {}
foreach {net pin} {vcm inp sum inn out out} {
    lappend ota_pins [list $net [lindex [dict get $ota pins $pin] 1]]
}
set runs {}
foreach item [lsort -real -decreasing -index 1 $ota_pins] {lappend runs [lindex $item 0]}
set switch_tracks [concat {pd park bank3 bank2 bank1 bank0} $runs]
set switch_downlinks {}
foreach net $switch_tracks {
    if {$net ne "sum"} {lappend switch_downlinks $net}
}
set side_out [switch_downlink out]
set side_vcm [switch_downlink vcm]

# stack the rows
set s2d_top [expr {3.0 + [dict get $s2d height]}]
set channel_low [expr {$s2d_top + 1.0}]
set channel_high [expr {$s2d_top + 1.9}]
set channel_feed [expr {$s2d_top + 2.8}]
set bus [dict create]
set y [expr {$s2d_top + 4.2}]
foreach net $bus_nets {
    if {$net in {vdda vssa}} {set y [expr {$y + 0.3}]}
    dict set bus $net $y
    set y [expr {$y + ($net in {vdda vssa} ? 1.2 : 0.9)}]
}
set block_y [expr {[dict get $bus vssa] + 11.5}]
set ota_y [expr {$block_y + 9.0}]
set array_y [expr {$ota_y + [dict get $ota height] + 4.0}]
set side_start [expr {$block_y + 31.0}]
set network_y [expr {$channel_low - [network_head] - 1.2 - 1.8}]
set core_height [expr {$array_y + $unit_rows * $unit_pitch_y - 2.6 + 3.3}]

say "drawing the core, [format %.1f $core_width] by [format %.1f $core_height] um"
box values 0 0 0 0

# draw the bus
foreach net $bus_nets {
    set width [expr {$net in {vdda vssa} ? 1.0 : 0.4}]
    hwire metal3 [dict get $bus $net] 0 $core_width $width
}

# draw the array
say "drawing the capacitor array"
set reach [cap_array]

# draw both integrators
set jog_names {pd park bank3 bank2 bank1 bank0}
set jog_keys {pd AP A3 A2 A1 A0}
foreach {integrator facing} {active 1 replica -1} {
    say "drawing the $integrator integrator"
    set origin_x [expr {$facing > 0 ? 0.0 : $core_width}]
    set origin_y $block_y
    set side $facing

    # place the op-amp
    set x [tx $ota_x]
    place ota_n x${integrator}_amp $x $ota_y [expr {$side > 0 ? "0" : "h"}]
    set exits [dict create]
    foreach {net pinname} {vcm inp sum inn out out} {
        lassign [opamp_pin $ota $pinname $x $ota_y $side 1] layer px py
        set u [expr {$ota_x + [lindex [dict get $ota pins $pinname] 1]}]
        dict set exits $net $u
        lvwire metal3 $u [switch_track $net] [expr {$py - $block_y + 0.2}] 0.4
    }
    dict set exits out [expr {[dict get $exits out] + 2.0}]

    # jog the down-links to the side buses
    set tops [dict create]
    set level 0
    foreach net $jog_names {
        dict set tops $net [expr {$side_start + 0.6 + 1.2 * $level}]
        incr level
    }
    dict set tops out $side_start
    dict set tops vcm $side_start
    switch_block x${integrator} $bus $tops $exits

    foreach net $jog_names key $jog_keys {
        set y [dict get $tops $net]
        set u [switch_downlink $net]
        if {$net eq "pd"} {
            lhwire metal5 [expr {$y - $block_y}] 0 [expr {$u + 0.3}] 0.6
            continue
        }
        set bus_u [dict get $side_bus $key]
        lhwire metal5 [expr {$y - $block_y}] $bus_u [expr {$u + 0.3}] 0.6
        lstack $bus_u [expr {$y - $block_y}] 5 6
        if {$side < 0} {set key R[string index $key 1]}
        lvwire metal6 $bus_u [expr {$y - $block_y - 0.95}] [expr {[dict get $reach $key] + 1.0 - $block_y}] 2.0
    }
    foreach net {out vcm} {
        lstack [switch_downlink $net] [expr {$side_start - $block_y}] 3 5
    }

    # tie the array's vssa ring
    set ring_v [expr {$side_start - $block_y}]
    lvwire metal3 $side_ground $ring_v [expr {$array_y - 2.2 - $block_y}] 0.6
    lstack $side_ground $ring_v 3 4
    set plate_v [switch_pline vssa]
    lvwire metal4 $side_ground [expr {$plate_v - 0.45}] $ring_v 0.5
    lrect metal4 [expr {[switch_downlink vcm] + 0.5}] [expr {$plate_v - 0.45}] [expr {$side_ground + 0.25}] [expr {$plate_v + 0.45}]

    # feed the op-amp's bias
    set index 0
    foreach net $bias_nets {
        set u [expr {$ota_x - 1.0 - 0.9 * $index}]
        lassign [opamp_pin $ota $net $x $ota_y $side 1] layer px py
        stack [tx $u] [dict get $bus $net] 3 4
        stack [tx $u] $py 2 4
        vwire metal4 [tx $u] [dict get $bus $net] $py 0.4
        hwire metal2 $py [tx $u] $px 0.4
        incr index
    }
}

# draw the single-to-differential stage
say "drawing the single-to-differential stage"
set spans [network]
foreach {role facing} {follow 1 invert -1} {
    set origin_x [expr {$facing > 0 ? 0.0 : $core_width}]
    set origin_y 0.0
    set side $facing
    set x [tx $s2d_x]
    place opamp_s2d x${role} $x $s2d_top [expr {$side > 0 ? "v" : "180"}]
    foreach net {inp inn out} {
        set pin_u($net) [expr {$s2d_x + [lindex [dict get $s2d pins $net] 1]}]
    }

    # join the output to the network
    set output [expr {$side > 0 ? "outp" : "outn"}]
    set network_u [expr {$side * ([lindex [dict get $spans $output] 0] - $origin_x)}]
    lvwire metal3 $pin_u(out) [expr {$s2d_top - 0.2}] [expr {$channel_low + 0.2}] 0.4
    lhwire metal3 $channel_low [expr {$pin_u(out) - 0.2}] [expr {$network_u + 0.2}] 0.4

    # close the feedback
    lvwire metal3 $pin_u(inn) [expr {$s2d_top - 0.2}] [expr {$channel_high + 0.2}] 0.4
    if {$side > 0} {
        lvwire metal3 $pin_u(out) [expr {$channel_low + 0.2}] [expr {$channel_high + 0.2}] 0.4
        lhwire metal3 $channel_high [expr {$pin_u(inn) - 0.2}] [expr {$pin_u(out) + 0.2}] 0.4
    } else {
        set mid_u [expr {$side * ([lindex [dict get $spans mid] 1] - $origin_x)}]
        lhwire metal3 $channel_high [expr {$pin_u(inn) - 0.2}] [expr {$mid_u + 0.2}] 0.4
    }

    # bring the output to the edge
    set port_u [expr {$side * ([network_x [expr {$side > 0 ? -1 : 8}]] - $origin_x) - 1.6}]
    lstack $port_u $channel_low 3 4
    lvwire metal4 $port_u 0 $channel_low 0.6
    pin $output metal4 [expr {[tx $port_u] - 0.3}] 0 [expr {[tx $port_u] + 0.3}] 0.6

    # feed the integrator output
    set feed_u [expr {$ota_x + [lindex [dict get $ota pins out] 1] + 2.0}]
    lstack $feed_u [expr {[switch_track out] + $block_y}] 3 4
    lvwire metal4 $feed_u $channel_feed [expr {[switch_track out] + $block_y}] 0.4
    lstack $feed_u $channel_feed 3 4
    lhwire metal3 $channel_feed [expr {$pin_u(inp) - 0.2}] [expr {$feed_u + 0.2}] 0.4
    lstack $pin_u(inp) $channel_feed 3 4
    lvwire metal4 $pin_u(inp) $s2d_top $channel_feed 0.4
    lstack $pin_u(inp) [expr {$s2d_top + 0.2}] 3 4

    # feed the bias down the op-amp's outer edge
    set index 0
    foreach net $bias_nets {
        set u [expr {$s2d_x - 1.0 - 0.9 * $index}]
        lassign [opamp_pin $s2d $net $x $s2d_top $side -1] layer px py
        stack [tx $u] [dict get $bus $net] 3 4
        stack [tx $u] $py 2 4
        vwire metal4 [tx $u] $py [dict get $bus $net] 0.4
        hwire metal2 $py [tx $u] $px 0.4
        incr index
    }
}

# label the ports
foreach net $bus_nets {
    set y [dict get $bus $net]
    set half [expr {$net in {vdda vssa} ? 0.5 : 0.2}]
    pin $net metal3 0 [expr {$y - $half}] 0.6 [expr {$y + $half}]
}
set y [dict get $tops pd]
pin pd_lit metal5 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
pin pd_dark metal5 [expr {$core_width - 0.6}] [expr {$y - 0.3}] $core_width [expr {$y + 0.3}]

# write the GDS
file mkdir $outdir
select top cell
set gds [file join $outdir core.gds]
gds write $gds
if {![file exists $gds]} {error "$gds was not written"}
say "wrote $gds"

} message]} {
    puts stderr "core: $message"
    exit 1
}
exit 0
