# Drawing helpers for the mixer leaves

# Round to the 5 nm grid, in um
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
proc stack {x y from to {half 0.2}} {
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

# MOS of the given kind with its guard ring's lower left contact centre at (x, y),
# and 'dummies' extra fingers at each end. Below L 0.19 the generator alternates
# the gate heads, so poly bars join the active gates at both ends; at longer L
# every gate has both heads and metal 1 bars join them.
proc mos {kind name x y size {dummies 0} {ring {viagb 100}} {join 1}} {
    dict with size {}
    set finger [expr {double($w) / $nf}]
    set gates [expr {$nf + 2 * $dummies}]
    place sky130_fd_pr__$kind $name $x $y \
        [concat [list w $finger l $l nf $gates topc 1 botc 1] $ring]

    set pitch [expr {max(0.48, $l + 0.29)}]
    set head [expr {max(0.145, 0.5 * $l - 0.02)}]
    set device [dict create x $x y $y l $l pitch $pitch head $head finger $finger nf $nf first $dummies \
        right [expr {$x + 1.14 + $gates * $pitch}] top [expr {$y + 1.57 + $finger}]]

    set first [gate $device $dummies]
    set last [gate $device [expr {$dummies + $nf - 1}]]
    if {!$join} {
    } elseif {$l < 0.19} {
        rect poly [expr {$first - 0.5 * $l}] [expr {$y + 0.345}] [expr {$last + 0.5 * $l}] [expr {$y + 0.71}]
        rect poly [expr {$first - 0.5 * $l}] [expr {$y + $finger + 0.86}] [expr {$last + 0.5 * $l}] [expr {$y + $finger + 1.225}]
    } elseif {$nf > 1} {
        foreach y1 [list [expr {$y + 0.395}] [expr {$y + $finger + 0.945}]] {
            rect metal1 [expr {$first - $head}] $y1 [expr {$last + $head}] [expr {$y1 + 0.23}]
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

# Metal 2 bar from x1 to x2, y1 above the bottom of the diffusion, with vias on the given stripes
proc sdbar {device list y1 height x1 x2} {
    set y1 [expr {[dict get $device y] + 0.785 + $y1}]
    set y2 [expr {$y1 + $height}]
    rect metal2 $x1 $y1 $x2 $y2
    foreach i $list {
        set x [stripe $device $i]
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    return [list $y1 $y2]
}

# High-poly resistor segments side by side in one guard ring; pads are centred
# 1.65 um in from the ring
proc resistor {name x y size {segments 1}} {
    dict with size {}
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

# MIM capacitor with the lower left corner of its metal 3 at (x, y). Its top plate
# is on metal 4, and a metal 4 strip at its right edge reaches the bottom plate.
proc capacitor {name x y size} {
    dict with size {}
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $l wmax $w lmax $l]
    return [dict create x $x y $y right [expr {$x + $w + 1.86}] top [expr {$y + $l + 0.4}] \
        strip [expr {$x + $w + 1.6}] \
        plate [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]]]
}

# Write the top cell to the GDS named last on the command line, else to the default
proc finish {cell default} {
    global argv
    set out $default
    if {[string match *.gds [lindex $argv end]]} {
        set out [lindex $argv end]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    puts [format "%s is %.2f um by %.2f um" $cell [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
    file mkdir [file dirname $out]
    gds write $out
    puts "wrote $out"
    quit -noprompt
}
