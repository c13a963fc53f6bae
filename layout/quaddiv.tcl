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
    if {$::dry} return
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

# A generated kit cell placed with its origin at (x, y), mirrored in x and,
# with turn, also in y
proc place {device x y flip args} {
    if {$::dry} return
    set saved [units]
    units internal
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    units {*}$saved
    load quaddiv
    box values 0 0 0 0
    set orientation [lindex {0 h v 180} $flip]
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# ==============================================================================
# Device groups
# ==============================================================================

# Every terminal leaves its device on a vertical stub towards the routing
# channel above (up) or below (down): {net x y direction layer}
set terminals {}

proc terminal {net x y direction {layer metal2}} {
    lappend ::terminals [list $net [grid $x] [grid $y] $direction $layer $::row]
}

# Transistors of one matched group share a generator cell and its guard ring.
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

proc mos {model w l fingers x y flip turn} {
    set nf [llength $fingers]
    lassign [mos_size $model $w $l $nf] halfw halfh offset pitch inner
    set pmos [string match *pfet* $model]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set padoff [expr {$pmos ? 0.32 : 0.275}]
    set guardy [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    place sky130_fd_pr__$model $x $y [expr {$flip + 2 * $turn}] w $w l $l nf $nf doverlap 0 \
        guard 1 viagb 100 viagt 100

    # guard ring to the rail
    via1 [expr {$x - $inner}] [expr {$y - $guardy}] h
    terminal $rail [expr {$x - $inner}] [expr {$y - $guardy}] down

    # Longer gates have a poly contact at both ends, and the one on the cell's
    # own bottom is taken. Below l 0.36 the other contact's metal1 is under
    # the minimum area, so it is widened to a via pad.
    set alternate [expr {$l < 0.26}]
    set widen [expr {!$alternate && $l < 0.36}]
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        set k [expr {$flip ? $nf - 1 - $j : $j}]
        # with short gates the generator alternates the poly contact
        set bottom [expr {$alternate ? ($k % 2 == 0) != $turn : !$turn}]
        if {$widen} {
            set sign [expr {$bottom ? 1 : -1}]
            centred metal1 $fx [expr {$y + $sign * ($w / 2.0 + $padoff)}] 0.32 0.26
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
        terminal $gate $fx $pady $gatedir
        foreach net [list $drain $source] side {-1 1} {
            set sx [expr {$fx + $side * $offset}]
            via1 $sx $stripey v
            terminal $net $sx $stripey $stripedir
        }
    }
    return [list $halfw $halfh]
}

# High-resistance poly, upright, one end up and the other down. A long one
# is folded into an odd number of segments, whose ends the generator leaves
# on local interconnect.
proc res_size {model l segments} {
    if {$segments > 1} {
        return [list [expr {($segments - 1) / 2.0 * 1.17 + 1.12}] [expr {$l / 2.0 + 3.455}]]
    }
    return [list [expr {$model eq "0p69" ? 1.12 : 2.2}] [expr {$l / 2.0 + 2.855}]]
}

proc resistor {model l top bottom x y segments} {
    lassign [res_size $model $l $segments] halfw halfh
    if {$segments > 1} {
        place sky130_fd_pr__res_high_po_$model $x $y 0 l $l nx $segments snake 1 \
            guard 1 viagb 100
        set end [expr {($segments - 1) / 2.0 * 1.17}]
        set pady [expr {$l / 2.0 + 1.6}]
        foreach side {-1 1} net [list $bottom $top] {
            set px [expr {$x + $side * $end}]
            set py [expr {$y + $side * $pady}]
            centred metal1 $px $py 0.59 2.1
            centred mcon $px $py 0.47 1.98
            via1 $px $py v
            terminal $net $px $py [expr {$side < 0 ? "down" : "up"}]
        }
        set tiex $end
        set tiey [expr {$y - $l / 2.0 - 3.245}]
    } else {
        place sky130_fd_pr__res_high_po_$model $x $y 0 l $l guard 1 viagb 100
        set padx [expr {$model eq "0p69" ? 0 : 0.7}]
        set pady [expr {$l / 2.0 + 1.0}]
        foreach side {-1 1} net [list $bottom $top] {
            foreach dx [lsort -unique [list [expr {-$padx}] $padx]] {
                via1 [expr {$x + $dx}] [expr {$y + $side * $pady}] v
                terminal $net [expr {$x + $dx}] [expr {$y + $side * $pady}] \
                    [expr {$side < 0 ? "down" : "up"}]
            }
        }
        set tiex [expr {$model eq "0p69" ? -0.6 : -1.5}]
        set tiey [expr {$y - $l / 2.0 - 2.645}]
    }
    via1 [expr {$x + $tiex}] $tiey h
    terminal VSS [expr {$x + $tiex}] $tiey down
    return [list $halfw $halfh]
}

# MIM capacitor; both plates leave on metal4, the top plate either way
proc mim {w l top bottom x y topdir} {
    place sky130_fd_pr__cap_mim_m3_1 $x $y 0 w $w l $l
    set plate [expr {$topdir eq "up" ? $l / 2.0 - 0.195 : -$l / 2.0 + 0.195}]
    terminal $top [expr {$x - 0.73}] [expr {$y + $plate}] $topdir metal4
    terminal $bottom [expr {$x + $w / 2.0 + 0.67}] [expr {$y + $l / 2.0 + 0.14}] up metal4
    set half [expr {$w / 2.0 + 0.93}]
    lappend ::obstacles [list [expr {$x - $half}] [expr {$x + $half}] $::row]
    return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}]]
}

proc item_size {item} {
    lassign $item kind a b c
    switch $kind {
        mos {
            lassign [mos_size $a $b $c [llength [lindex $item 4]]] halfw halfh
            return [list $halfw $halfh]
        }
        res {
            set segments [expr {[llength $item] > 5 ? [lindex $item 5] : 1}]
            return [res_size $a $b $segments]
        }
        mim {
            return [list [expr {$a / 2.0 + 0.93}] [expr {$b / 2.0 + 0.2}]]
        }
    }
}

proc item_draw {item x y} {
    set kind [lindex $item 0]
    switch $kind {
        mos {
            lassign $item kind model w l fingers flip turn
            if {$turn eq ""} {set turn 0}
            mos $model $w $l $fingers $x $y $flip $turn
        }
        res {
            lassign $item kind model l top bottom segments
            if {$segments eq ""} {set segments 1}
            resistor $model $l $top $bottom $x $y $segments
        }
        mim {
            lassign $item kind w l top bottom topdir
            mim $w $l $top $bottom $x $y $topdir
        }
    }
}

# ==============================================================================
# Floorplan
# ==============================================================================

# Rows from the clock inputs (bottom) to the phase and D2 outputs (top). The
# master latch and the I/IB followers are on the left, the slave and Q/QB on
# the right, each group mirrored about x = 0. The clock buffer is on the axis
# one row below the latches, so that the cross-coupled sampling pairs meet
# there. Where a pair shares a cell with short gates, a dummy sits between its
# halves, so that both halves have their gate contact on the same side. The
# hold pairs of both stages are the exception: their gates alternate, which
# takes I and Q off one side of the latch row and shortens D2 and slave2.
set D dummy
set rows {}

# coupling and bias capacitors
lappend rows [list \
    {mim 16 16 gatebias VSS up} \
    {mim 14 14 CKP gatep down} \
    {mim 14 14 CKN gaten down} \
    {mim 16 16 switchbias2 VSS up}]

# bias mirrors, replicas and resistors
set pd {pmirror pmirror VDD}
set pg {gatebias pmirror VDD}
set p1 {switchbias1 pmirror VDD}
set p2 {switchbias2 pmirror VDD}
lappend rows [list \
    {mim 22 22 switchbias1 VSS up} \
    [list mos pfet_01v8 12 0.5 [list $D $pd $pg $p1 $p2 $p2 $p1 $pg $pd $D] 0] \
    [list mos nfet_01v8_lvt 2 0.15 [list $D {gatebias gatebias VSS} \
        {switchbias1 switchbias1 swref1} {switchbias2 switchbias2 swref2} $D] 0] \
    {res 0p69 14.04 gatep gatebias 3} \
    {res 0p69 14.04 gaten gatebias 3} \
    [list mos nfet_01v8 4 0.5 [list $D {IB_DIV IB_DIV VSS} {pmirror IB_DIV VSS} $D] 0] \
    {res 0p69 11.44 swref1 VSS 3} \
    {res 0p69 22 swref2 VSS} \
    {res 2p85 8.91 clocktop VDD}]

# clock buffer, its load resistors and the follower sinks. Buffer fingers
# have dummies between them and the cell is turned, so that every drain
# stripe leaves towards the latches.
set si {clock2m IB_DIV VSS}
set sib {clock2s IB_DIV VSS}
set sq {dummyq IB_DIV VSS}
set sqb {dummyqb IB_DIV VSS}
set bp {clockm gatep VSS}
set bn {clocks gaten VSS}
lappend rows [list \
    [list mos nfet_01v8 6 0.5 [list $D $si $si $si $si $sib $sib $sib $sib $D] 0] \
    {res 2p85 9.77 clocktop clockm} \
    [list mos nfet_01v8_lvt 5 0.15 [list $D $bp $D $bp $D $bp $D $bp $D \
        $bn $D $bn $D $bn $D $bn $D] 0 1] \
    {res 2p85 9.77 clocktop clocks} \
    [list mos nfet_01v8 6 0.5 [list $D $sqb $sqb $sqb $sqb $sq $sq $sq $sq $D] 1]]

# first stage, sampling pairs on the axis with their switches beside them
# and the loads next, so that clockm and the tails stay short.
# The slave is the master turned by 180 degrees, so that I and IB join their
# devices below the row and Q and QB above it, each on one track; only the
# hold pair gates of IB and QB reach across. Switch fingers have a dummy
# between them, so that every tail stripe leaves on the sampling pair's side.
set A {IB QB m1tail}
set B {I Q m1tail}
set As {QB I s1tail}
set Bs {Q IB s1tail}
set lp {I clockm VDD}
set ln {IB clockm VDD}
set lps {Q clocks VDD}
set lns {QB clocks VDD}
lappend rows [list \
    [list mos nfet_01v8_lvt 0.8 0.15 [list $D {I IB VSS} {IB I VSS} $D] 0] \
    [list mos pfet_01v8_lvt 3 0.35 [list $D $lp $D $lp $D $ln $D $ln $D] 0] \
    [list mos nfet_01v8_lvt 7 0.15 [list $D {m1tail switchbias1 clockm} $D \
        {m1tail switchbias1 clockm} $D] 0] \
    [list mos nfet_01v8_lvt 4 0.15 [list $D $A $D $B $D $B $D $A $D] 0] \
    [list mos nfet_01v8_lvt 4 0.15 [list $D $As $D $Bs $D $Bs $D $As $D] 1 1] \
    [list mos nfet_01v8_lvt 7 0.15 [list $D {s1tail switchbias1 clocks} $D \
        {s1tail switchbias1 clocks} $D] 1 1] \
    [list mos pfet_01v8_lvt 3 0.35 [list $D $lns $D $lns $D $lps $D $lps $D] 1 1] \
    [list mos nfet_01v8_lvt 0.8 0.15 [list $D {QB Q VSS} {Q QB VSS} $D] 1 1]]

# followers and, between them, the second stage that they clock. The slave
# half sits next to the I/IB followers and the master half beyond it, the
# cross-coupled sampling pairs meet in the middle, and each switch touches
# its pair. Which cells are turned upside down was chosen by comparing the
# summed wire length of the fast nets over the orders and turns.
set A2 {D2N slave2n m2tail}
set B2 {D2P slave2p m2tail}
set A2s {slave2n D2P s2tail}
set B2s {slave2p D2N s2tail}
lappend rows [list \
    [list mos nfet_01v8_lvt 8 0.15 [list $D {VDD I clock2m} $D {VDD IB clock2s} $D] 0 0] \
    [list mos nfet_01v8_lvt 3 0.15 [list $D {s2tail switchbias2 clock2s} $D] 0 1] \
    [list mos pfet_01v8 1.5 0.15 [list $D {slave2n clock2s VDD} $D {slave2p clock2s VDD} $D] 0 1] \
    [list mos nfet_01v8_lvt 0.42 0.15 [list $D {slave2n slave2p VSS} {slave2p slave2n VSS} $D] 0 0] \
    [list mos nfet_01v8_lvt 2 0.15 [list $D $A2s $D $B2s $D] 0 1] \
    [list mos nfet_01v8_lvt 2 0.15 [list $D $A2 $D $B2 $D] 0 0] \
    [list mos nfet_01v8_lvt 3 0.15 [list $D {m2tail switchbias2 clock2m} $D] 0 1] \
    [list mos pfet_01v8 1.5 0.15 [list $D {D2P clock2m VDD} $D {D2N clock2m VDD} $D] 0 0] \
    [list mos nfet_01v8_lvt 0.42 0.15 [list $D {D2P D2N VSS} {D2N D2P VSS} $D] 0 0] \
    [list mos nfet_01v8_lvt 8 0.15 [list $D {VDD QB dummyqb} $D {VDD Q dummyq} $D] 1 0]]

set top_ports    {I IB Q QB D2P D2N VDD VSS IB_DIV}
set bottom_ports {CKP CKN}
set port_order   {VDD VSS CKP CKN I IB Q QB D2P D2N IB_DIV}
set phases       {I Q IB QB}
set fast         {clockm clocks m1tail s1tail gatep gaten clock2m clock2s m2tail s2tail
                  D2P D2N slave2p slave2n}
set mirrored     {{clockm clocks} {m1tail s1tail} {gatep gaten}}
set follower_row 4
set latch_row    3

set row_margin   0.4

# A track keeps an empty pitch from its complement or the other second-stage
# clock, which would otherwise couple differentially along the whole span
set complement   {I IB IB I Q QB QB Q D2P D2N D2N D2P slave2p slave2n slave2n slave2p
                  clock2m clock2s clock2s clock2m}
set track_pitch  0.8
set rail_pitch   1.0
set spine_pitch  1.6

# Space between neighbours: separate n-wells keep 1.27 um apart, and
# resistors and capacitors keep a wider margin
proc gap {left right} {
    set kinds [list [lindex $left 0] [lindex $right 0]]
    if {$kinds ne {mos mos}} {return 1.4}
    if {[string match pfet* [lindex $left 1]] && [string match pfet* [lindex $right 1]]} {
        return 1.4
    }
    return 0.6
}

# x of every item, rows centred on the axis
set placed {}
foreach items $rows {
    set width 0
    set previous {}
    foreach item $items {
        if {$previous ne ""} {set width [expr {$width + [gap $previous $item]}]}
        set width [expr {$width + 2 * [lindex [item_size $item] 0]}]
        set previous $item
    }
    set left [expr {-$width / 2.0}]
    set x $left
    set xs {}
    set halfh 0
    set previous {}
    foreach item $items {
        lassign [item_size $item] hw hh
        if {$previous ne ""} {set x [expr {$x + [gap $previous $item]}]}
        lappend xs [grid [expr {$x + $hw}]]
        set x [expr {$x + 2 * $hw}]
        set halfh [expr {max($halfh, $hh)}]
        set previous $item
    }
    lappend placed [list $xs $halfh $left [expr {$left + $width}]]
}

proc draw_rows {centres} {
    set ::terminals {}
    set ::obstacles {}
    set ::row 0
    foreach items $::rows row $::placed y $centres {
        foreach item $items x [lindex $row 0] {
            item_draw $item $x $y
        }
        incr ::row
    }
}

# First pass only collects terminals
set dry 1
draw_rows [lrepeat [llength $rows] 0]

# ==============================================================================
# Routing plan
# ==============================================================================

# Channel 2r lies below row r and 2r+1 above it. A net that reaches more than
# one channel, or the top edge, climbs on a metal4 spine.
proc channel_of {terminal} {
    lassign $terminal net x y direction layer row
    return [expr {$direction eq "up" ? 2 * $row + 1 : 2 * $row}]
}

set top_level [expr {2 * [llength $rows]}]
array set levels {}
array set stubs {}
foreach t $terminals {
    set net [lindex $t 0]
    if {$net in $bottom_ports} continue
    set c [channel_of $t]
    lappend levels($net) $c
    lappend stubs($net,$c) [lindex $t 1]
}

set spine_nets {}
foreach net [array names levels] {
    set levels($net) [lsort -integer -unique $levels($net)]
    if {[llength $levels($net)] > 1 || $net in $top_ports} {
        lappend spine_nets $net
    }
}
set ordered [lsort $spine_nets]

set xmin 0
set xmax 0
foreach row $placed {
    set xmin [expr {min($xmin, [lindex $row 2])}]
    set xmax [expr {max($xmax, [lindex $row 3])}]
}

# Spine x: nearest free place to the centre of the net's stubs
proc spine_free {net x low high} {
    foreach other [array names ::spine] {
        lassign $::spine($other) ox olow ohigh
        if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < $::spine_pitch} {
            return 0
        }
    }
    # capacitor rows and their metal4 plates
    foreach obstacle $::obstacles {
        lassign $obstacle x1 x2 row
        if {$low <= 2 * $row && $high >= 2 * $row + 1 &&
            $x > $x1 - 1.0 && $x < $x2 + 1.0} {return 0}
    }
    foreach t $::terminals {
        lassign $t tnet tx ty direction layer
        set c [channel_of $t]
        if {$c < $low || $c > $high} continue
        if {$layer eq "metal4" && abs($tx - $x) < $::spine_pitch} {return 0}
        if {$tnet eq $net && abs($tx - $x) < 0.7} {return 0}
    }
    return [expr {$x > $::xmin + 0.5 && $x < $::xmax - 0.5}]
}

proc spine_range {net} {
    set low [lindex $::levels($net) 0]
    if {$net in $::phases} {set low [expr {min($low, 2 * $::latch_row)}]}
    set high [expr {$net in $::top_ports ? $::top_level : [lindex $::levels($net) end]}]
    return [list $low $high]
}

proc spine_centre {net} {
    set sum 0
    set count 0
    foreach c $::levels($net) {
        foreach x $::stubs($net,$c) {
            set sum [expr {$sum + $x}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Nearest free x to a start, for a net alone or for a mirrored pair at -x
proc spine_search {start nets} {
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        set x [grid [expr {$start + $step}]]
        set free 1
        set sign 1
        foreach net $nets {
            if {![spine_free $net [expr {$sign * $x}] {*}[spine_range $net]]} {set free 0}
            set sign -1
        }
        if {$free && ([llength $nets] == 1 || abs($x) >= $::spine_pitch / 2.0)} {
            return $x
        }
    }
    error "no place for the spine of $nets"
}

# The phases climb from the latch row to the top edge beside their follower
# gates, I and Q (and IB and QB) mirrored, so that the four spines are equal.
# I starts its search outside its gate and IB inside, which keeps the two
# spines 3.8 um apart rather than one spine pitch.
array set spine {}
foreach pair {{I Q} {IB QB}} start {-0.7 2.5} {
    lassign $pair left right
    foreach t $terminals {
        lassign $t tnet tx ty direction layer row
        if {$tnet eq $left && $row == $follower_row} {set gatex $tx}
    }
    set x [spine_search [expr {$gatex + $start}] $pair]
    set spine($left) [list $x {*}[spine_range $left]]
    set spine($right) [list [expr {-$x}] {*}[spine_range $right]]
}

foreach pair $mirrored {
    lassign $pair left right
    if {$left ni $spine_nets} continue
    set x [spine_search [spine_centre $left] $pair]
    set spine($left) [list $x {*}[spine_range $left]]
    set spine($right) [list [expr {-$x}] {*}[spine_range $right]]
}

foreach net $ordered {
    if {[info exists spine($net)]} continue
    set spine($net) [list [spine_search [spine_centre $net] [list $net]] {*}[spine_range $net]]
}

# Tracks: fast nets first and nearest their row. I and IB share one span in
# each channel, and Q and QB have its mirror image in the partner channel:
# the other side of the latch row, or the same channel elsewhere.

# The phase nearer its row swaps between a net's main channel, where it has
# most stubs, and the others, to even out the stub lengths of I and IB.
proc rank {net c} {
    if {$net in $::phases} {
        set main $c
        foreach other $::levels($net) {
            if {[llength $::stubs($net,$other)] > [llength $::stubs($net,$main)]} {
                set main $other
            }
        }
        set index [lsearch $::phases $net]
        return [expr {$main == $c ? $index : ($index + 2) % 4}]
    }
    set index [lsearch $::fast $net]
    if {$index >= 0} {return [expr {4 + $index}]}
    if {$net in {VDD VSS}} {return 1000}
    return 100
}

proc partner {c} {
    set latch $::latch_row
    if {$c == 2 * $latch} {return [expr {$c + 1}]}
    if {$c == 2 * $latch + 1} {return [expr {$c - 1}]}
    return $c
}

array set track {}
for {set c 0} {$c < $top_level} {incr c} {
    foreach net [array names levels] {
        if {$c ni $levels($net)} continue
        set xs $stubs($net,$c)
        if {[info exists spine($net)]} {lappend xs [lindex $spine($net) 0]}
        set xs [lsort -real $xs]
        set track($net,$c) [list [lindex $xs 0] [lindex $xs end]]
    }
}

array set common {}
for {set c 0} {$c < $top_level} {incr c} {
    set left 1e9
    set right -1e9
    foreach net {I IB} {
        if {![info exists track($net,$c)]} continue
        set left [expr {min($left, [lindex $track($net,$c) 0])}]
        set right [expr {max($right, [lindex $track($net,$c) 1])}]
    }
    foreach net {Q QB} {
        if {![info exists track($net,[partner $c])]} continue
        set left [expr {min($left, -[lindex $track($net,[partner $c]) 1])}]
        set right [expr {max($right, -[lindex $track($net,[partner $c]) 0])}]
    }
    if {$left < $right} {set common($c) [list $left $right]}
}
foreach c [array names common] {
    lassign $common($c) left right
    foreach net {I IB} {
        if {[info exists track($net,$c)]} {set track($net,$c) [list $left $right]}
    }
    foreach net {Q QB} {
        if {[info exists track($net,[partner $c])]} {
            set track($net,[partner $c]) [list [expr {-$right}] [expr {-$left}]]
        }
    }
}

array set order {}
for {set c 0} {$c < $top_level} {incr c} {
    set spans {}
    foreach key [array names track *,$c] {
        set net [lindex [split $key ,] 0]
        lassign $track($key) left right
        if {$right - $left < 0.4} {
            set right [expr {$left + 0.4}]
            set track($key) [list $left $right]
        }
        lappend spans [list $net $left $right [rank $net $c]]
    }
    set order($c) [lsort -integer -index 3 [lsort -real -index 1 $spans]]
}

# ==============================================================================
# Heights
# ==============================================================================

# Tracks may run over the devices of their own row, as near to it as the
# stubs of their nets allow, except beside a capacitor. In order of rank,
# each takes the nearest height that keeps a pitch from every track placed
# before it over the same stretch. Heights are relative to the row centre.
proc reach {net c} {
    set reach {}
    foreach t $::terminals {
        if {[lindex $t 0] eq $net && [channel_of $t] == $c} {lappend reach [lindex $t 2]}
    }
    return $reach
}

set centres {}
array set offset {}
set y 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    # metal3 keeps 1.34 um from a capacitor plate that it does not belong to
    set margin $row_margin
    set capacitor 0
    foreach item [lindex $rows $r] {
        if {[lindex $item 0] eq "mim"} {
            set margin 1.6
            set capacitor 1
        }
    }
    set half [expr {[lindex $placed $r 1] + $margin}]
    set extent(up) $half
    set extent(down) $half
    foreach c [list [expr {2 * $r + 1}] [expr {2 * $r}]] sign {1 -1} side {up down} {
        set last $half
        set placed_here {}
        foreach item $order($c) {
            lassign $item net left right
            set height [expr {$half + 0.6}]
            if {!$capacitor} {
                set height -1e9
                foreach ty [reach $net $c] {
                    set height [expr {max($height, $sign * $ty + 0.6)}]
                }
            }
            foreach other $placed_here {
                lassign $other oleft oright oheight onet
                if {$left < $oright + 1.0 && $oleft < $right + 1.0} {
                    set pitch $track_pitch
                    if {[dict exists $complement $net] && [dict get $complement $net] eq $onet} {
                        set pitch [expr {2 * $track_pitch}]
                    }
                    if {$net in {VDD VSS} && $onet in {VDD VSS}} {set pitch $rail_pitch}
                    set height [expr {max($height, $oheight + $pitch)}]
                }
            }
            lappend placed_here [list $left $right $height $net]
            set offset($net,$c) [expr {$sign * $height}]
            set last [expr {max($last, $height)}]
        }
        set extent($side) [expr {max($half, $last + 0.6)}]
    }
    set centre [grid [expr {$y + $extent(down)}]]
    lappend centres $centre
    set y [expr {$centre + $extent(up) + 0.4}]
}
set ytop [grid [expr {$y + 0.5}]]
set ybottom -0.5

proc track_y {net c} {
    set centre [lindex $::centres [expr {$c / 2}]]
    return [grid [expr {$centre + $::offset($net,$c)}]]
}

# ==============================================================================
# Drawing
# ==============================================================================

set dry 0
draw_rows $centres

# stubs
foreach t $terminals {
    lassign $t net x y direction layer
    if {$net in $bottom_ports} {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ybottom
        continue
    }
    set c [channel_of $t]
    set ty [track_y $net $c]
    set end [expr {$direction eq "up" ? $ty + 0.2 : $ty - 0.2}]
    if {$layer eq "metal4"} {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $end
        via3 $x $ty
    } else {
        set start [expr {$direction eq "up" ? $y - 0.16 : $y + 0.16}]
        rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $end
        via2 $x $ty
    }
}

# tracks
foreach key [array names track] {
    lassign [split $key ,] net c
    lassign $track($key) left right
    set ty [track_y $net $c]
    # as wide as a via2 pad, so that pads of neighbouring stubs leave no notch
    set half [expr {$net in {VDD VSS} ? 0.3 : 0.17}]
    rect metal3 [expr {$left - 0.2}] [expr {$ty - $half}] \
                [expr {$right + 0.2}] [expr {$ty + $half}]
}

# spines. The four phase spines start at the same height, so that Q and QB,
# which join their latch above the row, carry as much metal4 as I and IB.
set phase_bottom 1e9
foreach net $phases {
    set phase_bottom [expr {min($phase_bottom, [track_y $net [lindex $levels($net) 0]] - 0.2)}]
}
foreach net [array names spine] {
    lassign $spine($net) x low high
    set ys {}
    foreach c $levels($net) {
        set ty [track_y $net $c]
        via3 $x $ty
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    set bottom [expr {[lindex $ys 0] - 0.2}]
    if {$net in $phases} {set bottom $phase_bottom}
    set top [expr {$high == $top_level ? $ytop : [lindex $ys end] + 0.2}]
    set half [expr {$net in {VDD VSS} ? 0.3 : 0.15}]
    rect metal4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# ==============================================================================
# Ports
# ==============================================================================

set index 0
foreach net $port_order {
    incr index
    if {$net in $bottom_ports} {
        foreach t $terminals {
            if {[lindex $t 0] eq $net} {set x [lindex $t 1]}
        }
        set y [expr {$ybottom + 0.2}]
    } else {
        set x [lindex $spine($net) 0]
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

puts "quaddiv: [llength $terminals] terminals, [array size spine] spines"
gds write quaddiv
quit -noprompt
