# Mixer quad layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes, as in the schematic
set quad    {w 30 l 0.2 nf 4}
set rload   {w 2.85 l 6.8}
set rbias   {w 0.35 l 19}
set filter  {w 22 l 22}
set couple  {w 22 l 22}
set couple_w [dict get $couple w]
set filter_w [dict get $filter w]

load mixer_quad -silent
drc off

# Quad: each switching pair is one device of eight fingers between two dummies, in its own
# p-well. The fingers run X X Y Y Y Y X X, X being the pair's switch with its drain on IFP.
# Adjacent fingers of one switch share a drain and are joined in poly at both ends, so every
# finger is fed from both ends and both switches see the same drain area.
dict with quad {}
set pair [dict create w [expr {2 * $w}] l $l nf [expr {2 * $nf}]]
set half 1.97
set width [expr {1.14 + (2 * $nf + 2) * max(0.48, $l + 0.29)}]
set left [mos nfet_01v8_lvt xq12 [expr {-$half - $width}] 0 $pair 1 {viagb 0 viagl 100} 0]
set right [mos nfet_01v8_lvt xq34 $half 0 $pair 1 {viagb 0 viagr 100} 0]
set finger [dict get $left finger]
set top [dict get $left top]
set last [expr {2 * $nf + 1}]

# Wells: holes in the n-well ring for the two p-wells, the deep n-well under all
set holes {}
foreach device [list $left $right] {
    lappend holes [list [expr {[dict get $device x] - 0.6}] -0.6 [expr {[dict get $device right] + 0.6}] [expr {$top + 0.6}]]
}
set dx1 [expr {[lindex $holes 0 0] - 1.5}]
set dx2 [expr {[lindex $holes 1 2] + 1.5}]
set dy1 -2.1
set dy2 [expr {$top + 2.1}]
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
foreach hole $holes {
    area {*}$hole
    erase nwell
}

# N-well ties at both sides, on metal 1 down to the VDD line
set vddy -6.5
foreach x [list [expr {$dx1 + 0.45}] [expr {$dx2 - 0.45}]] {
    rect nsubdiff [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $top
    rect nsubdiffcont [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [expr {$top - 0.2}]
    rect li [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] [expr {$top - 0.1}]
    rect mcon [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] [expr {$top - 0.3}]
    rect metal1 [expr {$x - 0.15}] [expr {$vddy - 0.3}] [expr {$x + 0.15}] [expr {$top - 0.2}]
    rect metal1 [expr {$x - 0.23}] [expr {$vddy - 0.3}] [expr {$x + 0.23}] [expr {$vddy + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$vddy - 0.13}] [expr {$x + 0.13}] [expr {$vddy + 0.13}]
}
pin VDD metal2 [expr {$dx1 + 0.1}] [expr {$vddy - 0.3}] [expr {$dx2 - 0.1}] [expr {$vddy + 0.3}]

# Dummies shorted to the outer source stripes; same-switch fingers joined in poly at both ends
foreach device [list $left $right] {
    set y [dict get $device y]
    rect metal1 [expr {[stripe $device 0] - 0.115}] [expr {$y + 0.395}] [expr {[stripe $device 1] + 0.115}] [expr {$y + 1.0}]
    rect metal1 [expr {[stripe $device $last] - 0.115}] [expr {$y + 0.785 + $finger - 0.215}] [expr {[stripe $device [expr {$last + 1}]] + 0.115}] [expr {$y + $finger + 1.175}]
    for {set j 1} {$j < $last} {incr j 2} {
        set x1 [expr {[gate $device $j] - 0.5 * $l}]
        set x2 [expr {[gate $device [expr {$j + 1}]] + 0.5 * $l}]
        rect poly $x1 [expr {$y + 0.345}] $x2 [expr {$y + 0.71}]
        rect poly $x1 [expr {$y + $finger + 0.86}] $x2 [expr {$y + $finger + 1.225}]
    }
}

# Drain tracks across both pairs, source tracks over each pair
set x1 [expr {[stripe $left 0] - 0.2}]
set x2 [expr {[stripe $right [expr {$last + 1}]] + 0.2}]
set drainp {}
set drainn {}
for {set i 2} {$i <= $last} {incr i 2} {
    if {$i == 2 || $i == $last - 1} {
        lappend drainp $i
    } else {
        lappend drainn $i
    }
}
set sources {}
for {set i 1} {$i <= $last} {incr i 2} {
    lappend sources $i
}
foreach device [list $left $right] {
    set ifp [sdbar $device $drainp 0.6 0.5 $x1 $x2]
    set ifn [sdbar $device $drainn 1.6 0.5 $x1 $x2]
}
set mixy [expr {$finger - 1.4}]
foreach device [list $left $right] name {MIXP MIXN} {
    set x [dict get $device x]
    set outer [dict get $device right]
    if {$device eq $left} {
        set bar [sdbar $device $sources $mixy 0.5 [expr {$x - 0.3}] [expr {[stripe $device $last] + 0.2}]]
        set ring $x
    } else {
        set bar [sdbar $device $sources $mixy 0.5 [expr {[stripe $device 1] - 0.2}] [expr {$outer + 0.3}]]
        set ring $outer
    }
    set y [expr {0.5 * ([lindex $bar 0] + [lindex $bar 1])}]

    # body ring to its own source, and the source down to its pin
    stack $ring $y 1 2
    set cx [stripe $device [expr {$nf + 1}]]
    stack $cx $y 2 4
    pin $name metal4 [expr {$cx - 0.3}] -8.0 [expr {$cx + 0.3}] $y
}

# Gate heads: odd fingers have their head at the top, even ones at the bottom
set heads {}
foreach device [list $left $right] nets {{GLP GLN} {GLN GLP}} {
    lassign $nets outer inner
    for {set j 1} {$j <= 2 * $nf} {incr j} {
        set net [expr {($j <= 2 || $j > 2 * $nf - 2) ? $outer : $inner}]
        set gx [gate $device $j]
        if {$j % 2} {
            set hy [expr {$finger + 0.945}]
            rect metal1 [expr {$gx - 0.145}] $hy [expr {$gx + 0.145}] [expr {$hy + 0.5}]
            rect via1 [expr {$gx - 0.13}] [expr {$hy + 0.1}] [expr {$gx + 0.13}] [expr {$hy + 0.36}]
            lappend heads [list $net top $gx $hy]
        } else {
            rect metal1 [expr {$gx - 0.145}] 0.05 [expr {$gx + 0.145}] 0.625
            rect via1 [expr {$gx - 0.13}] 0.12 [expr {$gx + 0.13}] 0.38
            lappend heads [list $net bottom $gx 0.12]
        }
    }
}

# LO tracks: at the top GLP on metal 3 inside GLN on metal 2, at the bottom the reverse, so each
# LO side has one track on each metal, four short and four long risers, and crosses the other once
set side 11.5
set topin [expr {$dy2 + 1.5}]
set topout [expr {$dy2 + 2.5}]
set lowin [expr {$dy1 - 1.4}]
set lowout [expr {$dy1 - 2.4}]
foreach entry $heads {
    lassign $entry net end gx hy
    if {$end eq "top"} {
        if {$net eq "GLP"} {
            rect metal2 [expr {$gx - 0.2}] [expr {$hy + 0.05}] [expr {$gx + 0.2}] $topin
            stack $gx $topin 2 3
        } else {
            rect metal2 [expr {$gx - 0.2}] [expr {$hy + 0.05}] [expr {$gx + 0.2}] [expr {$topout + 0.25}]
        }
    } else {
        if {$net eq "GLN"} {
            rect metal2 [expr {$gx - 0.2}] $lowin [expr {$gx + 0.2}] [expr {$hy + 0.32}]
            stack $gx $lowin 2 3
        } else {
            rect metal2 [expr {$gx - 0.2}] [expr {$lowout - 0.25}] [expr {$gx + 0.2}] [expr {$hy + 0.32}]
        }
    }
}
rect metal3 [expr {-$side - 0.3}] [expr {$topin - 0.25}] [expr {$side - 1.0}] [expr {$topin + 0.25}]
rect metal2 [expr {-$side + 1.0}] [expr {$topout - 0.25}] [expr {$side + 0.3}] [expr {$topout + 0.25}]
rect metal3 [expr {-$side + 1.0}] [expr {$lowin - 0.25}] [expr {$side + 0.3}] [expr {$lowin + 0.25}]
rect metal2 [expr {-$side - 0.3}] [expr {$lowout - 0.25}] [expr {$side - 1.0}] [expr {$lowout + 0.25}]

# Side columns from the bottom tracks up past the top of the coupling capacitors
set over 18.2
rect metal2 [expr {-$side - 0.3}] [expr {$lowout - 0.25}] [expr {-$side + 0.3}] $over
rect metal2 [expr {$side - 0.3}] [expr {$lowin - 0.3}] [expr {$side + 0.3}] $over
stack -$side $topin 2 3
stack $side $lowin 2 3
tag GLP metal2 [expr {-$side - 0.3}] 5.0 [expr {-$side + 0.3}] 6.0
tag GLN metal2 [expr {$side - 0.3}] 5.0 [expr {$side + 0.3}] 6.0

# LO coupling capacitors beside the quad, entered from above; bottom plates are LOP and LON
set cy -5.0
set gap 1.5
set clp [capacitor xclp [expr {-$side - $gap - $couple_w - 1.86}] $cy $couple]
set cln [capacitor xcln [expr {$side + $gap}] $cy $couple]
foreach capacitor [list $clp $cln] x [list -$side $side] name {LOP LON} {
    lassign [dict get $capacitor plate] px1 py1 px2 py2
    set mid [expr {0.5 * ($px1 + $px2)}]
    stack $x $over 2 4
    rect metal4 [expr {min($x, $mid) - 0.3}] [expr {$over - 0.3}] [expr {max($x, $mid) + 0.3}] [expr {$over + 0.3}]
    rect metal4 [expr {$mid - 0.4}] [expr {$py2 - 0.5}] [expr {$mid + 0.4}] [expr {$over + 0.3}]
    set strip [dict get $capacitor strip]
    tag $name metal4 [expr {$strip - 0.24}] [expr {$cy + 10.0}] [expr {$strip + 0.24}] [expr {$cy + 11.0}]
}

# Rebias resistors outside the coupling capacitors: top pad to the gate line, bottom pad to VLO
set ry -7.0
set rwidth [expr {1.13 + [dict get $rbias w]}]
set rbp [resistor xrbp [expr {[dict get $clp x] - 0.99 - $rwidth}] $ry $rbias]
set rbn [resistor xrbn [expr {[dict get $cln right] + 0.99}] $ry $rbias]
set vloy -9.0
foreach resistor [list $rbp $rbn] x [list -$side $side] {
    lassign [pad $resistor 0 top] tx ty
    rect metal1 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    stack $tx $ty 1 4
    rect metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$over + 0.3}]
    rect metal4 [expr {min($tx, $x)}] [expr {$over - 0.3}] [expr {max($tx, $x)}] [expr {$over + 0.3}]

    lassign [pad $resistor 0 bottom] bx by
    rect metal1 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
    stack $bx $by 1 3
    rect metal3 [expr {$bx - 0.3}] [expr {$vloy - 0.3}] [expr {$bx + 0.3}] $by
}
lassign [pad $rbp 0 bottom] bx1
lassign [pad $rbn 0 bottom] bx2
pin VLO metal3 [expr {$bx1 - 0.3}] [expr {$vloy - 0.3}] [expr {$bx2 + 0.3}] [expr {$vloy + 0.3}]

# IF loads above the quad: dummy, RLP, RLN, dummy in one ring
set lwidth [expr {1.13 + 4 * [dict get $rload w] + 3 * 0.48}]
set loads [resistor xrl [expr {-0.5 * $lwidth}] [expr {$topout + 3.0}] $rload 4]
foreach k {1 2} x {-0.9 0.9} bar [list $ifp $ifn] {
    set y [expr {0.5 * ([lindex $bar 0] + [lindex $bar 1])}]
    stack $x $y 2 4
    lassign [pad $loads $k bottom] px py
    stack $px $py 1 4
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$py + 0.3}]
    rect metal4 [expr {min($x, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($x, $px) + 0.3}] [expr {$py + 0.3}]
}
set ringright [dict get $loads right]
foreach {k edge} [list 0 [expr {[dict get $loads x] - 0.085}] 3 [expr {$ringright + 0.085}]] {
    lassign [pad $loads $k bottom] px py
    lassign [pad $loads $k top] qx qy
    rect metal1 [expr {$px - 0.4}] [expr {$py - 0.5}] [expr {$px + 0.4}] [expr {$qy + 0.5}]
    foreach y [list $py $qy] {
        rect li [expr {min($edge, $px)}] [expr {$y - 0.5}] [expr {max($edge, $px)}] [expr {$y + 0.5}]
    }
}

# IF filter capacitors above the loads, top plates on IFP and IFN, bottom plates on VDDIF
set fy [expr {[dict get $loads top] + 1.5}]
set cfp [capacitor xcfp [expr {-1.0 - $filter_w - 1.86}] $fy $filter]
set cfn [capacitor xcfn 1.0 $fy $filter]
foreach k {1 2} x {-4.5 4.5} name {IFP IFN} {
    lassign [pad $loads $k bottom] px py
    rect metal4 [expr {min($x, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($x, $px) + 0.3}] [expr {$py + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$py - 0.3}] [expr {$x + 0.3}] [expr {$fy + 1.0}]
    pin $name metal4 [expr {$x - 0.3}] [expr {$py - 0.3}] [expr {$x + 0.3}] [expr {$py + 0.3}]

    # load top pad up into the bottom plate
    lassign [pad $loads $k top] qx qy
    stack $qx $qy 1 3
    rect metal3 [expr {$qx - 0.3}] [expr {$qy - 0.3}] [expr {$qx + 0.3}] [expr {$fy + 0.5}]
}
lassign [pad $loads 1 top] qx1 qy
lassign [pad $loads 2 top] qx2
pin VDDIF metal2 [expr {$qx1 - 0.3}] [expr {$qy - 0.3}] [expr {$qx2 + 0.3}] [expr {$qy + 0.3}]

# VSS: resistor rings down to the rail under the quad
set rail -10.5
pin VSS metal2 [expr {[dict get $rbp x] - 0.5}] [expr {$rail - 0.6}] [expr {[dict get $rbn right] + 0.5}] $rail
foreach resistor [list $rbp $rbn] {
    set x [expr {[dict get $resistor x] + 0.4}]
    set by [dict get $resistor y]
    stack $x [expr {$by - 0.1}] 1 2
    rect metal2 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $by
}
set lx [dict get $loads x]
set ly [dict get $loads y]
set vssx [expr {-$side - 0.8}]
rect metal1 [expr {$vssx - 0.3}] [expr {$ly - 0.115}] [expr {$lx + 0.5}] [expr {$ly + 0.115}]
rect metal1 [expr {$vssx - 0.3}] [expr {$rail - 0.6}] [expr {$vssx + 0.3}] [expr {$ly + 0.115}]
rect via1 [expr {$vssx - 0.13}] [expr {$rail - 0.43}] [expr {$vssx + 0.13}] [expr {$rail - 0.17}]

finish mixer_quad build/layout/mixer_quad.gds
