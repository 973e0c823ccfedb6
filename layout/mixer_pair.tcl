# Mixer pair layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes, as in cells/mixer_pair.sch
set unit   {w 15  l 0.15 nf 2}
set tail   {w 216 l 0.5  nf 6}
set degen  {w 5.73 l 1.35}
set rbias  {w 0.35 l 20}
set series {w 10  l 10}
set shunt  {w 5.5 l 5.5}

load mixer_pair -silent
drc off

# Tail at the bottom, centred on x = 0, in 36 um fingers
set m3 [mos nfet_01v8 xm3 -2.94 0 $tail]
set tailtop [dict get $m3 top]

# Degeneration above the tail: dummy, R3, R4, dummy in one ring
set rdeg [resistor xr3 -12.745 [expr {$tailtop + 1.93}] $degen 4]

# Pair units above: M1, M2, M2, M1, each two fingers between shorted dummies
set yp [expr {[dict get $rdeg top] + 1.93}]
set units {}
foreach k {0 1 2 3} {
    lappend units [mos nfet_01v8_lvt xm[expr {$k + 1}]u$k [expr {-7.62 + 4.06 * $k}] $yp $unit 1 {viagb 0}]
}
set finger [dict get [lindex $units 0] finger]

# Short each unit's dummies to the source stripe beside them, and widen the lone bottom gate head
foreach device $units {
    set gx [gate $device 2]
    rect metal1 [expr {$gx - 0.145}] [expr {$yp + 0.395}] [expr {$gx + 0.53}] [expr {$yp + 0.625}]
    rect metal1 [expr {[stripe $device 0] - 0.115}] [expr {$yp + 0.395}] [expr {[stripe $device 1] + 0.115}] [expr {$yp + 1.0}]
    rect metal1 [expr {[stripe $device 3] - 0.115}] [expr {$yp + 0.785 + $finger - 0.215}] [expr {[stripe $device 4] + 0.115}] [expr {$yp + $finger + 1.175}]
}

# Source and drain tracks across the row; each net is via'd on its own units only
set left [expr {[stripe [lindex $units 0] 0] - 0.3}]
set right [expr {[stripe [lindex $units 3] 4] + 0.3}]
set tracks {}
foreach {net y1 x1 x2 stripes} [list \
        SP   0.5 -8.6 $right {1 3} \
        SN   1.5 $left 8.6 {1 3} \
        MIXN 4.6 $left 9.6 {2} \
        MIXP 5.6 -9.6 $right {2}] {
    set owners [expr {[string index $net end] eq "P" ? {0 3} : {1 2}}]
    set bar {}
    foreach k {0 1 2 3} {
        set device [lindex $units $k]
        set list [expr {$k in $owners ? $stripes : {}}]
        set bar [sdbar $device $list $y1 0.6 $x1 $x2]
    }
    dict set tracks $net $bar
}

# Gate pads on each unit's top head: G1 on metal 2 above G2 on metal 3
set g2y [expr {$yp + $finger + 2.4}]
set g1y [expr {$yp + $finger + 3.4}]
foreach k {0 1 2 3} {
    set gx [gate [lindex $units $k] 1]
    set head [expr {$yp + $finger + 0.945}]
    rect metal1 [expr {$gx - 0.145}] $head [expr {$gx + 0.145}] [expr {$head + 0.46}]
    rect via1 [expr {$gx - 0.13}] [expr {$head + 0.08}] [expr {$gx + 0.13}] [expr {$head + 0.34}]
    if {$k == 0 || $k == 3} {
        rect metal2 [expr {$gx - 0.2}] [expr {$head + 0.05}] [expr {$gx + 0.2}] [expr {$g1y + 0.25}]
    } else {
        rect metal2 [expr {$gx - 0.2}] [expr {$head + 0.05}] [expr {$gx + 0.2}] $g2y
        stack $gx $g2y 2 3
    }
}
set g1x [gate [lindex $units 3] 1]
set g2x [gate [lindex $units 1] 1]
rect metal2 -14.76 [expr {$g1y - 0.25}] [expr {$g1x + 0.2}] [expr {$g1y + 0.25}]
rect metal3 [expr {$g2x - 0.3}] [expr {$g2y - 0.25}] 15.0 [expr {$g2y + 0.25}]

# Drains up to the pins on metal 4, MIXP at the left and MIXN at the right
set pintop [expr {$g1y + 2.0}]
foreach {net x} {MIXP -9.3 MIXN 9.3} {
    lassign [dict get $tracks $net] y1 y2
    set y [expr {0.5 * ($y1 + $y2)}]
    stack $x $y 2 4
    pin $net metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $pintop
}

# Sources down the row ends to the top pads of R3 and R4
foreach {net x k} {SP -8.3 1 SN 8.3 2} {
    lassign [dict get $tracks $net] y1 y2
    lassign [pad $rdeg $k top] px py
    rect metal2 [expr {$x - 0.3}] [expr {$py - 0.3}] [expr {$x + 0.3}] $y2
    rect metal2 [expr {min($x, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($x, $px) + 0.3}] [expr {$py + 0.3}]
    rect via1 [expr {$px - 0.3}] [expr {$py - 0.2}] [expr {$px + 0.3}] [expr {$py + 0.2}]
}

# Tail: drains up to the bottom pads of R3 and R4, sources to VSS
set tailnf [dict get $tail nf]
set drains {}
set sources {}
for {set i 0} {$i <= $tailnf} {incr i} {
    lappend [expr {$i % 2 ? "drains" : "sources"}] $i
}
lassign [sdbar $m3 $drains [expr {[dict get $m3 finger] - 1.6}] 1.2 -3.5 3.5] ty1 ty2
foreach k {1 2} {
    lassign [pad $rdeg $k bottom] px py
    rect metal2 [expr {$px - 0.4}] $ty1 [expr {$px + 0.4}] [expr {$py + 0.3}]
    rect via1 [expr {$px - 0.3}] [expr {$py - 0.2}] [expr {$px + 0.3}] [expr {$py + 0.2}]
}
lassign [sdbar $m3 $sources 0.2 1.2 [expr {[stripe $m3 0] - 0.2}] [expr {[stripe $m3 $tailnf] + 0.2}]] sy1 sy2
tag TAIL metal2 -0.5 $ty1 0.5 $ty2

# VBT from the bottom gate bar, out to the left on metal 1
set by [expr {[dict get $m3 y] + 0.395}]
rect metal1 -4.6 $by [expr {[gate $m3 0]}] [expr {$by + 0.23}]
pin VBT metal1 -4.6 $by -4.0 [expr {$by + 0.23}]

# Degeneration dummies shorted and tied to their ring in local interconnect
set ringright [dict get $rdeg right]
foreach {k side} {0 -1 3 1} {
    lassign [pad $rdeg $k bottom] px py
    lassign [pad $rdeg $k top] qx qy
    rect metal1 [expr {$px - 0.4}] [expr {$py - 0.5}] [expr {$px + 0.4}] [expr {$qy + 0.5}]
    set edge [expr {$side < 0 ? [dict get $rdeg x] - 0.085 : $ringright + 0.085}]
    foreach y [list $py $qy] {
        rect li [expr {min($edge, $px - $side * 2.0)}] [expr {$y - 0.5}] [expr {max($edge, $px - $side * 2.0)}] [expr {$y + 0.5}]
    }
}

# Gate dividers: C1 over C3 at the left, C2 over C4 at the right, bias resistors outside
set cy [expr {$g1y - 9.0}]
set c1 [capacitor xc1 -26.36 $cy $series]
set c2 [capacitor xc2 14.5 $cy $series]
set c3 [capacitor xc3 -21.86 [expr {$cy - 7.4}] $shunt]
set c4 [capacitor xc4 14.5 [expr {$cy - 7.4}] $shunt]
set ry [expr {$cy - 17.0}]
set r1 [resistor xr1 -31.0 $ry $rbias]
set r2 [resistor xr2 29.35 $ry $rbias]

# G1: track onto the bottom plate of C1, its strip down and over to the top plate of C3
set strip [dict get $c1 strip]
stack $strip $g1y 2 3
set jog [expr {[dict get $c1 y] - 0.6}]
rect metal4 [expr {$strip - 0.24}] $jog [expr {$strip + 0.24}] [expr {[dict get $c1 y] + 1.0}]
lassign [dict get $c3 plate] px1 py1 px2 py2
set mid [expr {0.5 * ($px1 + $px2)}]
rect metal4 [expr {$mid - 0.4}] [expr {$jog - 0.3}] [expr {$strip + 0.24}] [expr {$jog + 0.3}]
rect metal4 [expr {$mid - 0.4}] [expr {$py2 - 0.5}] [expr {$mid + 0.4}] [expr {$jog + 0.3}]
tag G1 metal4 [expr {$mid - 0.4}] [expr {$jog - 0.3}] [expr {$mid + 0.4}] [expr {$jog + 0.3}]

# G2: track into the bottom plate of C2, its strip down and over to the top plate of C4
set strip [dict get $c2 strip]
lassign [dict get $c4 plate] px1 py1 px2 py2
set mid [expr {0.5 * ($px1 + $px2)}]
rect metal4 [expr {$strip - 0.24}] $jog [expr {$strip + 0.24}] [expr {[dict get $c2 y] + 1.0}]
rect metal4 [expr {$mid - 0.4}] [expr {$jog - 0.3}] [expr {$strip + 0.24}] [expr {$jog + 0.3}]
rect metal4 [expr {$mid - 0.4}] [expr {$py2 - 0.5}] [expr {$mid + 0.4}] [expr {$jog + 0.3}]
tag G2 metal4 [expr {$mid - 0.4}] [expr {$jog - 0.3}] [expr {$mid + 0.4}] [expr {$jog + 0.3}]

# Bias resistors: the bottom pad to the shunt plate from below, the top pad to the series plate
set low [expr {$py1 - 3.0}]
foreach {resistor shunt series side name} [list $r1 $c3 $c1 -1 GP $r2 $c4 $c2 1 GN] {
    lassign [pad $resistor 0 bottom] bx by
    lassign [pad $resistor 0 top] tx ty
    lassign [dict get $shunt plate] px1 py1 px2 py2
    set mid [expr {0.5 * ($px1 + $px2)}]
    rect metal1 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
    stack $bx $by 1 4
    rect metal4 [expr {min($bx, $mid) - 0.3}] [expr {$by - 0.3}] [expr {max($bx, $mid) + 0.3}] [expr {$by + 0.3}]
    rect metal4 [expr {$mid - 0.4}] [expr {$by - 0.3}] [expr {$mid + 0.4}] [expr {$py1 + 0.5}]

    rect metal1 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    stack $tx $ty 1 4
    lassign [dict get $series plate] px1 py1 px2 py2
    if {$side < 0} {
        rect metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$px1 + 0.5}] [expr {$ty + 0.3}]
        pin $name metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    } else {
        set over [expr {[dict get $series top] + 0.8}]
        set x [expr {0.5 * ($px1 + $px2)}]
        rect metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$over + 0.3}]
        rect metal4 $x [expr {$over - 0.3}] [expr {$tx + 0.3}] [expr {$over + 0.3}]
        rect metal4 [expr {$x - 0.3}] [expr {$py2 - 0.5}] [expr {$x + 0.3}] [expr {$over + 0.3}]
        pin $name metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    }
}

# VSS rail along the bottom
set rail -2.5
set railleft [expr {[dict get $r1 x] - 1.0}]
set railright [expr {[dict get $r2 right] + 1.0}]
pin VSS metal2 $railleft $rail $railright [expr {$rail + 1.2}]

# Tail sources and ring down to the rail
rect metal2 -0.5 $rail 0.5 $sy2
stack [expr {[dict get $m3 x] + 0.4}] -0.1 1 2
rect metal2 [expr {[dict get $m3 x] + 0.1}] $rail [expr {[dict get $m3 x] + 0.7}] 0.1

# Rings of the centre column joined in local interconnect up from the tail
foreach x {-2.6 2.6} {
    rect li [expr {$x - 0.3}] [expr {$tailtop - 0.1}] [expr {$x + 0.3}] [expr {[dict get $rdeg y] + 0.1}]
}
foreach x {-7.3 -3.3 3.3 7.3} {
    rect li [expr {$x - 0.25}] [expr {[dict get $rdeg top] - 0.1}] [expr {$x + 0.25}] [expr {$yp + 0.1}]
}

# Bias resistor rings and the shunt bottom plates down to the rail
foreach resistor [list $r1 $r2] {
    set x [expr {[dict get $resistor x] + 0.4}]
    set by [dict get $resistor y]
    stack $x [expr {$by - 0.1}] 1 2
    rect metal2 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $by
}
foreach capacitor [list $c3 $c4] {
    set x [dict get $capacitor strip]
    set by [expr {[dict get $capacitor y] + 0.6}]
    stack $x $by 2 3
    rect metal2 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $by
}

finish mixer_pair build/layout/mixer_pair.gds
