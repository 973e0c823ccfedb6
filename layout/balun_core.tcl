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
set cc    {w 5.55 l 5.55}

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
        rect metal1 [expr {[lindex $heads 0] - 0.145}] $y1 [expr {[lindex $heads end] + 0.145}] [expr {$y1 + 0.23}]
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

# MIM capacitor with the lower left corner of its metal 3 at (x, y)
proc capacitor {name x y size} {
    dict with size {}
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $l wmax $w lmax $l]
    return [dict create x $x y $y right [expr {$x + $w + 1.86}] top [expr {$y + $l + 0.4}] \
        plate [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]]]
}

load balun_core -silent
drc off

# Place the CG column: sink resistor, sink, CG device, RL
set bottom -9.5
set r2 [resistor xr2 0 $bottom $rsink]
set m2 [mos xm2 0 0 $sink]
set m1 [mos xm1 0 [expr {[dict get $m2 top] + 1.93}] $cg]
set r1 [resistor xr1 0 [expr {[dict get $m1 top] + 1.93}] $rl]

# Place Cb, Rbb and the balun group: RD and RS between dummies, the balun device below them, Cc beside it
set c2 [capacitor xc2 [expr {max([dict get $m1 right], [dict get $m2 right]) + 3.9}] $bottom $cb]
set r3 [resistor xr3 [expr {[dict get $c2 right] + 0.5}] $bottom $rbias]
set loadx [expr {[dict get $r3 x] + 1.5}]
set pitch [expr {max(0.48, [dict get $balun l] + 0.29)}]
set centre [expr {$loadx + 0.565 + 2.0 * [dict get $rload w] + 1.5 * 0.48}]
set m3x [expr {$centre - 0.57 - 0.5 * ([dict get $balun nf] + 2) * $pitch}]
set m3 [mos xm3 $m3x 5 $balun 1]
set loads [resistor xr45 $loadx [expr {[dict get $m3 top] + 1.43}] $rload 4]
set c3 [capacitor xc3 [expr {[dict get $m3 right] + 1.0}] 5.5 $cc]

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

# Cc top plate from the OUTS column on metal 4
lassign [pad $loads 2 bottom] px py
set ccy [expr {[lindex $outs 0] + 0.1}]
rect via3 [expr {$px - 0.5}] $ccy [expr {$px + 0.5}] [expr {$ccy + 1.0}]
rect metal4 [expr {$px - 0.5}] $ccy [expr {[lindex [dict get $c3 plate] 0] + 1.0}] [expr {$ccy + 1.0}]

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

# Cc bottom plate to the right rail
set cy [expr {[dict get $c3 y] + 1.0}]
rect metal3 [expr {[dict get $c3 right] - 1.0}] $cy [expr {$railright + 1.0}] [expr {$cy + 1.0}]
rect via2 $railright $cy [expr {$railright + 1.0}] [expr {$cy + 1.0}]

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

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
set scale [cif scale out]
puts [format "balun_core is %.2f um by %.2f um" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
