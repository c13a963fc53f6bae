# ------------------------------------------------------------------------------
# quaddiv.tcl    Magic layout of the 1:4 quadrature divider
# ------------------------------------------------------------------------------

# ==============================================================================
# Drawing primitives (microns)
# ==============================================================================

units microns
load quaddiv
snap internal

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
               [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via1 with the extra metal on the long side: v runs along y, h along x
proc via1 {x y along} {
    if {$along eq "v"} {set size {0.26 0.32}} else {set size {0.32 0.26}}
    centred metal1 $x $y {*}$size
    centred metal2 $x $y {*}$size
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

# A generated kit cell placed with its origin at (x, y), mirrored in x with
# flip and in y with turn
proc place {device x y flip turn args} {
    set saved [units]
    units internal
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    units {*}$saved
    load quaddiv
    box values 0 0 0 0
    set orientation [lindex {0 h v 180} [expr {$flip + 2 * $turn}]]
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# ==============================================================================
# Device groups
# ==============================================================================

# Every pin leaves its device on a vertical stub into the gap below its row
# (down) or above it (up). Gap g lies between rows g-1 and g.
set pins {}

proc pin {net x y direction {layer metal2}} {
    set gap [expr {$direction eq "up" ? $::row + 1 : $::row}]
    lappend ::pins [list $net [grid $x] [grid $y] $direction $layer $gap]
}

# Transistors of one group share a generator cell and its guard ring.
# Fingers are listed left to right as {drain gate source}, or dummy. Each
# finger has a diffusion of its own, so a dummy is tied to the rail alone.
proc mos_size {model w l nf} {
    set offset [expr {max($l, 0.19) / 2.0 + 0.145}]
    set pitch [expr {2 * $offset + 0.57}]
    set inner [expr {($nf - 1) / 2.0 * $pitch + $offset + 0.485}]
    if {[string match *pfet* $model]} {
        set halfw [expr {$inner + 0.35}]
        set halfh [expr {$w / 2.0 + 1.095}]
    } else {
        set halfw [expr {$inner + 0.295}]
        set halfh [expr {$w / 2.0 + 0.995}]
    }
    return [list $halfw $halfh $offset $pitch $inner]
}

# With short gates the generator alternates the poly contact between
# fingers, and a long gate keeps it at the bottom of the unturned cell.
proc contact_below {alternate flip turn nf j} {
    set k [expr {$flip ? $nf - 1 - $j : $j}]
    if {$alternate} {return [expr {($k % 2 == 0) != $turn}]}
    return [expr {!$turn}]
}

proc mos {model w l fingers x y flip turn} {
    set nf [llength $fingers]
    lassign [mos_size $model $w $l $nf] halfw halfh offset pitch inner
    set pmos [string match *pfet* $model]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set padoff [expr {$pmos ? 0.32 : 0.275}]
    set guardy [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    place sky130_fd_pr__$model $x $y $flip $turn w $w l $l nf $nf doverlap 0 \
        guard 1 viagb 100 viagt 100
    set alternate [expr {$l < 0.26}]

    # guard ring to the rail, on the side of the drain and source stripes
    set side -1
    for {set j 0} {$j < $nf} {incr j} {
        if {[lindex $fingers $j] ne "dummy"} {
            if {[contact_below $alternate $flip $turn $nf $j]} {set side 1}
            break
        }
    }
    set guard [expr {$y + $side * $guardy}]
    set tap [expr {$flip ? $x + $inner : $x - $inner}]
    via1 $tap $guard h
    pin $rail $tap $guard [expr {$side > 0 ? "up" : "down"}]

    # fingers
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        set bottom [contact_below $alternate $flip $turn $nf $j]
        # A long gate or a lone finger has a contact on both sides. The unused
        # one is widened away from the diffusion, since below l 0.4 its metal1
        # is under the minimum area.
        if {(!$alternate || $nf == 1) && $l < 0.4} {
            set sign [expr {$bottom ? 1 : -1}]
            set edge [expr {$y + $sign * ($w / 2.0 + $padoff - 0.115)}]
            rect metal1 [expr {$fx - 0.155}] $edge [expr {$fx + 0.155}] [expr {$edge + $sign * 0.33}]
        }
        set finger [lindex $fingers $j]
        if {$finger eq "dummy"} {
            set sign [expr {$bottom ? -1 : 1}]
            rect metal1 [expr {$fx - $offset - 0.115}] [expr {$y + $sign * $guardy}] \
                [expr {$fx + $offset + 0.115}] [expr {$y + $sign * ($w / 2.0 - 0.1)}]
            continue
        }
        lassign $finger drain gate source
        # drains of neighbouring fingers face each other, and so do sources
        if {$j % 2 == 0} {lassign [list $source $drain] drain source}
        if {$bottom} {
            set pady [expr {$y - $w / 2.0 - $padoff}]
            set stripey [expr {$y + $w / 2.0 - 0.16}]
            set gatedir down
            set stripedir up
        } else {
            set pady [expr {$y + $w / 2.0 + $padoff}]
            set stripey [expr {$y - $w / 2.0 + 0.16}]
            set gatedir up
            set stripedir down
        }
        via1 $fx $pady h
        pin $gate $fx $pady $gatedir
        foreach net [list $drain $source] side {-1 1} {
            set sx [expr {$fx + $side * $offset}]
            via1 $sx $stripey v
            pin $net $sx $stripey $stripedir
        }
    }
    return [list $halfw $halfh]
}

# High-resistance poly, upright, bottom net below and top net above. A long
# one is folded into an odd number of segments, whose ends the generator
# leaves on local interconnect.
proc res_size {model l segments} {
    if {$segments > 1} {
        return [list [expr {($segments - 1) / 2.0 * 1.17 + 1.12}] [expr {$l / 2.0 + 3.455}]]
    }
    return [list [expr {$model eq "0p69" ? 1.12 : 2.2}] [expr {$l / 2.0 + 2.855}]]
}

proc resistor {model l top bottom x y flip segments} {
    set mirror [expr {$flip ? -1 : 1}]
    if {$segments > 1} {
        place sky130_fd_pr__res_high_po_$model $x $y $flip 0 l $l nx $segments snake 1 \
            guard 1 viagb 100
        set end [expr {($segments - 1) / 2.0 * 1.17}]
        set pady [expr {$l / 2.0 + 1.6}]
        foreach side {-1 1} net [list $bottom $top] {
            set px [expr {$x + $mirror * $side * $end}]
            set py [expr {$y + $side * $pady}]
            centred metal1 $px $py 0.59 2.1
            centred mcon $px $py 0.47 1.98
            via1 $px $py v
            pin $net $px $py [expr {$side < 0 ? "down" : "up"}]
        }
        set tiex $end
        set tiey [expr {$y - $l / 2.0 - 3.245}]
    } else {
        place sky130_fd_pr__res_high_po_$model $x $y $flip 0 l $l guard 1 viagb 100
        set padx [expr {$model eq "0p69" ? 0 : 0.7}]
        set pady [expr {$l / 2.0 + 1.0}]
        foreach side {-1 1} net [list $bottom $top] {
            foreach dx [lsort -unique [list [expr {-$padx}] $padx]] {
                via1 [expr {$x + $dx}] [expr {$y + $side * $pady}] v
                pin $net [expr {$x + $dx}] [expr {$y + $side * $pady}] \
                    [expr {$side < 0 ? "down" : "up"}]
            }
        }
        set tiex [expr {$model eq "0p69" ? -0.6 : -1.5}]
        set tiey [expr {$y - $l / 2.0 - 2.645}]
    }
    set tiex [expr {$x + $mirror * $tiex}]
    via1 $tiex $tiey h
    pin VSS $tiex $tiey down
    return [res_size $model $l $segments]
}

# MIM capacitor; both plates leave on metal4, the top plate either way
set plates {}

proc mim {w l top bottom x y flip topdir} {
    set mirror [expr {$flip ? -1 : 1}]
    place sky130_fd_pr__cap_mim_m3_1 $x $y $flip 0 w $w l $l
    set plate [expr {$topdir eq "up" ? $l / 2.0 - 0.195 : -$l / 2.0 + 0.195}]
    pin $top [expr {$x - $mirror * 0.73}] [expr {$y + $plate}] $topdir metal4
    pin $bottom [expr {$x + $mirror * ($w / 2.0 + 0.67)}] [expr {$y + $l / 2.0 + 0.14}] up metal4
    set half [expr {$w / 2.0 + 0.93}]
    lappend ::plates [list [expr {$x - $half}] [expr {$x + $half}] \
                           [expr {$y - $l / 2.0 - 0.2}] [expr {$y + $l / 2.0 + 0.2}]]
    return [list $half [expr {$l / 2.0 + 0.2}]]
}

proc item_size {item} {
    lassign $item kind a b c
    switch $kind {
        mos {
            lassign [mos_size $a $b $c [llength [lindex $item 4]]] halfw halfh
            return [list $halfw $halfh]
        }
        res {
            return [res_size $a $b [lindex $item 6]]
        }
        mim {
            return [list [expr {$a / 2.0 + 0.93}] [expr {$b / 2.0 + 0.2}]]
        }
    }
}

# Furthest pin below and above the item's centre. Tracks may run over the
# cells, since no cell uses metal3, but not over a capacitor's plate.
proc item_reach {item} {
    lassign $item kind a b c
    switch $kind {
        mos {
            lassign $item kind model w l fingers flip turn
            set nf [llength $fingers]
            set pmos [string match *pfet* $model]
            set pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275) + 0.13}]
            set guard [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785) + 0.13}]
            set sides {}
            for {set j 0} {$j < $nf} {incr j} {
                if {[lindex $fingers $j] ne "dummy"} {
                    lappend sides [contact_below [expr {$l < 0.26}] $flip $turn $nf $j]
                }
            }
            set sides [lsort -unique $sides]
            if {[llength $sides] > 1} {return [list $guard $guard]}
            return [expr {$sides ? [list $pad $guard] : [list $guard $pad]}]
        }
        res {
            set half [lindex [item_size $item] 1]
            return [list $half $half]
        }
        mim {
            set half [expr {[lindex [item_size $item] 1] + 1.4}]
            return [list $half $half]
        }
    }
}

proc item_draw {item x y} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind model w l fingers flip turn
            mos $model $w $l $fingers $x $y $flip $turn
        }
        res {
            lassign $item kind model l top bottom flip segments
            resistor $model $l $top $bottom $x $y $flip $segments
        }
        mim {
            lassign $item kind w l top bottom flip topdir
            mim $w $l $top $bottom $x $y $flip $topdir
        }
    }
}

# ==============================================================================
# Floorplan
# ==============================================================================

# Rows from the clock inputs (bottom) to the phase and D2 outputs (top), each
# item at its own x. The block is mirrored about x = 0, with the true side
# (CKP, I, Q, clock2m) on the left. The slave and the master above it hold
# the same cells, turned upside down against each other, and each latch has
# its half of the clock buffer on its outer side, so that no clock wire
# crosses a row and clocks and s1tail mirror clockm and m1tail. A
# right-hand cell is the left one flipped, with drain and source swapped
# where an odd finger count would otherwise put them in the wrong stripes.
set D dummy
set rows {}

# coupling and bias capacitors
lappend rows [list \
    {-26.89 {mim 16 16 gatebias VSS 0 up}} \
    { -8.63 {mim 14 14 CKP gatep 0 down}} \
    {  8.63 {mim 14 14 CKN gaten 1 down}} \
    { 26.89 {mim 16 16 switchbias2 VSS 1 up}}]

# bias mirrors, replicas and resistors, the gate resistors mirrored
set pd {pmirror pmirror VDD}
set pg {gatebias pmirror VDD}
set p1 {switchbias1 pmirror VDD}
set p2 {switchbias2 pmirror VDD}
lappend rows [list \
    {-38.53 {mim 22 22 switchbias1 VSS 0 up}} \
    [list -17.85 [list mos pfet_01v8 12 0.5 [list $D $pd $pg $p1 $p2 $p2 $p1 $pg $pd $D] 0 0]] \
    { -6.81 {res 0p69 14.04 gatep gatebias 0 3}} \
    [list 0 [list mos nfet_01v8_lvt 2 0.15 [list $D {gatebias gatebias VSS} \
        {switchbias1 switchbias1 swref1} {switchbias2 switchbias2 swref2} $D] 0 0]] \
    {  6.81 {res 0p69 14.04 gaten gatebias 1 3}} \
    [list 13.715 [list mos nfet_01v8 4 0.5 [list $D {IB_DIV IB_DIV VSS} {pmirror IB_DIV VSS} $D] 0 0]] \
    { 20.62 {res 0p69 11.44 swref1 VSS 0 3}} \
    { 25.43 {res 0p69 22 swref2 VSS 0 1}} \
    { 30.15 {res 2p85 8.91 clocktop VDD 0 1}}]

# slave's half of the clock buffer and its load resistor. Two fingers of
# 10 um in place of four of 5 um let the master's half, which this one
# mirrors, fit between the Q and I spines.
set bp {clockm gatep VSS}
set bn {VSS gaten clocks}
lappend rows [list \
    [list 6.25 [list mos nfet_01v8_lvt 10 0.15 [list $D $bn $D $bn $D] 1 1]] \
    { 14.0 {res 2p85 9.77 clocks clocktop 1 1}}]

# First stage: hold pair on the axis, so that its crossed gates stay short,
# then the switch halves, the sampling pair and the loads. Each latch faces
# its own half of the clock buffer with its clock, tail and drain pins, and
# the other latch with its gates and load drains.
proc latch {clock tail true complement gate gatebar up} {
    set D dummy
    lassign [expr {$up ? {1 1 0 0} : {0 0 1 1}}] load pair switch hold
    return [list \
        [list -15.12 [list mos pfet_01v8_lvt 3 0.35 \
            [list $D [list $true $clock VDD] [list $true $clock VDD] $D] 0 $load]] \
        [list -8.43 [list mos nfet_01v8_lvt 4 0.15 \
            [list $D [list $true $gate $tail] $D [list $true $gate $tail] $D] 0 $pair]] \
        [list -3.69 [list mos nfet_01v8_lvt 7 0.15 [list [list $clock switchbias1 $tail]] 0 $switch]] \
        [list 0 [list mos nfet_01v8_lvt 0.8 0.15 \
            [list [list $true $complement VSS] $D [list VSS $true $complement]] 0 $hold]] \
        [list 3.69 [list mos nfet_01v8_lvt 7 0.15 [list [list $tail switchbias1 $clock]] 1 $switch]] \
        [list 8.43 [list mos nfet_01v8_lvt 4 0.15 \
            [list $D [list $tail $gatebar $complement] $D [list $tail $gatebar $complement] $D] 1 $pair]] \
        [list 15.12 [list mos pfet_01v8_lvt 3 0.35 \
            [list $D [list $complement $clock VDD] [list $complement $clock VDD] $D] 1 $load]]]
}

# slave, samples I and IB crosswise, then master
lappend rows [latch clocks s1tail Q QB IB I 0]
lappend rows [latch clockm m1tail I IB Q QB 1]

# master's half of the clock buffer, the slave's turned and mirrored
lappend rows [list \
    {-14.0 {res 2p85 9.77 clocktop clockm 0 1}} \
    [list -6.25 [list mos nfet_01v8_lvt 10 0.15 [list $D $bp $D $bp $D] 0 0]]]

# followers with their sinks, Q and QB on dummy followers for equal loads
set sq  {dummyq IB_DIV VSS}
set si  {clock2m IB_DIV VSS}
set sib {clock2s IB_DIV VSS}
set sqb {dummyqb IB_DIV VSS}
lappend rows [list \
    [list -14.435 [list mos nfet_01v8 6 0.5 [list $D $sq $sq $sq $sq $si $si $si $si $D] 0 0]] \
    [list -3.42 [list mos nfet_01v8_lvt 8 0.15 \
        [list $D {VDD I clock2m} $D {VDD Q dummyq} $D] 0 1]] \
    [list 3.42 [list mos nfet_01v8_lvt 8 0.15 \
        [list $D {dummyqb QB VDD} $D {clock2s IB VDD} $D] 1 1]] \
    [list 14.435 [list mos nfet_01v8 6 0.5 [list $D $sib $sib $sib $sib $sqb $sqb $sqb $sqb $D] 1 0]]]

# Second stage, master on the left and slave on the right, with the
# sampling pairs meeting on the axis. Only the loads face the other way, so
# that their gates join the switch sources and the followers on one track.
# The slave's loads put slave2p outside, which gives both nodes of each latch
# tracks of equal length.
lappend rows [list \
    [list -14.545 [list mos pfet_01v8 1.5 0.15 \
        [list {D2N clock2m VDD} $D {D2P clock2m VDD}] 0 0]] \
    [list -9.75 [list mos nfet_01v8_lvt 0.42 0.15 \
        [list {D2N D2P VSS} $D {D2P D2N VSS}] 0 1]] \
    [list -6.06 [list mos nfet_01v8_lvt 3 0.15 [list {m2tail switchbias2 clock2m}] 0 1]] \
    [list -2.37 [list mos nfet_01v8_lvt 2 0.15 \
        [list {D2N slave2n m2tail} $D {D2P slave2p m2tail}] 0 1]] \
    [list 2.37 [list mos nfet_01v8_lvt 2 0.15 \
        [list {s2tail D2N slave2p} $D {s2tail D2P slave2n}] 1 1]] \
    [list 6.06 [list mos nfet_01v8_lvt 3 0.15 [list {clock2s switchbias2 s2tail}] 1 1]] \
    [list 9.75 [list mos nfet_01v8_lvt 0.42 0.15 \
        [list {VSS slave2n slave2p} $D {VSS slave2p slave2n}] 1 1]] \
    [list 14.545 [list mos pfet_01v8 1.5 0.15 \
        [list {VDD clock2s slave2n} $D {VDD clock2s slave2p}] 1 0]]]

# ==============================================================================
# Routes
# ==============================================================================

# Each gap holds metal3 tracks on a 0.8 um pitch, listed from the bottom.
# A track is a net, or net:up or net:down for the pins of the row below or
# above alone, where one track for both would let stubs of two nets overlap.
# A track spans its pins and the spines of its net. The true and complement
# nets of a pair take mirrored pins and spines, so their tracks are mirror
# images, and a crossing pair (I and IB to the slave's gates) takes two
# levels with equal spans. An empty level ({}) gives both nets of a pair
# alike neighbours.
# The order of each gap was set by comparing the extracted capacitance of
# the pairs, which it moves by up to 5 %.
#
# A phase track must couple equally to both nets of the other pair, since
# the drains and gates on each side of the axis already tie I to Q and IB
# to QB. Between the latches IB:up therefore lies next to Q:up and I:up
# next to QB:up, and VDD keeps the master's Q and QB gates away from them.
# Empty levels beside the second stage's latch nodes lighten D2P and
# slave2p, so that D2 settles within the divider bench's first 12 periods
# at 4.6 GHz at ss, 1.71 V, -40 C.
set pitch 0.8
set gaps {
    {}
    {VSS gatebias {pmirror switchbias2} VDD {switchbias1 swref2 IB_DIV} {gatep gaten}}
    {{switchbias1 swref2} switchbias2 {gatebias swref1} pmirror {VDD IB_DIV} VSS clocktop
     {gatep gaten}}
    {VSS:up clocks s1tail {Q QB} VSS:down}
    {IB:up Q:up QB:up I:up {} VDD {Q:down QB:down} {} switchbias1 IB:down I:down}
    {VSS:up {I IB} m1tail clockm VSS:down}
    {gatep clocktop IB_DIV {Q QB} {I IB}}
    {VSS:up VDD {dummyq dummyqb} {clock2m clock2s} {} {D2P slave2p} {m2tail s2tail} {D2N slave2n}
     VSS:down}
    {VDD {} D2P slave2p {} D2N slave2n {} switchbias2}
}

# Metal4 spines {net x from to}: from and to are {gap level}, or top for the
# upper edge. The phases start and end together, so that each pair carries
# equal metal4 whether or not a gap needs it. For the same reason the gaten
# spine rises as far as the gatep spine, which reaches the master's half of
# the clock buffer. Q and QB start below the clocks track, so that they
# cross it as I and IB cross clockm. clocktop stands 10 um from the gatep
# spine, because 2 um from it the clocktop spine added 5 fF to the gate node.
# The I and Q spines stand more than the extraction's 8 um halo apart,
# because each would otherwise couple to the quadrature spine on its own
# side of the axis alone.
set spines {
    {VSS          -24.0  {1 0} top}
    {VSS           24.0  {1 0} top}
    {VDD          -26.0  {1 3} top}
    {VDD           26.0  {4 5} top}
    {IB_DIV        29.0  {1 4} top}
    {switchbias2   27.62 {1 2} {8 8}}
    {switchbias1    0.0  {1 4} {4 8}}
    {gatebias     -10.0  {1 1} {2 2}}
    {pmirror      -13.0  {1 2} {2 3}}
    {swref2         3.0  {1 4} {2 0}}
    {gatep        -20.0  {1 5} {6 0}}
    {gaten         20.0  {1 5} {6 0}}
    {clocktop     -30.0  {2 6} {6 1}}
    {I            -10.5  {4 0} top}
    {IB            10.5  {4 0} top}
    {Q             -2.0  {3 0} top}
    {QB             2.0  {3 0} top}
    {D2P           -5.0  {7 4} top}
    {D2N           -7.0  {7 4} top}
    {slave2p        5.0  {7 4} {8 6}}
    {slave2n        7.0  {7 4} {8 6}}
}

set top_ports    {I -10.5 IB 10.5 Q -2.0 QB 2.0 D2P -5.0 D2N -7.0 VDD 26.0 VSS -24.0 IB_DIV 29.0}
set bottom_ports {CKP CKN}
set port_order   {VDD VSS CKP CKN I IB Q QB D2P D2N IB_DIV}

# ==============================================================================
# Placement
# ==============================================================================

# Rows and gaps from the bottom. A gap starts beyond the furthest pin of
# the row below it, and cells of neighbouring rows keep 0.8 um apart.
set y 0.6
set gap_base {}
set centres {}
set previous {}
foreach items $rows {
    lassign {0 0 0} half below above
    foreach entry $items {
        set item [lindex $entry 1]
        set half [expr {max($half, [lindex [item_size $item] 1])}]
        lassign [item_reach $item] down up
        set below [expr {max($below, $down)}]
        set above [expr {max($above, $up)}]
    }
    if {$previous ne ""} {
        lassign $previous centre half_previous above_previous
        set y [expr {$centre + $above_previous + 0.45}]
    }
    lappend gap_base $y
    set levels [llength [lindex $gaps [llength $centres]]]
    set centre [expr {$y + $levels * $pitch + 0.45 + $below}]
    if {$previous ne ""} {
        set centre [expr {max($centre, [lindex $previous 0] + [lindex $previous 1] + 0.8 + $half)}]
    }
    lappend centres [grid $centre]
    set previous [list [grid $centre] $half $above]
}
lassign $previous centre half above
set base [expr {$centre + $above + 0.45}]
lappend gap_base $base
set ytop [grid [expr {max($base + [llength [lindex $gaps end]] * $pitch + 0.45, $centre + $half + 0.5)}]]
set ybottom 0.0

proc level_y {gap level} {
    return [grid [expr {[lindex $::gap_base $gap] + ($level + 0.5) * $::pitch}]]
}

set row 0
foreach items $rows y $centres {
    foreach entry $items {
        lassign $entry x item
        item_draw $item $x $y
    }
    incr row
}

# ==============================================================================
# Tracks, stubs and spines
# ==============================================================================

set problems {}

proc spine_span {spine} {
    lassign $spine net x from to
    set bottom [level_y {*}$from]
    set top [expr {$to eq "top" ? $::ytop : [level_y {*}$to]}]
    foreach pin $::pins {
        lassign $pin pnet px py direction layer
        if {$pnet eq $net && $layer eq "metal4" && abs($px - $x) < 0.01} {
            set bottom [expr {min($bottom, $py)}]
        }
    }
    return [list $bottom $top]
}

# tracks: {net side gap level y left right}
set tracks {}
for {set gap 0} {$gap < [llength $gaps]} {incr gap} {
    set level 0
    foreach entry [lindex $gaps $gap] {
        foreach name $entry {
            lassign [split $name :] net side
            set y [level_y $gap $level]
            set xs {}
            foreach pin $pins {
                lassign $pin pnet px py direction layer pgap
                if {$pnet eq $net && $pgap == $gap && ($side eq "" || $side eq $direction)} {
                    lappend xs $px
                }
            }
            foreach spine $spines {
                lassign $spine snet sx
                lassign [spine_span $spine] bottom top
                if {$snet eq $net && $y >= $bottom - 0.01 && $y <= $top + 0.01} {lappend xs $sx}
            }
            if {$xs eq ""} {lappend problems "track $name in gap $gap reaches nothing"; continue}
            set xs [lsort -real $xs]
            set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
            set left [expr {min([lindex $xs 0] - 0.2, $middle - 0.4)}]
            set right [expr {max([lindex $xs end] + 0.2, $middle + 0.4)}]
            lappend tracks [list $net $side $gap $level $y $left $right]
        }
        incr level
    }
}

# tracks that share a level
foreach a $tracks {
    foreach b $tracks {
        lassign $a net side gap level y left right
        lassign $b onet oside ogap olevel oy oleft oright
        if {$net ne $onet && $gap == $ogap && $level == $olevel && $net < $onet &&
            $left < $oright + 0.35 && $oleft < $right + 0.35} {
            lappend problems "tracks $net and $onet overlap in gap $gap"
        }
    }
}

proc track_of {net gap direction} {
    foreach track $::tracks {
        lassign $track tnet side tgap level y
        if {$tnet eq $net && $tgap == $gap && ($side eq "" || $side eq $direction)} {return $y}
    }
    return ""
}

# stubs: {net gap x bottom top}
set stubs {}
set vias {}
foreach pin $pins {
    lassign $pin net x y direction layer gap
    if {$net in $bottom_ports} {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ybottom
        continue
    }
    set ty [track_of $net $gap $direction]
    if {$ty eq ""} {
        if {$layer eq "metal4"} continue
        lappend problems "pin of $net at $x in gap $gap has no track"
        continue
    }
    set end [expr {$direction eq "up" ? $ty + 0.2 : $ty - 0.2}]
    if {$layer eq "metal4"} {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $end
        via3 $x $ty
    } else {
        set start [expr {$direction eq "up" ? $y - 0.16 : $y + 0.16}]
        rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $end
        # pins of one net closer than a via2 pitch share the first via
        set shared ""
        foreach placed $vias {
            lassign $placed vx vy
            if {$vy == $ty && abs($vx - $x) < 0.45} {set shared $vx}
        }
        if {$shared eq ""} {
            via2 $x $ty
            lappend vias [list $x $ty]
        } else {
            rect metal2 [expr {min($shared, $x) - 0.1}] [expr {$ty - 0.2}] \
                        [expr {max($shared, $x) + 0.1}] [expr {$ty + 0.2}]
        }
        lappend stubs [list $net $gap $x [expr {min($start, $end)}] [expr {max($start, $end)}]]
    }
}

# stubs of two nets that overlap
foreach a $stubs {
    foreach b $stubs {
        lassign $a net gap x bottom top
        lassign $b onet ogap ox obottom otop
        if {$net < $onet && $gap == $ogap && abs($x - $ox) < 0.46 &&
            $bottom < $otop && $obottom < $top} {
            lappend problems "stubs of $net and $onet meet at x $x in gap $gap"
        }
    }
}

# tracks and spines
foreach track $tracks {
    lassign $track net side gap level y left right
    # as wide as a via2 pad, so that pads of neighbouring stubs leave no notch
    set half [expr {$net in {VDD VSS} ? 0.2 : 0.17}]
    rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

foreach spine $spines {
    lassign $spine net x
    lassign [spine_span $spine] bottom top
    set half [expr {$net in {VDD VSS} ? 0.3 : 0.15}]
    rect metal4 [expr {$x - $half}] [expr {$bottom - 0.2}] [expr {$x + $half}] [expr {$top + 0.2}]
    foreach track $tracks {
        lassign $track tnet side gap level y
        if {$tnet eq $net && $y >= $bottom - 0.01 && $y <= $top + 0.01} {via3 $x $y}
    }
    foreach other $spines {
        lassign $other onet ox
        lassign [spine_span $other] obottom otop
        if {$net < $onet && abs($x - $ox) < 0.8 && $bottom < $otop && $obottom < $top} {
            lappend problems "spines of $net and $onet meet at x $x"
        }
    }
    foreach plate $plates {
        lassign $plate x1 x2 y1 y2
        if {$x > $x1 - 0.5 && $x < $x2 + 0.5 && $bottom < $y2 - 0.5 && $y1 < $top} {
            lappend problems "spine of $net crosses a capacitor at x $x"
        }
    }
}

# ==============================================================================
# Ports
# ==============================================================================

set index 0
foreach net $port_order {
    incr index
    if {$net in $bottom_ports} {
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {set x [lindex $pin 1]}
        }
        set y [expr {$ybottom + 0.2}]
    } else {
        set x [dict get $top_ports $net]
        set y [expr {$ytop - 0.2}]
    }
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
               [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal4
    port make $index
}

# ==============================================================================
# Output
# ==============================================================================

if {$problems ne ""} {
    foreach problem $problems {puts "quaddiv error: $problem"}
    quit -noprompt
}
puts "quaddiv: [llength $pins] pins, [llength $tracks] tracks, [llength $spines] spines"
puts "quaddiv: rows at $centres, gaps from $gap_base, top at $ytop"
gds write quaddiv
quit -noprompt
