set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
drc off
units internal
snap internal
load nisref_buffer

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

proc ptap {x y} {
    square psd $x $y 0.25; square psc $x $y 0.085
    square li $x $y 0.165; square mcon $x $y 0.085; square m1 $x $y 0.16
}
proc bare_ptap {x y} { square psd $x $y 0.25; square psc $x $y 0.085; square li $x $y 0.165 }

proc ntap {x y} {
    square nsd $x $y 0.25; square nsc $x $y 0.085
    square li $x $y 0.165; square mcon $x $y 0.085; square m1 $x $y 0.16
}

proc tag {text layer x y} {
    global place
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
    set place($text) [list $x $y]
}

# DEVICES
# A device is placed by the lower-left corner of its diffusion. The kit's generator draws contact k of a
# device at x + 0.145 + k (l + 0.29), drains on even contacts, and the gate contact above the diffusion.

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
proc span {l nf} { return [expr {($nf - 1) * ($l + 0.29) + $l + 0.58}] }
proc gatefoot {model w} { return [expr {$w + ([string match *pfet* $model] ? 0.205 : 0.16)}] }

# Diode: every drain contact joined to the gate strip
proc diode_tie {model w l nf x y} {
    set foot [expr {$y + [gatefoot $model $w]}]
    rect m1 [expr {$x + 0.03}] $foot [expr {$x + [span $l $nf] - 0.03}] [expr {$foot + 0.23}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set cx [contact $x $l $k]
        rect m1 [expr {$cx - 0.115}] [expr {$y + $w - 0.2}] [expr {$cx + 0.115}] [expr {$foot + 0.1}]
    }
}

# Dummy: drain, source and gate on one patch of metal 1, down to its rail at height low
proc dummy_tie {model w l nf x y low} {
    rect m1 [expr {$x + 0.03}] $low [expr {$x + [span $l $nf] - 0.03}] [expr {$y + [gatefoot $model $w] + 0.23}]
}

# Terminal of a device at (x, y) to its net's metal-3 track at height top
proc drop {x y top} { via1 $x $y; vwire m2 $x $y $top 0.32; via2 $x $top }

# Source contact down to the rail at height low
proc strap {x y low} { rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$y + 0.1}] }

# Every track reaches from its net's column on the left to the furthest terminal that uses it
proc reach {net x} {
    global far
    if {![info exists far($net)] || $x > $far($net)} { set far($net) $x }
}

# PLAN

set DX 8.0
set column_x {ibias 1.2 tail 2.1 out 3.0 n1 3.9 mirror 4.8}
set spine 0.2
set vss_y -2.5
set vdd_y 47.6

set nmos sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8_lvt

# BIAS MIRROR
# Three rows of 2/6 um units between dummies. XMNB sits at the centre and the four XMNT units around it,
# so every device's centroid falls on the array's centre. Each row has its own vss rail below it and its
# tracks for ibias, tail and out above it.

set unit_w 2
set unit_l 6
set mirror_pitch 7.4
set row_pitch 6.6
set owners {
    {S S S T S S S}
    {S T S B S T S}
    {S S S T S S S}
}
array set drain_net {B ibias T tail S out}
set rails {}

for {set r 0} {$r < 3} {incr r} {
    set y [expr {$r * $row_pitch}]
    set rail [expr {$y - 1.0}]
    lappend rails $rail
    set track(ibias) [expr {$y + 3.2}]
    set track(tail) [expr {$y + 4.1}]
    set track(out) [expr {$y + 5.0}]
    foreach c {0 8} {
        set x [expr {$DX + $c * $mirror_pitch}]
        device $nmos $unit_w $unit_l 1 $x $y
        dummy_tie $nmos $unit_w $unit_l 1 $x $y $rail
    }
    for {set c 1} {$c <= 7} {incr c} {
        set x [expr {$DX + $c * $mirror_pitch}]
        set net $drain_net([lindex $owners $r [expr {$c - 1}]])
        device $nmos $unit_w $unit_l 1 $x $y
        strap [contact $x $unit_l 1] $y $rail
        drop [contact $x $unit_l 0] [expr {$y + 1.0}] $track($net)
        reach $net/$r [contact $x $unit_l 0]
    }
    set first [expr {$DX + $mirror_pitch}]
    set last [expr {$DX + 7 * $mirror_pitch}]
    hwire m1 [expr {$first + 0.31}] [expr {$last + 6.27}] [expr {$y + 2.275}] 0.23
    set gap [expr {$first + $mirror_pitch - 0.41}]
    drop $gap [expr {$y + 2.275}] $track(ibias)
    reach ibias/$r $gap
    hwire m1 $spine [expr {$DX + 9 * $mirror_pitch}] $rail 0.4
    for {set c 0} {$c < 8} {incr c} { ptap [expr {$DX + $c * $mirror_pitch + 6.99}] $rail }
    foreach net {ibias tail out} {
        lappend tracks [list $net $track($net) $far($net/$r)]
    }
}

# INPUT PAIR
# Two 10/2 um fingers a side in the order dummy, XM1, XM2, XM2, XM1, dummy, so both sides share one
# centroid. Drains and sources drop to tracks below the row, gates rise to tracks above it.

set PY 22.0
set pair_pitch 3.78
set pair_w 10
set pair_l 2
set pair_rail [expr {$PY - 3.7}]
lappend rails $pair_rail
set track(tail) [expr {$PY - 1.0}]
set track(n1) [expr {$PY - 1.9}]
set track(mirror) [expr {$PY - 2.8}]
set track(inp) [expr {$PY + 11.2}]
set track(inn) [expr {$PY + 12.1}]
set pair {dummy {n1 inp} {mirror inn} {mirror inn} {n1 inp} dummy}
set k 0
foreach unit $pair {
    set x [expr {$DX + $k * $pair_pitch}]
    device $lvt $pair_w $pair_l 1 $x $PY
    if {$unit eq "dummy"} {
        dummy_tie $lvt $pair_w $pair_l 1 $x $PY $pair_rail
    } else {
        lassign $unit drain input
        drop [contact $x $pair_l 0] [expr {$PY + 0.5}] $track($drain)
        drop [contact $x $pair_l 1] [expr {$PY + 0.5}] $track(tail)
        set g [gate $x $pair_l 0]
        drop $g [expr {$PY + [gatefoot $lvt $pair_w] + 0.115}] $track($input)
        reach pair/$drain [contact $x $pair_l 0]
        reach pair/tail [contact $x $pair_l 1]
        reach $input $g
    }
    if {$k < 5} { bare_ptap [expr {$x + 2.58 + ($pair_pitch - 2.58) / 2.0}] [expr {$PY + 5.0}] }
    incr k
}
set pair_right [expr {$DX + 5 * $pair_pitch + 2.58}]
hwire m1 $spine $pair_right $pair_rail 0.4
for {set x [expr {$DX + 1.0}]} {$x < $pair_right} {set x [expr {$x + 4.0}]} { ptap $x $pair_rail }
foreach net {tail n1 mirror} { lappend tracks [list $net $track($net) $far(pair/$net)] }
foreach net {inp inn} {
    hwire m3 [expr {$DX - 1.5}] $far($net) $track($net) 0.3
    tag $net m3 [expr {$DX - 1.0}] $track($net)
}

# MIRROR LOAD AND SECOND STAGE
# One n-well row: dummy, XM3, XM4, dummy, the eight fingers of XM5, dummy. Sources drop to the vdd rail
# below the row, drains and gates rise to the tracks above it.

set QY 35.0
set pw 1.5
set pl 1.2
set vdd_rail [expr {$QY - 1.0}]
set track(mirror) [expr {$QY + 2.8}]
set track(n1) [expr {$QY + 3.7}]
set track(out) [expr {$QY + 4.6}]
set foot [expr {$QY + [gatefoot $pmos $pw]}]
set x $DX
foreach {name nf} {dummy 1 XM3 1 XM4 1 dummy 1 XM5 8 dummy 1} {
    set at($name) $x
    device $pmos $pw $pl $nf $x $QY
    if {$name eq "dummy"} { dummy_tie $pmos $pw $pl 1 $x $QY $vdd_rail }
    for {set k 1} {$k <= $nf} {incr k 2} { strap [contact $x $pl $k] $QY $vdd_rail }
    set x [expr {$x + [span $pl $nf] + 0.8}]
}
set pmos_right [expr {$x - 0.8}]

# XM3 as a diode, its gate strip run on to XM4's
diode_tie $pmos $pw $pl 1 $at(XM3) $QY
hwire m1 [expr {$at(XM3) + 0.31}] [expr {$at(XM4) + 1.47}] [expr {$foot + 0.115}] 0.23
set gap [expr {$at(XM4) - 0.4}]
drop $gap [expr {$foot + 0.115}] $track(mirror)
drop [contact $at(XM4) $pl 0] [expr {$QY + 0.75}] $track(n1)

# XM5: drains joined in metal 2, gate strips joined in metal 1
set x $at(XM5)
for {set k 0} {$k <= 8} {incr k 2} { via1 [contact $x $pl $k] [expr {$QY + 0.75}] }
hwire m2 [expr {[contact $x $pl 0] - 0.16}] [expr {[contact $x $pl 8] + 0.16}] [expr {$QY + 0.75}] 0.32
vwire m2 [contact $x $pl 8] [expr {$QY + 0.75}] $track(out) 0.32
via2 [contact $x $pl 8] $track(out)
hwire m1 [expr {[gate $x $pl 0] - 0.16}] [expr {[gate $x $pl 7] + 0.16}] [expr {$foot + 0.115}] 0.23
drop [gate $x $pl 0] [expr {$foot + 0.115}] $track(n1)

rect nwell [expr {$DX - 0.5}] [expr {$QY - 1.6}] [expr {$pmos_right + 0.5}] [expr {$QY + 2.3}]
hwire m1 $spine $pmos_right $vdd_rail 0.4
for {set x [expr {$DX + 1.0}]} {$x < $pmos_right} {set x [expr {$x + 5.0}]} { ntap $x $vdd_rail }
lappend tracks [list mirror $track(mirror) [expr {$at(XM4) - 0.4}]]
lappend tracks [list out $track(out) [contact $at(XM5) $pl 8]]

# COMPENSATION
# The resistor is eight legs of the kit's xhigh_po, with both ends at the bottom: n1 on the left, zero on
# the right. zero runs in metal 4 onto the capacitor's top plate, and the bottom plate joins out through
# the plate_net track. Magic reads the folded body as 160.11 um.
# The capacitor's plates must keep 1.2 um from any other net's metal 3 (capm.2b_a, and 1.34 um from the
# capm layer in Magic's capm.11), so the plate starts 1.55 um above the mirror array's top tracks and
# the vdd bus runs 1.9 um above it.

set RX 36.0
set RY 20.0
set CX 44.0
set CY 20.0
box values [u $RX] [u $RY] [u $RX] [u $RY]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 zero_resistor l 19.75 nx 8 snake 1 guard 0
set n1_end [expr {$RX + 0.175}]
set zero_end [expr {$RX + 5.985}]
set end_y [expr {$RY + 1.08}]
foreach x [list $n1_end $zero_end] { square mcon $x $end_y 0.085 }
via1 $n1_end $end_y
vwire m2 $n1_end $end_y $track(n1) 0.32
via2 $n1_end $track(n1)
lappend tracks [list n1 $track(n1) $n1_end]
via1 $zero_end $end_y
via2 $zero_end $end_y
via3 $zero_end $end_y
hwire m4 [expr {$zero_end - 0.25}] [expr {$CX + 1.5}] $end_y 0.5

box values [u $CX] [u $CY] [u $CX] [u $CY]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller_capacitor w 25.3 l 25.3
set plate_net out
lappend tracks [list $plate_net $track($plate_net) [expr {$CX + 1.5}]]

# TRACKS AND COLUMNS

array set column $column_x
foreach item $tracks {
    lassign $item net y right
    hwire m3 [expr {$column($net) - 0.25}] [expr {$right + 0.25}] $y 0.3
    via2 $column($net) $y
    lappend heights($net) $y
}
foreach net [array names heights] {
    set ys [lsort -real $heights($net)]
    vwire m2 $column($net) [lindex $ys 0] [lindex $ys end] 0.32
}
tag ibias m2 $column(ibias) 10.0
tag out m2 $column(out) 30.0

# SUPPLY BUSES

set right [expr {$DX + 9 * $mirror_pitch}]
foreach rail $rails { via1 $spine $rail }
vwire m2 $spine $vss_y [lindex $rails end] 0.32
via2 $spine $vss_y
via1 $spine $vdd_rail
vwire m2 $spine $vdd_rail $vdd_y 0.32
via2 $spine $vdd_y
hwire m3 [expr {$spine - 0.5}] $right $vss_y 1.0
hwire m3 [expr {$spine - 0.5}] $right $vdd_y 1.0
tag vss m3 [expr {$spine + 1.0}] $vss_y
tag vdd m3 [expr {$spine + 1.0}] $vdd_y

# PORTS

set index 1
foreach name {vdd vss ibias inp inn out} {
    lassign $place($name) x y
    box values [u $x] [u $y] [u $x] [u $y]
    port make $index
    incr index
}

select top cell
gds write nisref_buffer.gds
quit -noprompt
