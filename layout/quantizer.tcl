# Window quantizer layout

set build [file normalize build/layout]
file mkdir $build
file delete -force $build/ms_quantizer.raw.gds
random seed 1

# Painting

# Metal2 stays inside the device cells, Metal3 runs mostly vertical and Metal4 horizontal, Metal5 carries
# the supplies and TopMetal1 only the capacitor's top plate.

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw an orthogonal path through the points, each end squared off by half the width
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Put a cut between metal LEVEL and the one above, with pads on the metals listed
proc via {level x y {metals {lower upper}}} {
    foreach metal $metals {
        pad metal[expr {$metal eq "lower" ? $level : $level + 1}] $x $y 0.3
    }
    pad via$level $x $y 0.2
}

# Stack cuts from metal FROM up to metal TO, with pads that meet the minimum area
proc stack {x y from to} {
    pad metal$from $x $y 0.3
    for {set level $from} {$level < $to} {incr level} {
        pad metal[expr {$level + 1}] $x $y 0.4
        pad via$level $x $y 0.2
    }
}

# Land on a device's own Metal2 (a strip, a gate pad or a resistor head) from Metal3
proc contact {x y} {
    via 2 $x $y {upper}
}

proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    select area label
    port make
    select clear
}

# Devices, each placed by the lower left corner of its guard ring's centre line

proc place {type name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args
}

proc mos {type name x y w l} {
    place $type $name $x $y w $w l $l nf 1 m 1 guard 1
    set ::device($name) [list $x $y $w $l]
}

proc row {type names x y w l} {
    foreach name $names {
        mos $type $name $x $y $w $l
        set x [expr {$x + $l + 1.4}]
    }
}

proc left {name} {
    lassign $::device($name) x y w l
    return [expr {$x + 0.51}]
}

proc right {name} {
    lassign $::device($name) x y w l
    return [expr {$x + $l + 0.89}]
}

proc middle {name} {
    lassign $::device($name) x y w l
    return [expr {$y + ($w + 1.18) / 2.0}]
}

proc gate {name} {
    lassign $::device($name) x y w l
    return [expr {$x + ($l + 1.4) / 2.0}]
}

proc top {name} {
    lassign $::device($name) x y w l
    return [expr {$y + $w + 0.81}]
}

proc bottom {name} {
    lassign $::device($name) x y w l
    return [expr {$y + 0.37}]
}

proc edge {name side} {
    lassign $::device($name) x y w l
    return [expr {$side eq "left" ? $x : $x + $l + 1.4}]
}

# Lengthen both gate pads of a short device outwards, which meets the Metal2 minimum area
proc widen {name} {
    lassign $::device($name) x y w l
    set xg [gate $name]
    rect metal2 [expr {$xg - 0.115}] [expr {$y - 0.115}] [expr {$xg + 0.115}] [expr {$y + 0.515}]
    rect metal2 [expr {$xg - 0.115}] [expr {$y + $w + 0.665}] [expr {$xg + 0.115}] [expr {$y + $w + 1.295}]
}

# Join a supply-side strip to the guard ring beside it with Metal1
proc bridge {name side} {
    lassign $::device($name) x y w l
    set x2 [expr {$side eq "left" ? $x + 0.4 : $x + $l + 1.0}]
    rect metal1 [edge $name $side] [expr {$y + 0.8}] $x2 [expr {$y + $w + 0.38}]
}

# Drop from a terminal (a strip at height Y, or a gate pad) on Metal3 to a Metal4 track
proc drop {x y track} {
    contact $x $y
    path metal3 0.2 [list $x $y $x $track]
    via 3 $x $track
}

# Tie a guard ring at the end of a row up to Metal5
proc tie {name side} {
    set x [expr {[edge $name $side] + ($side eq "left" ? -0.1 : 0.1)}]
    stack $x [middle $name] 1 5
    return [list $x [middle $name]]
}

# Transmission-gate mux, four taps to one output: cell ms_mux4

proc mux {} {
    box values 0 0 0 0
    set gates {{X0B X0} {X0 X0B} {X0B X0} {X0 X0B} {X1B X1} {X1 X1B}}
    set sides {{IN0 A} {IN1 A} {IN2 B} {IN3 B} {A T} {B T}}
    set tracks {IN0 3.0 IN1 3.6 IN2 4.2 IN3 4.8 A 5.4 B 6.0 T 6.6}
    set low {X0B -0.8 X0 -1.4 X1B -2.0 X1 -2.6}
    set high {X0 10.4 X0B 11.0 X1 11.6 X1B 12.2}

    # place the NMOS row and the PMOS row, one gate of each a column
    for {set i 0} {$i < 6} {incr i} {
        mos sg13_hv_nmos n$i [expr {1.85 * $i}] 0 1 0.45
        mos sg13_hv_pmos p$i [expr {1.85 * $i}] 7.4 1 0.45
        widen n$i
        widen p$i
    }

    # join each NMOS strip to the PMOS strip above it and to its track
    foreach {net} {IN0 IN1 IN2 IN3 A B T} { set span($net) {} }
    for {set i 0} {$i < 6} {incr i} {
        foreach side {left right} net [lindex $sides $i] {
            set x [$side n$i]
            contact $x [middle n$i]
            contact $x [middle p$i]
            path metal3 0.2 [list $x [middle n$i] $x [middle p$i]]
            via 3 $x [dict get $tracks $net]
            lappend span($net) $x
        }
    }

    # run the tracks, the inputs to the left edge and the output to the right
    foreach {net y} $tracks {
        set xs [lsort -real $span($net)]
        set x1 [expr {[string match IN* $net] ? -1.0 : [lindex $xs 0]}]
        set x2 [expr {$net eq "T" ? 12.5 : [lindex $xs end]}]
        path metal4 0.3 [list $x1 $y $x2 $y]
    }

    # drop the gates to the select buses, NMOS below and PMOS above
    for {set i 0} {$i < 6} {incr i} {
        lassign [lindex $gates $i] nselect pselect
        drop [gate n$i] [bottom n$i] [dict get $low $nselect]
        drop [gate p$i] [top p$i] [dict get $high $pselect]
    }
    foreach {net y} [concat $low $high] {
        path metal4 0.3 [list [gate n[expr {[string match X1* $net] ? 4 : 0}]] $y 12.5 $y]
    }

    # tie the rings, NMOS at the left end and PMOS at the right
    tie n0 left
    tie p5 right
}

# Ladder, reference resistor, reference amplifier and mirrors: cell ms_ladder

proc ladder {} {
    load ms_ladder
    box values 0 0 0 0

    # reference resistor in two halves of 15 segments with a dummy at each end, ladder column between
    set height 207.58
    set xc 45.36
    set xm 98.0
    set east [expr {$xm + 21.5}]
    place rppd rref_left 0 0 w 2 l 205.6 m 1 nx 17 bar 0 guard 1
    place rppd rref_right [expr {$xc + 2.56}] 0 w 2 l 205.6 m 1 nx 17 bar 0 guard 1
    place rppd units [expr {$xc - 1.56}] 26.01 w 2 l 1.6 m 52 nx 1 bar 0 guard 1
    set low 0.75
    set high 206.83
    for {set i 0} {$i < 17} {incr i} {
        set xl($i) [expr {1.56 + 2.48 * $i}]
        set xr($i) [expr {$xc + 4.12 + 2.48 * $i}]
    }

    # tie the dummy segments to the ring
    foreach x [list $xl(0) $xl(16) $xr(0) $xr(16)] {
        rect metal1 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.7
        rect metal1 [expr {$x - 0.5}] [expr {$height - 0.7}] [expr {$x + 0.5}] $height
    }

    # chain the segments, bottom and top heads in turn, and the halves below the column
    for {set k 1} {$k < 15} {incr k} {
        set y [expr {$k % 2 ? $low : $high}]
        rect metal1 $xl($k) [expr {$y - 0.145}] $xl([expr {$k + 1}]) [expr {$y + 0.145}]
        set y [expr {$k % 2 ? $high : $low}]
        rect metal1 $xr($k) [expr {$y - 0.145}] $xr([expr {$k + 1}]) [expr {$y + 0.145}]
    }
    contact $xl(15) $low
    contact $xr(1) $low
    path metal3 0.3 [list $xl(15) $low $xr(1) $low]
    rect metal1 [expr {$xr(15) - 0.5}] [expr {$height - 0.7}] [expr {$xr(15) + 0.5}] $height

    # chain the ladder units: rows 2 to 25 the lower side, 26 to 49 the upper, two dummies at each end
    for {set j 0} {$j < 52} {incr j} {
        set yc($j) [expr {27.8 + 2.98 * $j}]
    }
    for {set j 2} {$j < 49} {incr j} {
        rect metal1 [expr {$xc - 0.98}] [expr {$yc($j) + 0.895}] [expr {$xc + 0.98}] [expr {$yc([expr {$j + 1}]) - 0.895}]
    }
    foreach j {0 1 50 51} {
        foreach head {-1.04 1.04} {
            set y [expr {$yc($j) + $head}]
            rect metal1 [expr {$xc - 1.56}] [expr {$y - 0.145}] [expr {$xc - 0.8}] [expr {$y + 0.145}]
        }
    }
    set tap(VMID) [expr {$yc(25) + 1.04}]
    foreach k {5 6 8 10 12 16 20} {
        set tap(U$k) [expr {$yc([expr {25 + $k}]) + 1.04}]
        set tap(L$k) [expr {$yc([expr {25 - $k}]) + 1.04}]
    }
    set tap(U24) [expr {$yc(49) + 1.04}]
    set tap(L24) [expr {$yc(2) - 1.04}]

    # place the NMOS mirror, MN1 and MN2 halves stacked A B B A under the column
    set x0 [expr {$xc - 20.7}]
    set drain_line [expr {$xc - 0.86}]
    set diode_line [expr {$xc + 0.84}]
    set names {mn1a mn2a mn2b mn1b}
    for {set i 0} {$i < 4} {incr i} {
        mos sg13_hv_nmos [lindex $names $i] $x0 [expr {-15.72 + 3.18 * $i}] 2 40
        bridge [lindex $names $i] right
    }
    foreach name {mn2a mn2b} { contact [left $name] [middle $name] }
    path metal3 0.3 [list [left mn2a] [middle mn2a] [left mn2b] [middle mn2b]]
    via 3 [left mn2b] [middle mn2b]
    path metal4 0.3 [list [left mn2b] [middle mn2b] $drain_line [middle mn2b] $drain_line $tap(L24)]
    via 3 $drain_line $tap(L24)
    foreach name $names { contact [gate $name] [top $name] }
    path metal3 0.3 [list $xc [middle mn1a] $xc [top mn1b]]
    foreach name {mn1a mn1b} {
        contact [left $name] [middle $name]
        path metal3 0.3 [list [left $name] [middle $name] $diode_line [middle $name]]
    }
    via 3 $diode_line [middle mn1b]
    set vss [tie mn2b right]
    path metal5 1.0 [list {*}$vss [lindex $vss 0] 0]

    # place the PMOS mirror above the column, MP1 MP2 MP3 halves A B C C B A
    set y0 210.58
    row sg13_hv_pmos {mp1a mp2a mp3a mp3b mp2b mp1b} [expr {$xc - 28.2}] $y0 4.5 8
    set pd [top mp1a]
    foreach name {mp1a mp2a mp3a mp3b mp2b mp1b} {
        bridge $name right
        contact [gate $name] $pd
    }
    path metal3 0.3 [list 1.01 $pd [gate mp1b] $pd]
    foreach name {mp1a mp1b} {
        contact [left $name] [middle $name]
        path metal3 0.2 [list [left $name] [middle $name] [left $name] [top $name]]
    }
    foreach name {mp2a mp2b} { drop [left $name] [middle $name] 209.1 }
    foreach name {mp3a mp3b} { drop [left $name] [middle $name] 208.5 }
    path metal4 0.3 [list [left mp2a] 209.1 [left mp2b] 209.1]
    path metal4 0.3 [list [left mp3a] 208.5 $diode_line 208.5 $diode_line [middle mn1b]]
    via 3 $drain_line 209.1
    path metal3 0.3 [list $drain_line 209.1 $drain_line $tap(U24)]
    set vdd [tie mp1b right]
    path metal5 1.0 [list {*}$vdd 89.5 [lindex $vdd 1] 89.5 250]

    # place the follower MF at the top left, over the first reference segment
    place sg13_hv_nmos mf 0.5 $y0 w 10 l 2 nf 2 m 1 guard 1
    contact 1.01 $pd
    contact 5.77 $pd
    contact 3.39 211.5
    contact 3.39 $high
    path metal3 0.3 [list 3.39 211.5 3.39 $high]
    contact 2.2 221.39
    contact 4.58 221.39
    path metal3 0.3 [list 2.2 221.39 7.5 221.39 7.5 234.46]
    via 3 7.5 234.46
    stack 0.4 216.17 1 5
    path metal5 1.0 [list 0.4 216.17 0.4 [expr {$height + 0.05}]]

    # place the amplifier rows: tail mirror, input pair, load mirror, bias mirror
    set y1 224.5
    row sg13_hv_nmos {ma2a ma3a ma3b ma2b} 10.5 $y1 1 8
    row sg13_hv_nmos {ma4a ma5a ma5b ma4b} 22.5 230.68 2 2
    row sg13_hv_pmos {ma6a ma7a ma7b ma6b} 18.5 237.86 1 4
    row sg13_hv_pmos {mba mbb ma1 mbc mbd} 15.8 244.04 2 4
    foreach name {ma2a ma3a ma3b ma2b ma6a ma7a ma7b ma6b mba mbb ma1 mbc mbd} {
        bridge $name left
    }

    # route the tail mirror and the input pair through the first channel
    set nb 227.28
    set ot 227.88
    set vmid 228.48
    set fb 229.08
    foreach name {ma2a ma2b} {
        drop [right $name] [middle $name] $nb
    }
    foreach name {ma3a ma3b} {
        drop [right $name] [middle $name] $ot
    }
    foreach name {ma2a ma3a ma3b ma2b} {
        drop [gate $name] [top $name] $nb
    }
    foreach name {ma4a ma5a ma5b ma4b} {
        drop [left $name] [middle $name] $ot
    }
    foreach name {ma4a ma4b} { drop [gate $name] [bottom $name] $vmid }
    foreach name {ma5a ma5b} { drop [gate $name] [bottom $name] $fb }
    path metal4 0.3 [list 9.0 $nb [right ma2b] $nb]
    path metal4 0.3 [list [right ma3a] $ot [left ma4a] $ot [right ma3b] $ot]
    path metal4 0.3 [list -2.0 $vmid [gate ma4b] $vmid]
    path metal4 0.3 [list 2.0 $fb [gate ma5b] $fb]
    via 3 9.0 $nb

    # route the outputs of the pair and the load mirror through the second channel
    set og 234.46
    set om 235.06
    foreach name {ma4a ma4b} {
        contact [right $name] [middle $name]
        path metal3 0.2 [list [right $name] [middle $name] [right $name] $om]
        via 3 [right $name] $om
    }
    foreach name {ma5a ma5b} {
        contact [right $name] [middle $name]
        path metal3 0.2 [list [right $name] [middle $name] [right $name] $og]
        via 3 [right $name] $og
    }
    foreach name {ma6a ma6b} { drop [right $name] [middle $name] $om }
    foreach name {ma7a ma7b} { drop [right $name] [middle $name] $og }
    foreach name {ma6a ma7a ma7b ma6b} { drop [gate $name] [bottom $name] $om }
    path metal4 0.3 [list [gate ma6a] $om [right ma6b] $om]
    path metal4 0.3 [list 7.5 $og 55.6 $og]

    # route the bias mirror: diode drains up to the gate line, MA1 down to the third channel
    set nb2 240.64
    foreach name {mba mbb ma1 mbc mbd} {
        contact [gate $name] [top $name]
    }
    path metal3 0.3 [list [gate mba] [top mba] $east [top mba]]
    foreach name {mba mbb mbc mbd} {
        contact [right $name] [middle $name]
        path metal3 0.2 [list [right $name] [middle $name] [right $name] [top $name]]
    }
    drop [right ma1] [middle ma1] $nb2
    path metal4 0.3 [list 9.0 $nb2 [right ma1] $nb2]
    via 3 9.0 $nb2
    path metal3 0.3 [list 9.0 $nb 9.0 $nb2]

    # tie the amplifier rings: NMOS to VSS on the left, PMOS to the VDDH rail
    foreach name {ma2a ma4a} {
        set point [tie $name left]
        path metal5 0.6 [list {*}$point 9.6 [lindex $point 1]]
    }
    path metal5 1.0 [list 9.6 [middle ma4a] 9.6 [expr {$height + 0.05}]]
    foreach name {ma6a mba} {
        set point [tie $name left]
        path metal5 0.6 [list {*}$point [lindex $point 0] 250]
    }

    # place the compensation capacitor, top plate to OG through TopVia1 beside it
    place cap_cmim cc 60 219 w 25 l 25
    rect metal6 56.18 [expr {$og - 0.82}] 61.8 [expr {$og + 0.82}]
    rect metal5 55.3 [expr {$og - 0.5}] 57.7 [expr {$og + 0.5}]
    pad via5 57.0 $og 0.62
    pad metal4 55.6 $og 0.4
    pad via4 55.6 $og 0.2
    rect metal5 61 [expr {$height - 0.45}] 63 219.5

    # tap the ladder: VMID to the left edge, the thresholds to the muxes on the right
    contact $xc $tap(VMID)
    path metal3 0.3 [list $xc $tap(VMID) -2.0 $tap(VMID)]
    via 3 -2.0 $tap(VMID)
    path metal4 0.3 [list -2.0 $tap(VMID) -2.0 $vmid]
    set muxes {
        tup 150 {U12 U16 U20 U24} {US0 US0B US1 US1B}
        tsp 122 {U5 U6 U8 U10} {SS0 SS0B SS1 SS1B}
        tsn 80 {L5 L6 L8 L10} {SS0 SS0B SS1 SS1B}
        tun 45 {L12 L16 L20 L24} {US0 US0B US1 US1B}
    }
    set jogs [list [expr {$xm - 5.0}] [expr {$xm - 5.8}] [expr {$xm - 4.2}] [expr {$xm - 3.4}]]
    set trunk {}
    foreach select {SS0 SS0B SS1 SS1B US0 US0B US1 US1B} k {0 1 2 3 4 5 6 7} {
        lappend trunk $select [expr {$xm + 12.6 + 0.6 * $k}]
    }
    foreach {name y0 taps selects} $muxes {
        box values [um $xm] [um $y0] [um $xm] [um $y0]
        getcell ms_mux4 child 0 0
        identify $name
        foreach net $taps jog $jogs k {0 1 2 3} {
            set y $tap($net)
            set yin [expr {$y0 + 3.0 + 0.6 * $k}]
            set x [expr {$net in {U24 L24} ? $drain_line : $xc}]
            contact $xc $y
            path metal3 0.3 [list $x $y $jog $y $jog $yin]
            via 3 $jog $yin
            path metal4 0.3 [list $jog $yin [expr {$xm - 1.0}] $yin]
        }
        foreach select $selects local {X0 X0B X1 X1B} low {-1.4 -0.8 -2.6 -2.0} high {10.4 11.0 11.6 12.2} {
            set x [dict get $trunk $select]
            foreach y [list $low $high] {
                path metal4 0.3 [list [expr {$xm + 12.5}] [expr {$y0 + $y}] $x [expr {$y0 + $y}]]
                via 3 $x [expr {$y0 + $y}]
            }
        }
        set out [string toupper $name]
        path metal4 0.3 [list [expr {$xm + 12.5}] [expr {$y0 + 6.6}] $east [expr {$y0 + 6.6}]]
        pin $out metal4 [expr {$east - 0.1}] [expr {$y0 + 6.6}]
        path metal5 0.6 [list [expr {$xm - 0.1}] [expr {$y0 + 1.09}] [expr {$xm - 2.0}] [expr {$y0 + 1.09}]]
        path metal5 0.6 [list [expr {$xm + 11.2}] [expr {$y0 + 8.49}] [expr {$east - 1.5}] [expr {$y0 + 8.49}]]
    }
    foreach {net x} $trunk {
        path metal3 0.3 [list $x 40.0 $x 162.5]
        pin $net metal3 $x 40.2
    }

    # run the supplies: VSS along both ends of the resistor block, VDDH along the top
    path metal5 1.0 [list -3.0 0 [expr {$xm - 2.0}] 0 [expr {$xm - 2.0}] 165.0]
    path metal5 1.0 [list 0 [expr {$height + 0.05}] [expr {$xr(16) + 1.56}] [expr {$height + 0.05}]]
    foreach i {2 6 10 13} {
        foreach x [list [expr {$xl($i) + 1.24}] [expr {$xr($i) + 1.24}]] {
            stack $x -0.05 1 5
            stack $x [expr {$height + 0.05}] 1 5
        }
    }
    path metal5 2.0 [list 10.0 250.5 [expr {$east - 0.5}] 250.5]
    path metal5 1.0 [list [expr {$east - 1.5}] 40.0 [expr {$east - 1.5}] 250.5]

    # label the ports
    pin VSS metal5 -2.8 0
    pin VDDH metal5 [expr {$east - 0.7}] 250.5
    pin IP_Q metal3 [expr {$east - 0.2}] [top mba]
    pin VMID metal3 -1.9 $tap(VMID)
    pin RTOP metal3 3.39 209.0
    pin FB metal4 2.1 $fb
}

# Quantizer top: the ladder and four comparator slots, cell ms_quantizer

# Each slot is 120 um by 60 um with its lower left corner at (130, y). Its nets reach the slot's left edge
# at the heights in entry, and OUT leaves the right edge 30 um up. The comparator is not drawn yet: its own
# procedure will place one cell in each slot, and until then the slots stay empty.
set slots {xup 189 UP TUP xsp 126 SP TSP xsn 63 SN TSN xun 0 UN TUN}
set entry {INP 48 INM 44 PBIAS 36 STROBE 28 STROBEB 24}

proc quantizer {} {
    global slots entry build
    load ms_quantizer
    box values 0 0 0 0
    getcell ms_ladder child 0 0
    identify xladder

    # join RTOP to FB over the follower on Metal5, outside the ladder cell, so a bench can open the loop
    stack 3.39 209.0 3 5
    stack 2.1 229.08 4 5
    path metal5 0.6 {2.1 229.08 2.1 209.0 3.39 209.0}

    # run the shared nets down the channel between the ladder and the slots
    set trunk {IP_Q 125.2 ELEC 126.0 STROBE 126.8 STROBEB 127.6}
    path metal3 0.3 [list 119.4 246.85 125.2 246.85]
    foreach {net x} $trunk {
        path metal3 0.3 [list $x 20.0 $x 252.0]
    }

    # bring each threshold and the shared nets to the left edge of its slot
    set file [open $build/ms_quantizer.slots w]
    set taps {TUP 156.6 TSP 128.6 TSN 86.6 TUN 51.6}
    set jogs {TUP 121.5 TSP 122.3 TSN 123.1 TUN 123.9}
    foreach {name y0 out tap} $slots {
        puts $file "$name 130 $y0 250 [expr {$y0 + 60}]"
        set pins [expr {$out in {UP SP} ? "INP ELEC INM $tap" : "INP $tap INM ELEC"}]
        foreach {pin net} [concat $pins {PBIAS IP_Q STROBE STROBE STROBEB STROBEB}] {
            set y [expr {$y0 + [dict get $entry $pin]}]
            if {$net eq $tap} {
                set x [dict get $jogs $tap]
                path metal4 0.3 [list 119.4 [dict get $taps $tap] $x [dict get $taps $tap]]
                via 3 $x [dict get $taps $tap]
                path metal3 0.3 [list $x [dict get $taps $tap] $x $y]
            } else {
                set x [dict get $trunk $net]
            }
            via 3 $x $y
            path metal4 0.3 [list $x $y 130.0 $y]
        }
        path metal4 0.3 [list 250.0 [expr {$y0 + 30}] 256.0 [expr {$y0 + 30}]]
        pin $out metal4 255.9 [expr {$y0 + 30}]
    }
    close $file

    # extend the supplies over the slots: VDDH along the top, VSS along the bottom, VDDL down the right
    path metal5 2.0 {117.0 250.5 256.0 250.5}
    path metal5 1.0 {-3.0 -4.0 256.0 -4.0}
    path metal5 1.0 {254.0 0 254.0 248.0}

    # label the ports on top-level metal
    foreach {net x} $trunk {
        pin $net metal3 $x 251.9
    }
    pad metal3 -1.9 103.34 0.3
    pin VMID metal3 -1.9 103.34
    foreach net {SS0 SS0B SS1 SS1B US0 US0B US1 US1B} k {0 1 2 3 4 5 6 7} {
        set x [expr {110.6 + 0.6 * $k}]
        pad metal3 $x 40.2 0.3
        pin $net metal3 $x 40.2
    }
    pin VDDH metal5 255.5 250.5
    pin VSS metal5 255.5 -4.0
    pin VDDL metal5 254.0 247.5
}

# Write the top once: a second gds write in the same run loses most of the rppd cells' pSD, so
# layout/finish.py takes ms_ladder out of this file instead
cellname rename (UNNAMED) ms_mux4
mux
ladder
quantizer
gds write $build/ms_quantizer.raw.gds
quit -noprompt
