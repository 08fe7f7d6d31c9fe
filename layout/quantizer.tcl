# Window quantizer layout

set build [file normalize build/layout]
file mkdir $build
file delete -force $build/ms_quantizer.raw.gds
random seed 1

# Painting

# Metal2 stays inside the device cells but for the comparator loads' drain stubs, Metal3 runs mostly
# vertical and Metal4 horizontal, Metal5 carries the supplies and TopMetal1 only the capacitor's top plate.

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

# Grow both strips of a narrow device outwards, which meets the Metal2 minimum area
proc grow {name} {
    set y [middle $name]
    rect metal2 [expr {[left $name] - 0.35}] [expr {$y - 0.2}] [expr {[left $name] + 0.1}] [expr {$y + 0.2}]
    rect metal2 [expr {[right $name] - 0.1}] [expr {$y - 0.2}] [expr {[right $name] + 0.35}] [expr {$y + 0.2}]
}

# Join a supply-side strip to the guard ring beside it with Metal1
proc bridge {name side} {
    lassign $::device($name) x y w l
    set x2 [expr {$side eq "left" ? $x + 0.4 : $x + $l + 1.0}]
    set half [expr {max($w - 0.42, 0.16) / 2.0}]
    rect metal1 [edge $name $side] [expr {[middle $name] - $half}] $x2 [expr {[middle $name] + $half}]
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
        tup 150 {U12 U16 U20 U24} {UNSAFE_SEL_0_H UNSAFE_SEL_0_HB UNSAFE_SEL_1_H UNSAFE_SEL_1_HB}
        tsp 122 {U5 U6 U8 U10} {SAFE_SEL_0_H SAFE_SEL_0_HB SAFE_SEL_1_H SAFE_SEL_1_HB}
        tsn 80 {L5 L6 L8 L10} {SAFE_SEL_0_H SAFE_SEL_0_HB SAFE_SEL_1_H SAFE_SEL_1_HB}
        tun 45 {L12 L16 L20 L24} {UNSAFE_SEL_0_H UNSAFE_SEL_0_HB UNSAFE_SEL_1_H UNSAFE_SEL_1_HB}
    }
    set jogs [list [expr {$xm - 5.0}] [expr {$xm - 5.8}] [expr {$xm - 4.2}] [expr {$xm - 3.4}]]
    set trunk {}
    foreach select {SAFE_SEL_0_H SAFE_SEL_0_HB SAFE_SEL_1_H SAFE_SEL_1_HB UNSAFE_SEL_0_H UNSAFE_SEL_0_HB UNSAFE_SEL_1_H UNSAFE_SEL_1_HB} k {0 1 2 3 4 5 6 7} {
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

# Comparator: preamplifier, second stage, double-tail latch, SR latch and output inverter, cell ms_comp

# Connect terminals {x y} to one Metal4 track through Metal3 drops, the track spanning them all
proc link {track terminals {reach {}}} {
    set xs $reach
    foreach {x y} $terminals {
        drop $x $y $track
        lappend xs $x
    }
    set xs [lsort -real $xs]
    path metal4 0.3 [list [lindex $xs 0] $track [lindex $xs end] $track]
}

# Run a Metal3 spine with a via onto each of its tracks
proc spine {x tracks} {
    set ys [lsort -real $tracks]
    path metal3 0.2 [list $x [lindex $ys 0] $x [lindex $ys end]]
    foreach y $ys { via 3 $x $y }
}

# Join two strips at their middles with Metal3
proc jumper {x1 y1 x2 y2} {
    contact $x1 $y1
    contact $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    path metal3 0.2 [list $x1 $y1 $xm $y1 $xm $y2 $x2 $y2]
}

# Contact a widened gate pad away from the strips' contacts
proc high {name} {
    lassign $::device($name) x y w l
    return [expr {[top $name] + ($w < 1 ? 0.2 : 0.0)}]
}

proc low {name} {
    lassign $::device($name) x y w l
    return [expr {[bottom $name] - ($w < 1 ? 0.2 : 0.0)}]
}

# Place a minimum switch turned a quarter clockwise: strips along y + 0.51 and y + 1.34, contacts at
# x + 0.84, gate pads at both ends on the axis y + 0.925, widened and grown as unturned devices are
proc equalizer {name x y} {
    place sg13_hv_nmos $name $x $y w 0.5 l 0.45 nf 1 m 1 guard 1
    select cell $name
    clockwise 90
    select clear
    rect metal2 [expr {$x - 0.115}] [expr {$y + 0.81}] [expr {$x + 0.515}] [expr {$y + 1.04}]
    rect metal2 [expr {$x + 1.165}] [expr {$y + 0.81}] [expr {$x + 1.795}] [expr {$y + 1.04}]
    rect metal2 [expr {$x + 0.64}] [expr {$y + 0.16}] [expr {$x + 1.04}] [expr {$y + 0.61}]
    rect metal2 [expr {$x + 0.64}] [expr {$y + 1.24}] [expr {$x + 1.04}] [expr {$y + 1.69}]
}

proc comparator {} {
    load ms_comp
    box values 0 0 0 0

    # place the input pair: ten units a side in A B B A order, dummies at both ends, cascodes between
    set ya 42.0
    set order {A B B A A B B A A B B A A B B A A B B A}
    mos sg13_hv_pmos dl 2.6 $ya 15 3.3
    for {set k 0} {$k < 20} {incr k} {
        set x [expr {$k < 10 ? 2.6 + 4.7 * ($k + 1) : 66.3 + 4.7 * ($k - 10)}]
        mos sg13_hv_pmos u$k $x $ya 15 3.3
    }
    mos sg13_hv_pmos dr 113.3 $ya 15 3.3
    row sg13_hv_pmos {c1a c2a c2b c1b} 55.5 $ya 10 1

    # place the second stage, the tails and the cascode bias in the PMOS band
    set yb 27.0
    row sg13_hv_pmos {m5a m6a m6b m5b} 59.5 $yb 10 2.5
    row sg13_hv_pmos {mta mt2 mtb} 79.0 $yb 8 4
    mos sg13_hv_pmos mc1 96.4 $yb 2 4

    # place the diode loads as halves stacked A B B A, the cascode bias diode above them
    foreach name {m3a m4a m4b m3b} k {0 1 2 3} {
        mos sg13_hv_nmos $name 2.6 [expr {1.4 + 2.18 * $k}] 1 50
    }
    foreach name {m5la m6la m6lb m5lb} k {0 1 2 3} {
        mos sg13_hv_nmos $name 2.6 [expr {11.32 + 1.68 * $k}] 0.5 50
    }
    mos sg13_hv_nmos mc2 2.6 19.4 1 30

    # place the latch rows: NMOS at the bottom, integrating pair and latch inputs, PMOS above
    set y1 3.6
    set y2 9.2
    set y3 16.8
    mos sg13_hv_nmos m7 64.0 $y1 1 0.45
    mos sg13_hv_nmos m7l 66.85 $y1 0.5 1
    row sg13_hv_nmos {ms2 m12n m22 m23 m27 m26} 79.0 $y1 0.5 0.45
    row sg13_hv_nmos {m15 m16} 91.3 $y1 1 0.5
    mos sg13_hv_nmos m33 110.0 $y1 1 0.45
    row sg13_hv_nmos {m8 m9} 63.9 $y2 4 2
    mos sg13_hv_nmos m17 60.3 $y2 2 1
    mos sg13_hv_nmos m18 71.9 $y2 2 1
    row sg13_hv_pmos {ms1 m20 m21} 79.0 $y3 1 0.45
    row sg13_hv_pmos {m13 m14} 84.55 $y3 1 0.5
    row sg13_hv_pmos {m25 m24} 88.35 $y3 1 0.45
    mos sg13_hv_pmos m12 92.05 $y3 1 1
    mos sg13_hv_pmos m10 63.2 $y3 0.5 0.45
    mos sg13_hv_pmos m11 69.55 $y3 0.5 0.45
    mos sg13_hv_pmos m32 110.0 $y3 2 0.45
    foreach name {m7 m7l ms2 m12n m22 m23 m27 m26 m15 m16 m33 ms1 m20 m21 m13 m14 m25 m24 m10 m11 m32} {
        widen $name
    }
    foreach name {m5la m6la m6lb m5lb m7l ms2 m12n m22 m23 m27 m26 m10 m11} {
        grow $name
    }

    # wire the input pair: tails bridged to the rings, drains and gates to tracks over the row
    set pair {}
    set drain {A {} B {}}
    set gates {A {} B {}}
    for {set k 0} {$k < 20} {incr k} {
        set side [lindex $order $k]
        bridge u$k right
        lappend pair [right u$k] [middle u$k]
        dict lappend drain $side [left u$k] [middle u$k]
        dict lappend gates $side [gate u$k] [bottom u$k]
    }
    link 52.4 $pair
    link 48.0 [dict get $gates A] 0.0
    link 44.0 [dict get $gates B] 0.0
    foreach name {dl dr} {
        bridge $name left
        bridge $name right
        contact [gate $name] [top $name]
        contact [left $name] [middle $name]
        path metal3 0.2 [list [gate $name] [top $name] [left $name] [top $name] [left $name] [middle $name]]
    }

    # join the cascodes' ring to both halves of the pair's, all on the tail node
    foreach x {54.3 65.1} {
        rect metal1 $x 46.9 [expr {$x + 1.2}] 47.3
    }

    # wire the cascodes: sources to the pair's drains, drains down to the load tracks, gates to VCAS
    # OA and OB run 0.9 um under VCAS so that their equalizer's ring clears the pair's NWell by 0.62 um.
    set oa 39.2
    set ob 39.8
    set vcas 40.7
    set tail 41.3
    link 54.0 [concat [dict get $drain A] [right c1a] [middle c1a] [right c1b] [middle c1b]]
    link 55.2 [concat [dict get $drain B] [right c2a] [middle c2a] [right c2b] [middle c2b]]
    foreach name {c1a c2a c2b c1b} track [list $oa $ob $ob $oa] {
        drop [left $name] [middle $name] $track
        drop [gate $name] [bottom $name] $vcas
    }

    # wire the second stage: gates from the load tracks, drains down to PA and PB, sources to net4
    set pa 22.0
    set pb 22.6
    set net4 25.4
    foreach name {m5a m6a m6b m5b} track [list $oa $ob $ob $oa] down [list $pa $pb $pb $pa] {
        drop [gate $name] [top $name] $track
        drop [left $name] [middle $name] $down
        drop [right $name] [middle $name] $net4
        bridge $name right
    }

    # place the equalizers left of the load columns, each centred between its pair of tracks
    # EQ_H rises 8 um clear of OA's column and reaches each gate along the axis on Metal4. Nearer, the
    # extracted coupling lands on OA alone, because OA's column shields OB's.
    set west 52.6
    set eq 31.0
    set xs [expr {$west + 0.84}]
    set xg [expr {$west + 0.17}]
    set xv [expr {$west - 6.0}]
    set floor 18.04
    foreach name {meq2 meq1} low [list $pa $oa] high [list $pb $ob] {
        set y [expr {($low + $high) / 2.0 - 0.925}]
        equalizer $name $west $y
        foreach strip {0.51 1.34} track [list $low $high] {
            drop $xs [expr {$y + $strip}] $track
            pad metal3 $xs [expr {$y + $strip}] 0.4
        }
        contact $xg [expr {$y + 0.925}]
        pad metal3 $xg [expr {$y + 0.925}] 0.4
        via 3 $xg [expr {$y + 0.925}]
        path metal4 0.3 [list $xg [expr {$y + 0.925}] $xv [expr {$y + 0.925}]]
        via 3 $xv [expr {$y + 0.925}]
        path metal1 0.16 [list $west $floor $west $y]
        set floor [expr {$y + 1.85}]
    }

    # run both tracks of a pair from the equalizer to one length
    path metal4 0.3 [list $xs $oa [expr {[gate m5b] + 0.6}] $oa]
    path metal4 0.3 [list $xs $ob [expr {[gate m5b] + 0.6}] $ob]
    path metal4 0.3 [list $xs $pa [expr {[left m5b] + 0.6}] $pa]
    path metal4 0.3 [list $xs $pb [expr {[left m5b] + 0.6}] $pb]

    # bring EQ_H in between STROBE_H and PBIAS and up to both gates
    path metal3 0.2 [list $xv [expr {($pa + $pb) / 2.0}] $xv [expr {($oa + $ob) / 2.0}]]
    via 3 $xv $eq
    path metal4 0.3 [list 0.0 $eq $xv $eq]

    # wire the tails and the cascode bias: gates to PBIAS, drains to the pair's tail, net4 and VCAS
    foreach name {mta mt2 mtb mc1} {
        bridge $name right
        drop [gate $name] [top $name] 36.0
    }
    path metal4 0.3 [list 0.0 36.0 [gate mc1] 36.0]
    foreach name {mta mtb} { drop [left $name] [middle $name] $tail }
    foreach name {u9 u10} {
        path metal3 0.2 [list [right $name] [middle $name] [right $name] $tail]
        via 3 [right $name] $tail
    }
    path metal4 0.3 [list [right u9] $tail [left mtb] $tail]
    drop [left mt2] [middle mt2] $net4
    path metal4 0.3 [list [right m5a] $net4 [left mt2] $net4]
    drop [left mc1] [middle mc1] $vcas

    # wire the diode loads: each half's gate to its drain, the drains out on Metal2 to the columns
    set columns {m3a 54.8 m4a 55.4 m4b 55.4 m3b 54.8 m5la 56.0 m6la 56.6 m6lb 56.6 m5lb 56.0}
    foreach {name x} $columns {
        bridge $name left
        contact [gate $name] [top $name]
        contact [right $name] [middle $name]
        path metal3 0.2 [list [gate $name] [top $name] [right $name] [top $name] [right $name] [middle $name]]
        path metal2 0.2 [list [right $name] [middle $name] $x [middle $name]]
        via 2 $x [middle $name]
    }
    path metal3 0.2 [list 54.8 [middle m3a] 54.8 $oa]
    path metal3 0.2 [list 55.4 [middle m4a] 55.4 $ob]
    path metal3 0.2 [list 56.0 [middle m5la] 56.0 $pa]
    path metal3 0.2 [list 56.6 [middle m6la] 56.6 $pb]
    foreach {x y} [list 54.8 $oa 55.4 $ob 56.0 $pa 56.6 $pb] { via 3 $x $y }
    bridge mc2 left
    contact [gate mc2] [top mc2]
    contact [right mc2] [middle mc2]
    path metal3 0.2 [list [gate mc2] [top mc2] [right mc2] [top mc2] [right mc2] [middle mc2]]
    path metal3 0.2 [list [right mc2] [top mc2] [right mc2] $vcas]
    via 3 [right mc2] $vcas
    path metal4 0.3 [list [right mc2] $vcas [left mc1] $vcas]

    # wire the integrating pair mirrored about x 67.3: gates up to PA and PB, sources to net5
    drop [gate m8] [top m8] $pa
    drop [gate m9] [top m9] $pb
    link 6.8 [list [right m8] [middle m8] [left m9] [middle m9]] 63.0
    drop [left m7] [middle m7] 2.6
    path metal4 0.3 [list 63.0 2.6 [left m7] 2.6]
    path metal3 0.2 {63.0 2.6 63.0 6.8}
    via 3 63.0 2.6
    via 3 63.0 6.8

    # wire FA and FB on one track over the pair, each side to its precharge device and latch input
    set integrate 15.2
    link $integrate [list [left m8] [middle m8] [right m10] [middle m10] [gate m17] [top m17]]
    link $integrate [list [right m9] [middle m9] [left m11] [middle m11] [gate m18] [top m18]]
    bridge m10 left
    bridge m11 right
    bridge m17 right
    bridge m18 left
    link 19.0 [list [gate m10] [high m10] [gate m11] [high m11]] 77.0
    path metal3 0.2 {77.0 19.0 77.0 28.0}
    via 3 77.0 19.0
    via 3 77.0 28.0
    path metal4 0.3 {0.0 28.0 77.0 28.0}

    # wire the clocked tail over its limiter, the limiter's gate up to VDDH
    jumper [right m7] [middle m7] [left m7l] [middle m7l]
    bridge m7l right
    stack [gate m7l] [high m7l] 2 5
    path metal5 0.6 [list [gate m7l] [high m7l] [gate m7l] 33.0]

    # wire the latch inputs' drains up to LA and LB, the latch tracks between the rows
    set la2 13.4
    set lb2 12.8
    set net7 15.2
    set qb2 15.8
    set q2 16.4
    drop [left m17] [middle m17] $la2
    drop [right m18] [middle m18] $lb2

    # wire the clock inverter and the latch tail: STROBE_HB under the loads and up the gap at x 77.6, clear of
    # PA and PB, and CLK up its own column
    set clk 6.2
    bridge ms2 right
    bridge m12n right
    bridge ms1 right
    bridge m12 right
    link 2.6 [list [gate ms2] [low ms2] [gate m12n] [low m12n]] 77.6
    path metal4 0.3 {0.0 24.0 10.0 24.0}
    path metal3 0.2 {10.0 24.0 10.0 0.6}
    path metal4 0.3 {10.0 0.6 77.6 0.6}
    path metal3 0.2 {77.6 0.6 77.6 24.0}
    foreach {x y} {10.0 24.0 10.0 0.6 77.6 0.6 77.6 2.6 77.6 24.0} { via 3 $x $y }
    foreach name {ms1 m12} { drop [gate $name] [top $name] 24.0 }
    path metal4 0.3 [list 77.6 24.0 [gate m12] 24.0]
    contact [left ms2] [middle ms2]
    contact [left ms1] [middle ms1]
    path metal3 0.2 [list [left ms2] [middle ms2] [left ms2] [middle ms1]]
    via 3 [left ms2] $clk
    drop [gate m7] [top m7] $clk
    path metal4 0.3 [list [gate m7] $clk [left ms2] $clk]

    # wire the regenerative latch and the SR latch through spines between the rows and the output stage
    set spines {Q 101.0 LA 101.6 LB 102.2 QB 102.8 NET7 103.4}
    set terminals [dict create]
    foreach {net name side track} [list \
        NET7 m12n left $clk  NET7 m13 right $net7  NET7 m14 left $net7  NET7 m12 left $net7 \
        LA m13 left $la2  LB m14 right $lb2  QB m21 right $qb2  Q m25 left $q2 \
        QB m22 left 2.6  QB m23 left 2.6  Q m27 right 0.8  Q m26 right 0.8  LA m15 left 1.4  LB m16 right 2.0] {
        drop [$side $name] [middle $name] $track
        dict lappend terminals $net $track [$side $name]
    }
    foreach {net name side track} [list \
        LA m22 high 7.4  Q m23 high 6.8  QB m27 high 8.6  LB m26 high 8.0  LB m15 top 8.0  LA m16 top 7.4 \
        LA m20 top 20.4  Q m21 top 19.8  LB m13 top 21.0  LA m14 top 20.4  QB m25 top 21.6  LB m24 top 21.0 \
        QB m32 top 21.6  QB m33 low 2.6] {
        drop [gate $name] [$side $name] $track
        dict lappend terminals $net $track [gate $name]
    }
    dict lappend terminals LA $la2 [left m17]
    dict lappend terminals LB $lb2 [left m17]

    # lengthen LB's tracks to LA's, whose terminals lie further left
    foreach {net track x} {LB 2.0 92.4 LB 8.0 84.2 LB 21.0 82.4} {
        dict lappend terminals $net $track $x
    }
    foreach {net x} $spines {
        set tracks {}
        foreach {track xt} [dict get $terminals $net] {
            dict lappend tracks $track $xt
        }
        foreach {track xs} $tracks {
            set xs [lsort -real [concat $xs $x]]
            path metal4 0.3 [list [lindex $xs 0] $track [lindex $xs end] $track]
        }
        spine $x [dict keys $tracks]
    }
    bridge m20 left
    bridge m24 right
    jumper [right m20] [middle m20] [left m21] [middle m21]
    jumper [right m25] [middle m25] [left m24] [middle m24]
    foreach name {m22 m23 m15} { bridge $name right }
    foreach name {m27 m26 m16} { bridge $name left }

    # wire the output inverter on VDDL, OUT out to the right edge
    bridge m32 right
    bridge m33 right
    contact [left m33] [middle m33]
    contact [left m32] [middle m32]
    path metal3 0.2 [list [left m33] [middle m33] [left m33] [middle m32]]
    via 3 [left m33] 14.0
    path metal4 0.3 [list [left m33] 14.0 118.0 14.0]
    path metal3 0.2 [list 118.0 14.0 118.0 30.0]
    via 3 118.0 14.0
    via 3 118.0 30.0
    path metal4 0.3 [list 118.0 30.0 120.0 30.0]

    # tie the rings: VSS on Metal5 along the bottom, VDDH on Metal5 at y 33, VDDL on Metal4 to the right edge
    set vss {}
    foreach {x1 y1 x2 y2} {2.6 10.12 2.6 11.32 2.6 18.04 2.6 19.4 65.85 3.6 66.85 3.6 90.1 3.6 91.3 3.6} {
        path metal1 0.16 [list $x1 $y1 $x2 $y2]
    }
    foreach {name side} {m3a left m7 left m16 right m33 right m9 right m17 left m18 right} {
        lappend vss [tie $name $side]
    }
    foreach point $vss {
        path metal5 0.6 [list {*}$point [lindex $point 0] 0.4]
    }
    path metal5 0.8 [list [lindex $vss 0 0] 0.4 120.0 0.4]
    set vddh {}
    foreach {name side} {mta left mc1 right m12 right} {
        lappend vddh [tie $name $side]
    }

    # tie the precharge rings low on their sides, clear of the strips' pads
    foreach x [list [expr {[edge m10 left] - 0.1}] [expr {[edge m11 right] + 0.1}]] {
        stack $x [expr {$y3 + 0.2}] 1 5
        lappend vddh [list $x [expr {$y3 + 0.2}]]
    }
    foreach point $vddh {
        path metal5 0.6 [list {*}$point [lindex $point 0] 33.0]
    }
    path metal5 1.0 [list 0.0 33.0 [lindex $vddh 1 0] 33.0]
    set x [expr {[edge m32 right] + 0.1}]
    stack $x [middle m32] 1 4
    path metal4 0.3 [list $x [middle m32] 120.0 [middle m32]]

    # label the ports for the cell's own extraction
    foreach {net layer x y} [list INP metal4 0.1 48.0 INM metal4 0.1 44.0 PBIAS metal4 0.1 36.0 STROBE_H metal4 0.1 28.0 \
        STROBE_HB metal4 0.1 24.0 EQ_H metal4 0.1 31.0 OUT metal4 119.9 30.0 VDDL metal4 119.9 [middle m32] \
        VDDH metal5 0.2 33.0 VSS metal5 119.8 0.4] {
        pin $net $layer $x $y
    }
}

# Quantizer top: the ladder and four comparator slots, cell ms_quantizer

# Each slot is 120 um by 60 um with its lower left corner at (130, y) and holds one ms_comp. Its nets reach
# the slot's left edge at the heights in entry, and OUT leaves the right edge 30 um up.
set slots {xup 189 UP TUP xsp 126 SP TSP xsn 63 SN TSN xun 0 UN TUN}
set entry {INP 48 INM 44 PBIAS 36 STROBE_H 28 STROBE_HB 24 EQ_H 31}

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

    # run the shared nets down the channel between the ladder and the slots, with IP_Q between ELEC and the
    # strobes and EQ_H furthest out: ELEC beside STROBE_H took about 19 fF of strobe edge straight into the
    # comparators' inputs
    set trunk {ELEC 125.2 IP_Q 126.0 STROBE_H 126.8 STROBE_HB 127.6 EQ_H 128.4}
    path metal3 0.3 [list 119.4 246.85 124.6 246.85]
    via 3 124.6 246.85
    path metal4 0.3 [list 124.6 246.85 126.0 246.85]
    via 3 126.0 246.85
    foreach {net x} $trunk {
        path metal3 0.3 [list $x 20.0 $x 252.0]
    }

    # place a comparator in each slot, then bring its threshold and the shared nets to its left edge
    set taps {TUP 156.6 TSP 128.6 TSN 86.6 TUN 51.6}
    set jogs {TUP 121.5 TSP 122.3 TSN 123.1 TUN 123.9}
    foreach {name y0 out tap} $slots {
        box values 130um ${y0}um 130um ${y0}um
        getcell ms_comp child 0 0
        identify $name
        set pins [expr {$out in {UP SP} ? "INP ELEC INM $tap" : "INP $tap INM ELEC"}]
        foreach {pin net} [concat $pins {PBIAS IP_Q STROBE_H STROBE_H STROBE_HB STROBE_HB EQ_H EQ_H}] {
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

        # join the comparator's supplies: VDDH to the ladder's rail, VSS and VDDL to the verticals on the right
        path metal5 1.0 [list 118.0 [expr {$y0 + 33}] 130.0 [expr {$y0 + 33}]]
        path metal5 0.8 [list 250.0 [expr {$y0 + 0.4}] 251.5 [expr {$y0 + 0.4}]]
        path metal4 0.3 [list 250.0 [expr {$y0 + 18.39}] 254.0 [expr {$y0 + 18.39}]]
        via 4 254.0 [expr {$y0 + 18.39}]
    }

    # extend the supplies over the slots: VDDH along the top, VSS along the bottom, VDDL down the right
    path metal5 2.0 {117.0 250.5 256.0 250.5}
    path metal5 1.0 {-3.0 -4.0 256.0 -4.0}
    path metal5 1.0 {254.0 0 254.0 248.0}
    path metal5 1.0 {251.5 -4.0 251.5 189.4}
    path metal5 1.0 {118.0 32.5 118.0 40.5}

    # label the ports on top-level metal
    foreach {net x} $trunk {
        pin $net metal3 $x 251.9
    }
    pad metal3 -1.9 103.34 0.3
    pin VMID metal3 -1.9 103.34
    foreach net {SAFE_SEL_0_H SAFE_SEL_0_HB SAFE_SEL_1_H SAFE_SEL_1_HB UNSAFE_SEL_0_H UNSAFE_SEL_0_HB UNSAFE_SEL_1_H UNSAFE_SEL_1_HB} k {0 1 2 3 4 5 6 7} {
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
comparator
quantizer
gds write $build/ms_quantizer.raw.gds
quit -noprompt
