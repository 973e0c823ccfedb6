# Mixer quad layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes: each switch in two 10 um fingers, above the faulty lvt bin of 5 um
set switch  {w 40 l 0.15 nf 4}
set rload   {w 2.85 l 5.8}
set rbias   {w 0.35 l 20}
set filter  {w 22 l 22}
set couple  {w 22 l 22}

load mixer_quad -silent
drc off

# Quad: one ring for each switching pair, in its own p-well of one deep n-well.
# Fingers run X Y Y X between shorted dummies, with X the outer switch of the pair.
set left [mos nfet_01v8_lvt xq12 -5.87 0 $switch 1 {viagb 0 viagl 100} 0]
set right [mos nfet_01v8_lvt xq34 1.85 0 $switch 1 {viagb 0 viagl 100} 0]
set finger [dict get $left finger]
set top [dict get $left top]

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
set vddy -5.0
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

# Dummies shorted to the outer drain stripes; the Y fingers joined in poly at both ends
foreach device [list $left $right] {
    set y [dict get $device y]
    rect metal1 [expr {[stripe $device 0] - 0.115}] [expr {$y + 0.395}] [expr {[stripe $device 1] + 0.115}] [expr {$y + 1.0}]
    rect metal1 [expr {[stripe $device 5] - 0.115}] [expr {$y + 0.785 + $finger - 0.215}] [expr {[stripe $device 6] + 0.115}] [expr {$y + $finger + 1.175}]
    set gx [gate $device 2]
    rect metal1 [expr {$gx - 0.145}] [expr {$y + 0.1}] [expr {$gx + 0.145}] [expr {$y + 0.625}]
    set x1 [expr {[gate $device 2] - 0.075}]
    set x2 [expr {[gate $device 3] + 0.075}]
    rect poly $x1 [expr {$y + 0.345}] $x2 [expr {$y + 0.71}]
    rect poly $x1 [expr {$y + $finger + 0.86}] $x2 [expr {$y + $finger + 1.225}]
}

# Drain tracks across both pairs, source tracks over each pair
set x1 [expr {[stripe $left 0] - 0.2}]
set x2 [expr {[stripe $right 6] + 0.2}]
foreach device [list $left $right] {
    set ifp [sdbar $device {1 5} 0.6 0.5 $x1 $x2]
    set ifn [sdbar $device {3} 1.6 0.5 $x1 $x2]
}
set mix {}
foreach device [list $left $right] name {MIXP MIXN} {
    set x [dict get $device x]
    set bar [sdbar $device {2 4} 8.6 0.5 [expr {$x - 0.3}] [expr {[stripe $device 4] + 0.2}]]
    set y [expr {0.5 * ([lindex $bar 0] + [lindex $bar 1])}]
    stack $x $y 1 2

    # body ring to its own source, and the source down to its pin
    set cx [expr {$x + 2.01}]
    stack $cx $y 2 4
    pin $name metal4 [expr {$cx - 0.3}] -6.0 [expr {$cx + 0.3}] $y
}

# Gate pads: top heads of fingers 1 and 3, bottom head of finger 4
set heads {}
foreach device [list $left $right] pair {{GLP GLN} {GLN GLP}} {
    lassign $pair outer inner
    set head [expr {$finger + 0.945}]
    foreach j {1 3} net [list $outer $inner] {
        set gx [gate $device $j]
        rect metal1 [expr {$gx - 0.145}] $head [expr {$gx + 0.145}] [expr {$head + 0.5}]
        rect via1 [expr {$gx - 0.13}] [expr {$head + 0.1}] [expr {$gx + 0.13}] [expr {$head + 0.36}]
        lappend heads [list $net top $gx $head]
    }
    set gx [gate $device 4]
    rect metal1 [expr {$gx - 0.145}] 0.05 [expr {$gx + 0.145}] 0.625
    rect via1 [expr {$gx - 0.13}] 0.12 [expr {$gx + 0.13}] 0.38
    lappend heads [list $outer bottom $gx 0.12]
}

# LO tracks: GLN on metal 3 below GLP on metal 2 at the top, both on metal 2 at the bottom
set glny [expr {$dy2 + 1.5}]
set glpy [expr {$dy2 + 2.5}]
set lowy -3.5
set side 10.0
foreach entry $heads {
    lassign $entry net end gx hy
    if {$end eq "bottom"} {
        rect metal2 [expr {$gx - 0.2}] [expr {$lowy - 0.25}] [expr {$gx + 0.2}] [expr {$hy + 0.26}]
    } elseif {$net eq "GLP"} {
        rect metal2 [expr {$gx - 0.2}] [expr {$hy + 0.05}] [expr {$gx + 0.2}] [expr {$glpy + 0.25}]
    } else {
        rect metal2 [expr {$gx - 0.2}] [expr {$hy + 0.05}] [expr {$gx + 0.2}] $glny
        stack $gx $glny 2 3
    }
}
rect metal2 -$side [expr {$glpy - 0.25}] [expr {[gate $right 3] + 0.2}] [expr {$glpy + 0.25}]
rect metal3 [expr {[gate $left 3] - 0.3}] [expr {$glny - 0.25}] $side [expr {$glny + 0.25}]
rect metal2 [expr {-$side - 0.3}] [expr {$lowy - 0.25}] [expr {[gate $left 4] + 0.2}] [expr {$lowy + 0.25}]
rect metal2 [expr {[gate $right 4] - 0.2}] [expr {$lowy - 0.25}] [expr {$side + 0.3}] [expr {$lowy + 0.25}]

# Side columns from the bottom tracks up past the top of the coupling capacitors
set over 18.2
rect metal2 [expr {-$side - 0.3}] [expr {$lowy - 0.25}] [expr {-$side + 0.3}] $over
rect metal2 [expr {$side - 0.3}] [expr {$lowy - 0.25}] [expr {$side + 0.3}] $over
stack $side $glny 2 3
tag GLP metal2 [expr {-$side - 0.3}] 5.0 [expr {-$side + 0.3}] 6.0
tag GLN metal2 [expr {$side - 0.3}] 5.0 [expr {$side + 0.3}] 6.0

# LO coupling capacitors beside the quad, entered from above; bottom plates are LOP and LON
set cy -5.0
set clp [capacitor xclp [expr {-11.5 - 23.86}] $cy $couple]
set cln [capacitor xcln 11.5 $cy $couple]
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
set rbp [resistor xrbp -37.83 $ry $rbias]
set rbn [resistor xrbn 36.35 $ry $rbias]
set vloy -8.5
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
set loads [resistor xrl -6.985 [expr {$glpy + 3.0}] $rload 4]
foreach k {1 2} x {-0.9 0.9} bar [list $ifp $ifn] {
    set y [expr {0.5 * ([lindex $bar 0] + [lindex $bar 1])}]
    stack $x $y 2 4
    lassign [pad $loads $k bottom] px py
    stack $px $py 1 4
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$py + 0.3}]
    rect metal4 [expr {min($x, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($x, $px) + 0.3}] [expr {$py + 0.3}]
}
set ringright [dict get $loads right]
foreach {k side} {0 -1 3 1} {
    lassign [pad $loads $k bottom] px py
    lassign [pad $loads $k top] qx qy
    rect metal1 [expr {$px - 0.4}] [expr {$py - 0.5}] [expr {$px + 0.4}] [expr {$qy + 0.5}]
    set edge [expr {$side < 0 ? [dict get $loads x] - 0.085 : $ringright + 0.085}]
    foreach y [list $py $qy] {
        rect li [expr {min($edge, $px)}] [expr {$y - 0.5}] [expr {max($edge, $px)}] [expr {$y + 0.5}]
    }
}

# IF filter capacitors above the loads, top plates on IFP and IFN, bottom plates on VDDIF
set fy [expr {[dict get $loads top] + 1.5}]
set cfp [capacitor xcfp -24.86 $fy $filter]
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
set rail -10.0
pin VSS metal2 [expr {[dict get $rbp x] - 0.5}] [expr {$rail - 0.6}] [expr {[dict get $rbn right] + 0.5}] $rail
foreach resistor [list $rbp $rbn] {
    set x [expr {[dict get $resistor x] + 0.4}]
    set by [dict get $resistor y]
    stack $x [expr {$by - 0.1}] 1 2
    rect metal2 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $by
}
set lx [dict get $loads x]
set ly [dict get $loads y]
rect metal1 -9.3 [expr {$ly - 0.115}] [expr {$lx + 0.5}] [expr {$ly + 0.115}]
rect metal1 -9.3 [expr {$rail - 0.6}] -8.7 [expr {$ly + 0.115}]
rect via1 -9.13 [expr {$rail - 0.43}] -8.87 [expr {$rail - 0.17}]

finish mixer_quad build/layout/mixer_quad.gds
