set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
drc off
units internal
snap internal
load nisref_bias

# DRAWING PRIMITIVES
# Every length is in um. Magic's internal unit here is 5 nm.

proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.185; square m3 $x $y 0.25; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }
proc stack12 {x y} { via1 $x $y; via2 $x $y }

proc tag {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# Substrate and well tap strips with a metal-1 rail along them, out to a channel column if given
proc tap_strip {kind x1 x2 y {rail ""}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        square $cut $x $y 0.085; square li $x $y 0.165; square mcon $x $y 0.085
    }
    hwire m1 $x1 [expr {$rail eq "" ? $x2 : $::column($rail)}] $y 0.32
    if {$rail ne ""} { via1 $::column($rail) $y; land $rail $y }
}

# DEVICES
# A device is placed by the lower-left corner of its diffusion. The kit's generator draws contact k of a
# device at x + 0.145 + k (l + 0.29) over the whole width, and the gate contact above the diffusion.

set instances 0
proc device {model w l nf x y} {
    global cells instances
    set pfet [string match *pfet* $model]
    set left [expr {$x - ($pfet ? 0.18 : 0)}]
    set bottom [expr {$y - ($pfet ? 0.31 : 0.13)}]
    box values [u $left] [u $bottom] [u $left] [u $bottom]
    set key "$model $w $l $nf"
    if {[info exists cells($key)]} {
        getcell $cells($key)
    } else {
        set name device[incr instances]
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 0
        set cells($key) [instance list celldef $name]
    }
}
proc contact {x l k} { return [expr {$x + 0.145 + $k * ($l + 0.29)}] }
proc gate {x l k} { return [expr {$x + 0.29 + $l / 2.0 + $k * ($l + 0.29)}] }
proc span {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }
proc gatefoot {model w} { return [expr {$w + ([string match *pfet* $model] ? 0.205 : 0.16)}] }

# FLOORPLAN
# The nMOS rows sit on the left under the pMOS block, every net that leaves a row climbs to a metal-3
# column in the channel on the right, and the resistors and capacitors sit beyond the channel. Each column
# runs only between its own vias.

set lvt sky130_fd_pr__nfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set finger_w 1.5
set finger_l 4.0
set gap 1.0
set centre 75.0
set spine 2.0
set row_pitch 3.2
set array_y 8.0

set channel {ndrain ncasc ibuf restart vss_start running sense vbc vbp nsource vdd vss}
set index 0
foreach net $channel { set column($net) [expr {148.5 + $index}]; incr index }

proc land {net y} {
    via2 $::column($net) $y
    lappend ::landings($net) $y
}
proc to_column {net x y} {
    set c $::column($net)
    hwire m2 [expr {min($x, $c) - 0.16}] [expr {max($x, $c) + 0.16}] $y 0.32
    land $net $y
}
proc to_spine {x y} {
    global spine
    hwire m2 [expr {$spine - 0.16}] [expr {$x + 0.16}] $y 0.32
    via2 $spine $y
}

# FINGER ROWS
# Every row is built from the same 1.5 um by 4 um finger. Each piece is {nf even odd}, where a contact
# action is dummy, tie (drain on the gate strip), tap (down to the substrate rail) or a net name, which
# takes the drain level (even contacts) or the source level (odd contacts). Dummies have every terminal on
# the substrate rail and share no diffusion with a working device.

proc finger_row {model y x pieces gate_net} {
    global finger_w finger_l gap
    set w $finger_w
    set l $finger_l
    set foot [expr {$y + [gatefoot $model $w]}]
    set levels [list [expr {$y + 0.4}] [expr {$y + 1.1}]]
    set gates {}
    set working {}
    set start $x
    foreach piece $pieces {
        lassign $piece nf even odd
        device $model $w $l $nf $x $y
        if {$even eq "dummy"} {
            rect m1 [expr {$x + 0.03}] [expr {$y - 0.7}] [expr {$x + [span $l $nf] - 0.03}] [expr {$foot + 0.23}]
        } else {
            lappend working $x [expr {$x + [span $l $nf]}]
            for {set k 0} {$k < $nf} {incr k} { lappend gates [gate $x $l $k] }
            for {set k 0} {$k <= $nf} {incr k} {
                set action [expr {$k % 2 ? $odd : $even}]
                set cx [contact $x $l $k]
                switch $action {
                    tie { rect m1 [expr {$cx - 0.115}] [expr {$y + $w - 0.2}] [expr {$cx + 0.115}] [expr {$foot + 0.1}] }
                    tap { rect m1 [expr {$cx - 0.115}] [expr {$y - 0.7}] [expr {$cx + 0.115}] [expr {$y + 0.1}] }
                    default {
                        set level [lindex $levels [expr {$k % 2}]]
                        via1 $cx $level
                        lappend reach($action,$level) $cx
                    }
                }
            }
        }
        set x [expr {$x + [span $l $nf] + $gap}]
    }
    set end [expr {$x - $gap}]

    # Gate strip over every working device, out to its net at the gate level
    set first [lindex $gates 0]
    set last [lindex $gates end]
    rect m1 [expr {[lindex $working 0] + 0.03}] $foot [expr {[lindex $working end] - 0.03}] [expr {$foot + 0.23}]
    set level [expr {$foot + 0.115}]
    if {$gate_net eq "ngate"} {
        via1 $first $level
        to_spine $first $level
    } else {
        via1 $last $level
        to_column $gate_net $last $level
    }

    # Drain and source straps, out to the spine or the channel
    foreach key [array names reach] {
        lassign [split $key ,] net level
        set xs [lsort -real $reach($key)]
        if {$net eq "ngate"} {
            hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $level 0.32
            to_spine [lindex $xs end] $level
        } else {
            to_column $net [lindex $xs 0] $level
        }
    }

    tap_strip p [expr {$start - 0.3}] [expr {$end + 0.3}] [expr {$y - 0.7}] vss
    return $end
}

proc row_start {pieces} {
    global centre finger_l gap
    set length [expr {-$gap}]
    foreach piece $pieces { set length [expr {$length + [span $finger_l [lindex $piece 0]] + $gap}] }
    return [expr {$centre - $length / 2.0}]
}

# PTAT PAIR
# XN2 is 12 rows of 30 fingers and two halves of 12 in the middle row, either side of XN1's 4 fingers, so
# that XN1 sits at the centroid of XN2 and the density ratio K rests on the finger count alone.

set outer {{1 dummy dummy} {30 ndrain nsource} {1 dummy dummy}}
set middle {{2 dummy dummy} {12 ndrain nsource} {4 tie tap} {12 ndrain nsource} {2 dummy dummy}}
for {set r 0} {$r < 13} {incr r} {
    set pieces [expr {$r == 6 ? $middle : $outer}]
    set y [expr {$array_y + $r * $row_pitch}]
    finger_row $lvt $y [row_start $pieces] $pieces ngate
}

# START-UP SINK AND RESTART SINK
# XNS is the edge row under the array. XRN is wider than the unit and sits at its end on its own levels,
# with its gate dropped onto the last XNS gate, since a second via on the spine there would be too close.

set y [expr {$array_y - $row_pitch - 0.8}]
set pieces {{1 dummy dummy} {16 sense tap} {1 dummy dummy}}
set start [row_start $pieces]
set end [finger_row $lvt $y $start $pieces ngate]
set sink_gate [gate [expr {$start + [span $finger_l 1] + $gap}] $finger_l 15]
set x [expr {$end + 1.5}]
device $lvt 2 4 1 $x $y
set c0 [contact $x 4 0]
set c1 [contact $x 4 1]
via1 $c0 [expr {$y + 1.1}]
to_column restart $c0 [expr {$y + 1.1}]
via1 $c1 [expr {$y + 1.7}]
to_column vss_start $c1 [expr {$y + 1.7}]
set g [gate $x 4 0]
via1 $g [expr {$y + 2.36}]
hwire m2 [expr {$sink_gate - 0.16}] [expr {$g + 0.16}] [expr {$y + 2.36}] 0.32
vwire m2 $sink_gate [expr {$y + 1.775}] [expr {$y + 2.36}] 0.32
via1 $sink_gate [expr {$y + 1.775}]
vwire m3 $spine [expr {$y + 1.5}] [expr {$array_y + 14 * $row_pitch + 1.5}] 0.4
tag ngate m3 $spine [expr {$array_y + 6 * $row_pitch + 0.4}]

# CASCODE SINK
# XN3 and XN4 share the unit finger, so they run at one density

set y [expr {$array_y + 13 * $row_pitch + 0.6}]
set pieces {{1 dummy dummy} {1 tie ngate} {6 vbc ndrain} {1 dummy dummy}}
finger_row $nmos $y [expr {$centre - 70.075}] $pieces ncasc

# START-UP AND RESTART DEVICES
# Beside the channel, so that their straps stay short. Drains and sources drop to straps below the row,
# gates rise to straps above it.

proc drop {net x from level} {
    rect m1 [expr {$x - 0.115}] [expr {$level - 0.16}] [expr {$x + 0.115}] [expr {$from + 0.1}]
    via1 $x $level
    lappend ::reach($net,$level) $x
}
proc rise {net x from level} {
    rect m1 [expr {$x - 0.16}] $from [expr {$x + 0.16}] [expr {$level + 0.16}]
    via1 $x $level
    lappend ::reach($net,$level) $x
}
proc straps {} {
    global reach column
    foreach key [array names reach] {
        lassign [split $key ,] net level
        set xs [lsort -real $reach($key)]
        if {[info exists column($net)]} {
            to_column $net [lindex $xs 0] $level
        } else {
            hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $level 0.32
            tag $net m2 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $level
        }
    }
    unset reach
}

set y 55.8
set level(vbp) 52.8
set level(vss_start) 53.4
set level(running) 54.0
set level(sense) 57.8
set level(restart) 58.4
set x 128.0
foreach {drain gate source} {vbp sense vss_start vbp restart vss_start running vss vss_start} {
    device $nmos 1 1 1 $x $y
    drop $drain [contact $x 1 0] $y $level($drain)
    drop $source [contact $x 1 1] $y $level($source)
    if {$gate eq "vss"} {
        rect m1 [expr {[gate $x 1 0] - 0.16}] [expr {$y + 1.16}] [expr {[gate $x 1 0] + 0.16}] 60.4
    } else {
        rise $gate [gate $x 1 0] [expr {$y + 1.16}] $level($gate)
    }
    set x [expr {$x + 3.0}]
}
straps
tap_strip p 127.0 137.0 60.4 vss

# MIRRORS
# One n-well: the comparator leg at the left end, then the vbp mirrors with XPA1 among them, the cascodes
# beside them and the restart pair. Bottoms align, sources and drains drop to straps below the devices and
# gates rise to straps above the tallest.

set y 70.5
array set level {pdrain_f 62.6 pstack_b 63.3 ibuf 64.0 pdrain_a 64.7 ncasc 65.4 pdrain_b 66.1 vbp 66.8 running 67.6 restart 68.4}
array set gate_level {vbp 84.0 vbc 84.6 running 85.2}
set x 6.0
foreach {w l left gate right} {
    0.42 0.5 cmp_en vbp cmp_en
    0.42 3 vdd vbp pdrain_k
    8 14 vdd vbp pdrain_f
    8 16 vdd vbp pstack_b
    12.3 5.5 vdd vbp pdrain_a
    8 16 pstack_b vbp pdrain_b
    8 1 pdrain_a vbc vbp
    8 1 pdrain_b vbc ncasc
    8 1 pdrain_f vbc ibuf
    1 4 vdd vbp running
    0.42 1 vdd running restart
} {
    device $pmos $w $l 1 $x $y
    foreach net [list $left $right] k {0 1} {
        set cx [contact $x $l $k]
        if {$net eq "vdd"} {
            rect m1 [expr {$cx - 0.115}] 61.8 [expr {$cx + 0.115}] [expr {$y + 0.1}]
        } elseif {$net in {cmp_en pdrain_k}} {
            rect m1 [expr {$cx - 0.115}] 69.84 [expr {$cx + 0.115}] [expr {$y + 0.1}]
            lappend leg($net) $cx
        } else {
            drop $net $cx $y $level($net)
        }
    }
    rise $gate [gate $x $l 0] [expr {$y + [gatefoot $pmos $w]}] $gate_level($gate)
    set x [expr {$x + [span $l 1] + 1.5}]
}
straps
rect nwell 4.5 61.2 [expr {$x - 0.5}] 86.7
tap_strip n 5.0 [expr {$x - 1.2}] 61.8 vdd
tap_strip n 5.0 [expr {$x - 1.2}] 86.1 vdd

# COMPARATOR LEG
# XPKD, XPK1 and XPK2 sit together at the left end, so that cmp_en and pdrain_k, which swing at every
# wake-up, stay a few micrometres long and clear of the bias nodes. A first layout that took them to the
# channel coupled 24 fF from cmp_en onto restart and lifted vbp by 106 mV at each wake-up.

set x 8.0
set y 56.0
device $nmos 1 1 1 $x $y
set switch_gate [gate $x 1 0]
lassign $leg(cmp_en) a b
rect m1 [expr {$a - 0.115}] 69.84 [expr {$b + 0.115}] 70.16
set mid [expr {($a + $b) / 2.0}]
via1 $mid 70.0
vwire m2 $mid 58.2 70.0 0.32
hwire m2 $mid $switch_gate 58.2 0.32
via1 $switch_gate 58.2
rect m1 [expr {$switch_gate - 0.16}] [expr {$y + 1.16}] [expr {$switch_gate + 0.16}] 58.36
set pin(cmp_en) [list m2 $mid 60.0]

set k $leg(pdrain_k)
via1 $k 70.0
vwire m2 $k 56.5 70.0 0.32
set c1 [contact $x 1 1]
hwire m2 $c1 $k 56.5 0.32
via1 $c1 56.5
tag pdrain_k m2 $k 60.0

set c0 [contact $x 1 0]
rect m1 [expr {$c0 - 0.115}] 55.14 [expr {$c0 + 0.115}] [expr {$y + 0.1}]
via1 $c0 55.3
hwire m2 4.0 $c0 55.3 0.32
set pin(icmp) [list m2 4.6 55.3]

# RESISTORS
# One generator instance each, its straight segments joined in series at alternate ends. The body is the
# substrate, as in the schematic.

proc resistor {name x y l segments first last} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l $l nx $segments snake 0 guard 0
    set bottom [expr {$y + 1.08}]
    set top [expr {$y + $l + 3.08}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 ? $bottom : $top}]
        set left [expr {$x + 0.175 + 0.83 * $k}]
        rect m1 [expr {$left - 0.125}] [expr {$end - 1.05}] [expr {$left + 0.955}] [expr {$end + 1.05}]
    }
    foreach terminal [list $first $last] k [list 0 [expr {$segments - 1}]] {
        lassign $terminal net level
        set cx [expr {$x + 0.175 + 0.83 * $k}]
        set end [expr {$k > 0 && $segments % 2 ? $top : $bottom}]
        stack12 $cx $end
        vwire m3 $cx $end $level 0.4
        via2 $cx $level
        to_column $net $cx $level
    }
}

resistor rx 167.0 4.0 45 6 {vbp 9.8} {vbc 13.0}
resistor rb 174.0 4.0 47 5 {nsource 7.9} {vss 48.2}

# CAPACITORS
# The bottom plate leaves on metal 3 to the left, the top plate on metal 4 over the top edge.

proc mim {name x y side bottom_net bottom_level top_net top_level} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    rect m3 [expr {$x - 2.0}] [expr {$bottom_level - 0.5}] [expr {$x + 0.3}] [expr {$bottom_level + 0.5}]
    via2 [expr {$x - 1.5}] $bottom_level
    to_column $bottom_net [expr {$x - 1.5}] $bottom_level
    set tx [expr {$x + $side / 2.0}]
    rect m4 [expr {$tx - 0.5}] [expr {$y + $side - 1.0}] [expr {$tx + 0.5}] [expr {$top_level + 0.2}]
    hwire m4 [expr {$::column($top_net) - 0.25}] [expr {$tx + 0.5}] $top_level 0.4
    via3 $::column($top_net) $top_level
    lappend ::landings($top_net) $top_level
}

mim cs 167.0 68.0 10 sense 72.0 vdd 79.2
mim rc 167.0 80.5 4 vss 82.0 running 87.3

# CHANNEL AND PORTS

foreach net $channel {
    set low [tcl::mathfunc::min {*}$landings($net)]
    set high [tcl::mathfunc::max {*}$landings($net)]
    vwire m3 $column($net) [expr {$low - 0.9}] [expr {$high + 0.3}] 0.4
    set pin($net) [list m3 $column($net) [expr {$low - 0.6}]]
    if {$net ni {vdd vss vbp vbc ibuf vss_start}} { tag $net {*}$pin($net) }
}
set ports {vdd vss vbp vbc ibuf icmp cmp_en vss_start}
set index 1
foreach net $ports {
    lassign $pin($net) layer x y
    tag $net $layer $x $y
    port make $index
    incr index
}

select top cell
gds write nisref_bias.gds
quit -noprompt
