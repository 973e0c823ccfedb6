# Balun core layout

# Device sizes, as in cells/balun_core.sch
set cg    {w 120  l 0.18 nf 24}
set sink  {w 100  l 0.18 nf 20}
set balun {w 75   l 0.15 nf 15}
set rl    {w 2.85 l 1.38}
set rsink {w 10   l 1.8}
set rbias {w 1    l 60.4 segments 4}
set rload {w 5.73 l 2.25}
set cb    {w 31.5 l 31.5}
set unit  {w 2    l 2}
set pull  {w 0.35 l 12.5}

# Cc bank switches, LSB first, in 0.8 um fingers but for the LSB
set switches {
    {w 1    l 0.15 nf 1}
    {w 1.6  l 0.15 nf 2}
    {w 3.2  l 0.15 nf 4}
    {w 6.4  l 0.15 nf 8}
    {w 12.8 l 0.15 nf 16}
}

# Height of the metal 2 bars that collect the drain and source fingers
set bar 1.2

set out build/layout/balun_core.gds
if {[string match *.gds [lindex $argv end]]} {
    set out [lindex $argv end]
}

# Drawing helpers, in um
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Via stack centred on (x, y) from metal 'from' up to metal 'to', with landing pads
proc stack {x y from to {half 0.3}} {
    set grow [expr {$half + 0.1}]
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {device name x y parameters} {
    area $x $y $x $y
    magic::gencell sky130::$device $name {*}$parameters
}

# MOS with its guard ring's lower left contact centre at (x, y). The generator
# alternates the gate heads below L 0.19, so poly bars join every finger's ends
# and each finger is fed from both. Dummies add one finger at each end.
proc mos {name x y size {dummies 0}} {
    dict with size {}
    set finger [expr {double($w) / $nf}]
    set gates [expr {$nf + 2 * $dummies}]
    place sky130_fd_pr__nfet_01v8 $name $x $y \
        [list w $finger l $l nf $gates topc 1 botc 1 viagb 100]

    # finger pitch, set by the contact heads at short L
    set pitch [expr {max(0.48, $l + 0.29)}]
    set device [dict create x $x y $y pitch $pitch finger $finger nf $nf first $dummies \
        right [expr {$x + 1.14 + $gates * $pitch}] top [expr {$y + 1.57 + $finger}]]

    # join the active gates in poly at both ends
    set left [expr {[gate $device $dummies] - 0.5 * $l}]
    set right [expr {[gate $device [expr {$dummies + $nf - 1}]] + 0.5 * $l}]
    rect poly $left [expr {$y + 0.345}] $right [expr {$y + 0.71}]
    rect poly $left [expr {$y + $finger + 0.86}] $right [expr {$y + $finger + 1.225}]

    # metal 1 bars over the heads, bottom heads on even gates and top heads on odd ones
    foreach {parity y1} [list 0 [expr {$y + 0.395}] 1 [expr {$y + $finger + 0.945}]] {
        set heads {}
        for {set j $dummies} {$j < $dummies + $nf} {incr j} {
            if {$j % 2 == $parity} {
                lappend heads [gate $device $j]
            }
        }
        if {[llength $heads]} {
            rect metal1 [expr {[lindex $heads 0] - 0.145}] $y1 [expr {[lindex $heads end] + 0.145}] [expr {$y1 + 0.23}]
        }
    }
    return $device
}

proc stripe {device i} {
    return [expr {[dict get $device x] + 0.57 + $i * [dict get $device pitch]}]
}

proc gate {device j} {
    return [expr {[dict get $device x] + 0.57 + ($j + 0.5) * [dict get $device pitch]}]
}

# Stripe numbers from 'start' in steps of two over the active fingers
proc stripes {device start} {
    set list {}
    set first [dict get $device first]
    for {set i [expr {$first + $start}]} {$i <= $first + [dict get $device nf]} {incr i 2} {
        lappend list $i
    }
    return $list
}

# Metal 2 bar over the given stripes, y1 above the bottom of the diffusion
proc sdbar {device list y1 height x1 x2} {
    set y1 [expr {[dict get $device y] + 0.785 + $y1}]
    set y2 [expr {$y1 + $height}]
    rect metal2 $x1 $y1 $x2 $y2
    foreach i $list {
        set x [stripe $device $i]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    return [list $y1 $y2]
}

# Resistor segments in one guard ring, as a series string where the size gives
# segments, else as separate devices; pads are centred 1.65 um in from the ring
proc resistor {name x y size {segments 1}} {
    dict with size {}
    set l [expr {$l / ([dict exists $size segments] ? $segments : 1)}]
    set device sky130_fd_pr__res_high_po_5p73
    foreach {limit suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85} {
        if {$w <= $limit} {
            set device sky130_fd_pr__res_high_po_$suffix
            break
        }
    }
    place $device $name $x $y [list w $w l $l nx $segments wmin $w wmax $w viagb 100]
    set pads {}
    for {set k 0} {$k < $segments} {incr k} {
        set cx [expr {$x + 0.565 + 0.5 * $w + $k * ($w + 0.48)}]
        lappend pads [list $cx [expr {$y + 1.65}] $cx [expr {$y + $l + 3.64}]]
    }
    return [dict create x $x y $y pads $pads \
        right [expr {$x + 1.13 + $segments * $w + ($segments - 1) * 0.48}] top [expr {$y + $l + 5.29}]]
}

proc pad {resistor k end} {
    set centres [lindex [dict get $resistor pads] $k]
    if {$end eq "bottom"} {
        return [lrange $centres 0 1]
    }
    return [lrange $centres 2 3]
}

# MIM capacitor with the lower left corner of its metal 3 at (x, y); the outline
# gives its metal 3 and its top plate on metal 4
proc outline {x y size} {
    dict with size {}
    return [dict create x $x y $y right [expr {$x + $w + 1.86}] top [expr {$y + $l + 0.4}] \
        plate [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]]]
}

proc capacitor {name x y size} {
    dict with size {}
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $l wmax $w lmax $l]
    return [outline $x $y $size]
}

load balun_core -silent
drc off

# Place the CG column: sink resistor, sink, CG device, RL
set bottom -9.5
set r2 [resistor xr2 0 $bottom $rsink]
set m2 [mos xm2 0 0 $sink]
set m1 [mos xm1 0 [expr {[dict get $m2 top] + 1.93}] $cg]
set r1 [resistor xr1 0 [expr {[dict get $m1 top] + 1.93}] $rl]

# Place Cb, Rbb and the balun group: RD and RS between dummies, the balun device below them
set c2 [capacitor xc2 [expr {max([dict get $m1 right], [dict get $m2 right]) + 3.9}] $bottom $cb]
set r3 [resistor xr3 [expr {[dict get $c2 right] + 0.5}] $bottom $rbias]
set loadx [expr {[dict get $r3 x] + 1.5}]
set pitch [expr {max(0.48, [dict get $balun l] + 0.29)}]
set centre [expr {$loadx + 0.565 + 2.0 * [dict get $rload w] + 1.5 * 0.48}]
set m3x [expr {$centre - 0.57 - 0.5 * ([dict get $balun nf] + 2) * $pitch}]
set m3 [mos xm3 $m3x 5 $balun 1]
set loads [resistor xr45 $loadx [expr {[dict get $m3 top] + 1.43}] $rload 4]

# Sink: drain bar to IN, source bar down to the sink resistor
set inx [expr {[dict get $m2 right] + 0.8}]
set sinkin [sdbar $m2 [stripes $m2 1] 3.6 $bar [expr {[stripe $m2 1] - 0.2}] [expr {$inx + 1.0}]]
set sinksource [sdbar $m2 [stripes $m2 0] 0.2 $bar [expr {[stripe $m2 0] - 0.2}] [expr {[stripe $m2 [dict get $m2 nf]] + 0.2}]]
lassign [pad $r2 0 top] px py
rect metal2 [expr {$px - 0.75}] [expr {$py - 0.6}] [expr {$px + 0.75}] [lindex $sinksource 1]
rect via1 [expr {$px - 0.75}] [expr {$py - 0.6}] [expr {$px + 0.75}] [expr {$py + 0.6}]

# CG device: source bar to IN, drain bar to RL and the top plate of Cb
set cgin [sdbar $m1 [stripes $m1 0] 0.2 $bar [expr {[stripe $m1 0] - 0.2}] [expr {$inx + 1.0}]]
set dropx [expr {[dict get $c2 x] - 2.4}]
set cgdrain [sdbar $m1 [stripes $m1 1] 3.6 $bar [expr {[stripe $m1 1] - 0.2}] [expr {$dropx + 1.0}]]
pin IN metal2 $inx [lindex $sinkin 0] [expr {$inx + 1.0}] [lindex $cgin 1]

# cg_drain up to RL, and across to Cb on metal 4
lassign [pad $r1 0 bottom] px py
rect metal2 [expr {$px - 0.75}] [lindex $cgdrain 0] [expr {$px + 0.75}] [expr {$py + 0.6}]
rect via1 [expr {$px - 0.75}] [expr {$py - 0.6}] [expr {$px + 0.75}] [expr {$py + 0.6}]
lassign $cgdrain y1 y2
rect via2 $dropx $y1 [expr {$dropx + 1.0}] $y2
rect via3 $dropx $y1 [expr {$dropx + 1.0}] $y2
rect metal4 $dropx $y1 [expr {[lindex [dict get $c2 plate] 0] + 1.0}] $y2
tag cg_drain metal4 $dropx $y1 [expr {$dropx + 1.0}] $y2

# Gate columns at the left on metal 1: VBCS for the sink, VBCG for the CG device
foreach {device name} [list $m2 VBCS $m1 VBCG] {
    set by [dict get $device y]
    set top [expr {$by + [dict get $device finger] + 0.945}]
    set start [expr {[gate $device 0] - 0.145}]
    rect metal1 -1.5 [expr {$by + 0.395}] $start [expr {$by + 0.625}]
    rect metal1 -1.5 $top [gate $device 1] [expr {$top + 0.23}]
    pin $name metal1 -1.5 [expr {$by + 0.395}] -0.9 [expr {$top + 0.23}]
}

# Balun gate: bottom plate of Cb on metal 3 to the gate column and the end of Rbb
set by [dict get $m3 y]
set gatex [expr {$m3x - 1.6}]
set bgy [expr {$by + 4.0}]
set top [expr {$by + [dict get $m3 finger] + 0.945}]
rect metal3 [expr {[dict get $c2 right] - 1.4}] $bgy [expr {$gatex + 0.6}] [expr {$bgy + 0.8}]
rect metal1 $gatex $top [gate $m3 1] [expr {$top + 0.23}]
rect metal1 $gatex $by [expr {$gatex + 0.6}] [expr {$top + 0.23}]
stack [expr {$gatex + 0.3}] [expr {$bgy + 0.4}] 1 3
tag balun_gate metal3 $gatex $bgy [expr {$gatex + 0.6}] [expr {$bgy + 0.8}]

# Rbb: segments in series, both ends at the top
set last [expr {[dict get $rbias segments] - 1}]
for {set k 0} {$k < $last} {incr k} {
    set end [expr {$k % 2 ? "top" : "bottom"}]
    lassign [pad $r3 $k $end] ax ay
    lassign [pad $r3 [expr {$k + 1}] $end] bx
    rect metal1 $ax [expr {$ay - 0.5}] $bx [expr {$ay + 0.5}]
}
lassign [pad $r3 $last top] px py
stack $px [expr {$bgy + 0.4}] 1 3
rect metal1 [expr {$px - 0.3}] [expr {$py - 0.5}] [expr {$px + 0.3}] [expr {$bgy + 0.7}]
lassign [pad $r3 0 top] px py
pin VBB metal1 [expr {$px - 0.4}] [expr {$py - 0.9}] [expr {$px + 0.4}] [expr {$py + 0.9}]

# Balun device: each dummy's gate and both its diffusions join the output beside it
set nf [dict get $balun nf]
foreach {outer inner} [list 0 1 [expr {$nf + 2}] [expr {$nf + 1}]] {
    set x1 [expr {min([stripe $m3 $outer], [stripe $m3 $inner]) - 0.115}]
    set x2 [expr {max([stripe $m3 $outer], [stripe $m3 $inner]) + 0.115}]
    rect metal1 $x1 [expr {$by + 0.395}] $x2 [expr {$by + 1.0}]
}

# Drain bar to RD and source bar to RS. Both metal 3 columns run down over both
# bars, so each output has the same column length and the same crossing of the other bar.
set x1 [expr {[stripe $m3 0] - 0.2}]
set x2 [expr {[stripe $m3 [expr {$nf + 2}]] + 0.2}]
set outd [sdbar $m3 [concat 0 [stripes $m3 0]] 3.6 $bar $x1 $x2]
set outs [sdbar $m3 [concat [stripes $m3 1] [expr {$nf + 2}]] 0.2 $bar $x1 $x2]
foreach {k bar name} [list 1 $outd OUTD 2 $outs OUTS] {
    lassign [pad $loads $k bottom] px py
    rect via2 [expr {$px - 0.5}] [lindex $bar 0] [expr {$px + 0.5}] [lindex $bar 1]
    stack $px $py 1 3 0.5
    pin $name metal3 [expr {$px - 0.5}] [lindex $outs 0] [expr {$px + 0.5}] [expr {$py + 0.5}]
}

# OUTS column out to the Cc bank on metal 4, past the balun device
lassign [pad $loads 2 bottom] px py
set ccy [expr {[lindex $outs 0] + 0.1}]
set via4x [expr {[dict get $m3 right] + 0.6}]
rect via3 [expr {$px - 0.5}] $ccy [expr {$px + 0.5}] [expr {$ccy + 1.0}]
rect metal4 [expr {$px - 0.5}] $ccy [expr {$via4x + 1.3}] [expr {$ccy + 1.0}]

# Supply rails: VDD along the top, VSS along the bottom and up the right side
set railtop [expr {max([dict get $r1 top], [dict get $c2 top], [dict get $loads top]) + 1.0}]
set railbottom [expr {$bottom - 2.5}]
set railright [expr {[dict get $loads right] + 1.5}]
pin VDD metal2 -1.5 $railtop [expr {$railright + 1.0}] [expr {$railtop + 1.2}]
pin VSS metal2 -3.0 $railbottom [expr {$railright + 1.0}] [expr {$railbottom + 1.2}]
rect metal2 $railright $railbottom [expr {$railright + 1.0}] [expr {[dict get $loads top] - 1.0}]

# VDD to RL and RD
foreach {resistor k} [list $r1 0 $loads 1] {
    lassign [pad $resistor $k top] px py
    rect metal2 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] $railtop
    rect via1 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
}

# VSS to RS and the sink resistor
lassign [pad $loads 2 top] px py
rect metal2 [expr {$px - 0.5}] [expr {$py - 0.5}] $railright [expr {$py + 0.5}]
rect via1 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
lassign [pad $r2 0 bottom] px py
rect metal2 [expr {$px - 0.75}] $railbottom [expr {$px + 0.75}] [expr {$py + 0.5}]
rect via1 [expr {$px - 0.75}] [expr {$py - 0.5}] [expr {$px + 0.75}] [expr {$py + 0.5}]

# Load dummies shorted on metal 1 and tied to the guard ring in local interconnect
set ringright [dict get $loads right]
foreach {k side} {0 -1 3 1} {
    lassign [pad $loads $k bottom] px py
    lassign [pad $loads $k top] qx qy
    rect metal1 [expr {$px - 0.4}] [expr {$py - 0.5}] [expr {$px + 0.4}] [expr {$qy + 0.5}]
    set edge [expr {$side < 0 ? $loadx - 0.085 : $ringright + 0.085}]
    foreach y [list $py $qy] {
        rect li [expr {min($edge, $px - $side * 2.0)}] [expr {$y - 0.5}] [expr {max($edge, $px - $side * 2.0)}] [expr {$y + 0.5}]
    }
}

# Guard rings to VSS: the CG column from the left, the rest from the bottom rail and the RS strap
rect metal2 -3.0 $railbottom -2.0 [expr {[dict get $r1 y] + 0.2}]
foreach device [list $m2 $m1 $r1] {
    set by [dict get $device y]
    rect metal2 -3.0 [expr {$by - 0.5}] 0.6 [expr {$by + 0.2}]
    stack 0.4 [expr {$by - 0.1}] 1 2 0.2
}
set by [dict get $m3 y]
stack [expr {$m3x + 1.5}] [expr {$by - 0.1}] 1 2 0.2
rect metal2 [expr {$m3x + 1.0}] $railbottom [expr {$m3x + 2.0}] [expr {$by + 0.1}]
foreach {resistor x} [list $r2 [expr {[lindex [pad $r2 0 bottom] 0] + 1.25}] $r3 [expr {[dict get $r3 x] + 0.4}]] {
    set by [dict get $resistor y]
    stack $x [expr {$by - 0.1}] 1 2 0.2
    rect metal2 [expr {$x - 0.5}] $railbottom [expr {$x + 0.5}] [expr {$by + 0.1}]
}
lassign [pad $loads 3 top] px py
rect via1 [expr {$px - 0.4}] [expr {$py - 0.5}] [expr {$px + 0.4}] [expr {$py + 0.5}]

# Cc bank below the VSS rail: a MIM array in a ring of dummies, each group's switch
# under its columns, the pulldowns below the array. Metal 3 of one net keeps 1.2 um
# from the bottom plate of another, so the plates reach the switches on metal 4.
set unitpitch 5.1
set arrayx 20.0
set banktop [expr {$railbottom - 1.5}]
set yd1 [expr {$banktop - 2.4}]
set ya [expr {$yd1 - 4.8}]
set yb [expr {$ya - 3.6}]
set ys [expr {$yb - 5.0}]
set yvss [expr {$ys - 1.0}]
set yd2 [expr {$yvss - 2.7}]
set yjog [expr {$yd2 - 0.7}]
set ynode [expr {$yb - 1.6}]
proc column {col} {
    return [expr {$::arrayx + $col * $::unitpitch}]
}

# Columns: the LSB (unit a over unit b), CC1 under a dummy on OUTS, CC2, CC3, CC4
set widths {1 1 1 2 4}
set columns {}
set first {}
set col 1
foreach group {0 1 2 3 4} count $widths {
    dict set first $group $col
    for {set k 0} {$k < $count} {incr k} {
        dict set columns $col $group
        incr col
    }
}

# Place the units, and the dummies with their plates joined on metal 4
set index 6
for {set col 0} {$col <= 10} {incr col} {
    set x [column $col]
    foreach row {d1 a b d2} y [list $yd1 $ya $yb $yd2] {
        set ring [expr {$col == 0 || $col == 10 || $row eq "d1" || $row eq "d2"}]
        if {$ring || ($row eq "a" && [dict get $columns $col] == 1)} {
            capacitor xd$col$row $x $y $unit
            rect metal4 [expr {$x + 1.9}] [expr {$y + 0.8}] [expr {$x + 3.5}] [expr {$y + 1.6}]
        } else {
            capacitor xc$index $x $y $unit
            incr index
        }
    }
}
# Join the dummy ring on metal 4, but not across channel A at the right, where
# OUTS runs, and tie it up to the VSS rail at two columns
for {set col 0} {$col < 10} {incr col} {
    set x [column $col]
    foreach y [list $yd1 $yd2] {
        rect metal4 [expr {$x + 3.36}] [expr {$y + 0.8}] [expr {$x + $unitpitch + 0.6}] [expr {$y + 1.6}]
    }
}
set x [column 0]
rect metal4 [expr {$x + 0.6}] [expr {$yd2 + 1.0}] [expr {$x + 1.8}] [expr {$yd1 + 1.0}]
set x [column 10]
rect metal4 [expr {$x + 0.6}] [expr {$yd2 + 1.0}] [expr {$x + 1.8}] [expr {$ya + 1.0}]
foreach col {0 5} {
    set x [expr {[column $col] + 1.2}]
    rect metal4 [expr {$x - 0.6}] [expr {$yd1 + 1.0}] [expr {$x + 0.6}] [expr {$railbottom + 0.6}]
    stack $x [expr {$railbottom + 0.6}] 2 4
}

# Top plates on metal 4 up to the OUTS bus in channel A
for {set col 1} {$col <= 9} {incr col} {
    set x [column $col]
    set low [expr {$col == 1 ? $ya : $yb}]
    rect metal4 [expr {$x + 0.6}] [expr {$low + 0.395}] [expr {$x + 1.8}] [expr {$ya + 3.65}]
}
set outsy [expr {$ya + 3.4}]
rect metal4 [expr {[column 1] + 0.6}] [expr {$outsy - 0.25}] [expr {$via4x + 1.3}] [expr {$outsy + 0.25}]
rect metal4 [expr {$via4x - 0.1}] [expr {$outsy - 0.6}] [expr {$via4x + 1.3}] [expr {$outsy + 0.6}]

# OUTS on metal 5 from the strip off the OUTS column down to the bus
rect metal4 [expr {$via4x - 0.1}] [expr {$ccy - 0.2}] [expr {$via4x + 1.3}] [expr {$ccy + 1.2}]
rect via4 $via4x [expr {$ccy - 0.1}] [expr {$via4x + 1.2}] [expr {$ccy + 1.1}]
rect metal5 [expr {$via4x - 0.2}] [expr {$outsy - 0.8}] [expr {$via4x + 1.4}] [expr {$ccy + 1.3}]
rect via4 $via4x [expr {$outsy - 0.6}] [expr {$via4x + 1.2}] [expr {$outsy + 0.6}]

# Bottom plates: each column's strips joined through the row gap and down to channel B
for {set col 1} {$col <= 9} {incr col} {
    set x [column $col]
    set top [expr {$col <= 2 ? $yb + 0.5 : $ya + 2.34}]
    rect metal4 [expr {$x + 3.36}] [expr {$ynode - 0.3}] [expr {$x + 3.84}] $top
    stack [expr {$x + 3.6}] $ynode 2 4 0.2
}

# LSB middle node: unit a's strip across the row gap to unit b's top plate, and down the column gap
set x [column 1]
set gap [expr {$ya - 0.6}]
rect metal4 [expr {$x + 3.36}] [expr {$gap - 0.3}] [expr {$x + 3.84}] [expr {$ya + 0.5}]
rect metal4 [expr {$x - 0.9}] [expr {$gap - 0.3}] [expr {$x + 3.84}] [expr {$gap + 0.3}]
rect metal4 [expr {$x + 0.6}] [expr {$yb + 1.5}] [expr {$x + 1.8}] $gap
rect metal4 [expr {$x - 0.9}] [expr {$ynode - 0.3}] [expr {$x - 0.4}] $gap
set middle [expr {$x - 0.65}]
stack $middle $ynode 1 4 0.2

# Switches in channel B: gate pin at the left, source and ring down to the VSS line,
# drain out to the right under the group's node line
set drops [dict create mid $middle]
set draintops {}
foreach bit {0 1 2 3 4} {
    set size [lindex $switches $bit]
    set nf [dict get $size nf]
    set xs [expr {[column [dict get $first $bit]] + ($bit == 0 ? 2.3 : 2.0)}]
    set device [mos xm[expr {$bit + 4}] $xs $ys $size]
    set finger [dict get $device finger]
    set right [expr {[dict get $device right] + 0.6}]
    dict set drops $bit $right

    rect metal1 [expr {$xs - 1.0}] [expr {$ys + 0.395}] [expr {[gate $device 0] - 0.145}] [expr {$ys + 0.625}]
    pin CC$bit metal1 [expr {$xs - 1.0}] [expr {$ys + 0.395}] [expr {$xs - 0.7}] [expr {$ys + 0.625}]

    # widen the stripes round the short vias, and the gate heads at the top
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe $device $i]
        rect metal1 [expr {$x - 0.16}] [expr {$ys + 0.785}] [expr {$x + 0.16}] [expr {$ys + 0.785 + $finger}]
    }
    set head [expr {$ys + $finger + 0.945}]
    rect metal1 [expr {[gate $device 0] - 0.3}] $head [expr {[gate $device [expr {$nf - 1}]] + 0.3}] [expr {$head + 0.23}]

    if {$nf == 1} {
        set low [expr {$ys + 1.125}]
        set high [expr {$ys + 1.445}]
        foreach i {0 1} {
            set x [stripe $device $i]
            rect via1 [expr {$x - 0.13}] [expr {$ys + 1.155}] [expr {$x + 0.13}] [expr {$ys + 1.415}]
        }
        rect metal2 [expr {$xs - 0.6}] $low [expr {[stripe $device 0] + 0.13}] $high
        rect metal2 [expr {[stripe $device 1] - 0.13}] $low [expr {$right + 0.2}] $high
        set sourcetop $high
    } else {
        set sourcetop [lindex [sdbar $device [stripes $device 0] 0.06 0.26 [expr {$xs - 0.6}] [expr {[stripe $device $nf] + 0.2}]] 1]
        lassign [sdbar $device [stripes $device 1] 0.48 0.26 [expr {[stripe $device 1] - 0.2}] [expr {$right + 0.2}]] low high
    }
    rect metal2 [expr {$xs - 0.6}] [expr {$yvss - 0.3}] [expr {$xs - 0.2}] $sourcetop
    stack [expr {$xs + 0.4}] [expr {$ys - 0.1}] 1 2 0.2
    rect metal2 [expr {$xs - 0.6}] [expr {$ys - 0.5}] [expr {$xs + 0.6}] [expr {$ys + 0.2}]

    # node line from the group's stacks down to the drain, and the drop to the pulldown
    set last [expr {[column [expr {[dict get $first $bit] + [lindex $widths $bit] - 1}]] + 3.6}]
    rect metal2 [expr {[column [dict get $first $bit]] + 3.3}] [expr {$ynode - 0.15}] [expr {max($last + 0.3, $right + 0.15)}] [expr {$ynode + 0.15}]
    rect metal2 [expr {$right - 0.15}] $low [expr {$right + 0.15}] $ynode
    rect via1 [expr {$right - 0.13}] $low [expr {$right + 0.13}] $high
    rect metal1 [expr {$right - 0.23}] [expr {$low - 0.1}] [expr {$right + 0.23}] [expr {$high + 0.1}]
    dict set draintops $bit $high
}

# VSS line under the switches, up the left of the array to the rail
rect metal2 [expr {$arrayx - 2.0}] [expr {$yvss - 0.3}] [expr {[column 10] + 3.86}] [expr {$yvss + 0.3}]
rect metal2 [expr {$arrayx - 2.0}] [expr {$yvss - 0.3}] [expr {$arrayx - 1.0}] [expr {$railbottom + 0.5}]

# Pulldown strings below the array, eight segments each with both ends at the top
foreach net {mid 0 1 2 3 4} k {0 1 2 3 4 5} {
    set string [resistor xr[expr {6 + 8 * $k}] [expr {$arrayx + 1.0 + 8.4 * $k}] [expr {$yd2 - 1.6 - 17.8}] $pull 8]
    foreach {a end} {0 bottom 1 top 2 bottom 3 top 4 bottom 5 top 6 bottom} {
        lassign [pad $string $a $end] ax ay
        lassign [pad $string [expr {$a + 1}] $end] bx
        rect metal1 [expr {$ax - 0.125}] [expr {$ay - 0.3}] [expr {$bx + 0.125}] [expr {$ay + 0.3}]
    }

    # VSS end up to the VSS line, joining the string's guard ring on the way
    lassign [pad $string 7 top] cx cy
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - 0.3}] [expr {$cx + 0.2}] [expr {$yvss + 0.2}]
    rect via1 [expr {$cx - 0.13}] [expr {$yvss - 0.13}] [expr {$cx + 0.13}] [expr {$yvss + 0.13}]

    # node end: the drop on metal 1 from the switch, then across on metal 2 below the dummies
    lassign [pad $string 0 top] cx cy
    set drop [dict get $drops $net]
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - 0.3}] [expr {$cx + 0.2}] [expr {$cy + 0.3}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    rect metal2 [expr {$cx - 0.15}] [expr {$cy - 0.2}] [expr {$cx + 0.15}] [expr {$yjog + 0.15}]
    rect metal2 [expr {min($cx, $drop) - 0.2}] [expr {$yjog - 0.15}] [expr {max($cx, $drop) + 0.2}] [expr {$yjog + 0.15}]
    rect via1 [expr {$drop - 0.13}] [expr {$yjog - 0.13}] [expr {$drop + 0.13}] [expr {$yjog + 0.13}]
    rect metal1 [expr {$drop - 0.23}] [expr {$yjog - 0.23}] [expr {$drop + 0.23}] [expr {$yjog + 0.23}]
    set top [expr {$net eq "mid" ? $ynode : [dict get $draintops $net]}]
    rect metal1 [expr {$drop - 0.15}] $yjog [expr {$drop + 0.15}] $top
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
set scale [cif scale out]
puts [format "balun_core is %.2f um by %.2f um" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
