set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
drc off
units internal
snap internal
load nisref_comparator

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

proc ptap {x y} {
    square psd $x $y 0.25; square psc $x $y 0.085
    square li $x $y 0.165; square mcon $x $y 0.085; square m1 $x $y 0.16
}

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

# Dummy: drain, source and gate on one patch of metal 1
proc dummy_tie {model w l nf x y low} {
    rect m1 [expr {$x + 0.03}] $low [expr {$x + [span $l $nf] - 0.03}] [expr {$y + [gatefoot $model $w] + 0.23}]
}

# Gate strip joined over every finger and lifted to a via
proc gate_via {model w l nf x y} {
    set foot [expr {$y + [gatefoot $model $w]}]
    rect m1 [expr {[gate $x $l 0] - 0.16}] $foot [expr {[gate $x $l [expr {$nf - 1}]] + 0.16}] [expr {$foot + 0.23}]
    set middle [gate $x $l [expr {$nf / 2}]]
    set top [expr {$foot + 0.48}]
    rect m1 [expr {$middle - 0.16}] [expr {$foot + 0.1}] [expr {$middle + 0.16}] $top
    via1 $middle $top
    return [list $middle $top]
}

# ROWS
# Each row is a list of items placed left to right:
#   mos MODEL W L NF DRAIN GATE SOURCE   W per finger
#   diode MODEL W L NF DRAIN SOURCE
#   dummy MODEL W L NET                  every terminal on NET
#   tap ptap|ntap NET
#   space WIDTH
# Drains and sources drop in metal 2 to a metal-1 track under their row, gates rise to a track over it.
# Nets that reach more than one gap meet on a metal-3 column beside the rows.

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

set ptap {tap ptap vss}
set ntap {tap ntap vdd}

# Input pair units, A for XM1 and B for XM2
set pair_dummy [list dummy $nfet_lvt 5 4 vss]
set pair_a [list mos $nfet_lvt 5 4 1 n1 inp tail]
set pair_b [list mos $nfet_lvt 5 4 1 mirror inn tail]
# A substrate tie splits every row of the pair to keep each unit within the latch-up distance
set pair_edge [list $ptap $pair_dummy $pair_dummy $pair_dummy $ptap $pair_dummy $pair_dummy $pair_dummy $ptap]

# Tail mirror from one W=1, L=3 unit, with the reference and the starve copy at the centre
set mirror_dummy [list dummy $nfet 1 3 vss]
set row_tail [list $ptap $mirror_dummy \
    [list mos $nfet 1 3 8 tail ibias vss] \
    [list diode $nfet 1 3 1 ibias vss] \
    [list mos $nfet 1 3 1 starve ibias vss] \
    [list mos $nfet 1 3 8 tail ibias vss] \
    $mirror_dummy $ptap]

# Enable logic, pull-downs and the output chain
set logic_n [list $ptap \
    [list mos $nfet 1 0.5 1 enable_n en vss] \
    [list mos $nfet 1 0.5 1 ibias enable_n vss] \
    [list mos $nfet 1 0.5 1 stage2 enable_n vss] \
    [list mos $nfet 0.42 3 1 x1 stage2 vss] \
    [list mos $nfet 1 0.5 1 x2 x1 vss] \
    [list mos $nfet 1 0.5 1 x3 x2 vss] \
    [list mos $nfet 1 0.5 1 out x3 vss] \
    [list mos $nfet 1 0.5 1 out enable_n vss] \
    $ptap]

# Replica sink pair, XMNR and XMNS as two units each
set replica [list $ptap $mirror_dummy \
    [list diode $nfet 1 3 1 replica vss] \
    [list mos $nfet 1 3 1 stage2 replica vss] \
    [list mos $nfet 1 3 1 stage2 replica vss] \
    [list diode $nfet 1 3 1 replica vss] \
    $mirror_dummy $ptap]

# Second stage, power-down and output chain pull-ups
set replica_dummy [list dummy $pfet_lvt 0.5 2 vdd]
set logic_p [list $ntap $replica_dummy \
    [list mos $pfet_lvt 0.5 2 1 stage2 n1 head] \
    [list mos $pfet_lvt 0.5 2 1 replica mirror head] \
    $replica_dummy $ntap \
    [list mos $pfet 1 0.5 1 stage2 starve head] \
    [list mos $pfet 2 0.5 1 head enable_n vdd] \
    [list mos $pfet 1 0.5 1 mirror en vdd] \
    [list mos $pfet 1 0.5 1 n1 en vdd] \
    [list mos $pfet 1 0.5 1 enable_n en vdd] \
    [list mos $pfet 1 1 1 x1 stage2 vdd] \
    [list mos $pfet 1 0.5 1 x2 x1 vdd] \
    [list mos $pfet 1 0.5 1 x3 x2 vdd] \
    [list mos $pfet 2 0.5 1 stack x3 vdd] \
    [list mos $pfet 2 0.5 1 out enable_n stack] \
    $ntap]

# Mirror loads, XM3 (A) and XM4 (B) as two units each round the half-size XMS
set load_dummy [list dummy $pfet_lvt 4.5 9 vdd]
set load_a [list diode $pfet_lvt 4.5 9 1 mirror vdd]
set load_b [list mos $pfet_lvt 4.5 9 1 n1 mirror vdd]
set row_load [list $ntap $load_dummy $load_a $load_b [list mos $pfet_lvt 4.5 9 1 starve mirror vdd] $load_b $load_a $load_dummy $ntap]

set rows [list \
    $row_tail \
    [concat $pair_edge [list {space 1.5}] $logic_n] \
    [concat [list $ptap $pair_dummy $pair_a $pair_b $ptap $pair_b $pair_a $pair_dummy $ptap] [list {space 1.5}] $replica] \
    [list $ptap $pair_dummy $pair_b $pair_a $ptap $pair_a $pair_b $pair_dummy $ptap] \
    [concat $pair_edge [list {space 2.0}] $logic_p] \
    $row_load]
set row_count [llength $rows]

# Substrate and well ties along the outer tracks
set tap_track(0) {vss ptap}
set tap_track($row_count) {vdd ntap}

# The first stage's nodes take the columns next to the pair, which keeps their tracks short
set left_columns {n1 mirror tail inp inn ibias en out enable_n}
set right_columns {starve stage2 replica x1 x2 x3}

proc item_width {item} {
    switch [lindex $item 0] {
        mos - diode { return [span [lindex $item 3] [lindex $item 4]] }
        dummy { return [span [lindex $item 3] 1] }
        tap { return 0.5 }
        space { return [lindex $item 1] }
    }
}

proc item_top {item} {
    switch [lindex $item 0] {
        mos { return [expr {[gatefoot [lindex $item 1] [lindex $item 2]] + 0.64}] }
        diode - dummy { return [expr {[gatefoot [lindex $item 1] [lindex $item 2]] + 0.23}] }
        default { return 0.5 }
    }
}

# PLACEMENT
# Gap r lies under row r. The upper half of a gap takes the drains and sources of the row above, the lower
# half the gates of the row below, and a net in both halves sits between them.

for {set g 0} {$g <= $row_count} {incr g} {
    set lower($g) {}
    set upper($g) {}
}
proc add_net {listname net} {
    upvar $listname names
    if {[lsearch -exact $names $net] < 0} { lappend names $net }
}

set rows_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set x 0.0
    set height($r) 0.5
    set placed($r) {}
    foreach item [lindex $rows $r] {
        set kind [lindex $item 0]
        lappend placed($r) [list $x $item]
        set height($r) [expr {max($height($r), [item_top $item])}]
        switch $kind {
            mos {
                lassign $item kind model w l nf drain gatenet source
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $source : $drain}]
                    add_net upper($r) $net
                    lappend falling($r,$net) [contact $x $l $k]
                }
                add_net lower([expr {$r + 1}]) $gatenet
                lappend rising([expr {$r + 1}],$gatenet) [gate $x $l [expr {$nf / 2}]]
            }
            diode {
                lassign $item kind model w l nf drain source
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $source : $drain}]
                    add_net upper($r) $net
                    lappend falling($r,$net) [contact $x $l $k]
                }
            }
            dummy { add_net upper($r) [lindex $item 4] }
            tap { add_net upper($r) [lindex $item 2] }
        }
        set x [expr {$x + [item_width $item] + ($kind eq "space" ? 0 : 0.6)}]
    }
    set rows_right [expr {max($rows_right, $x - 0.6)}]
}
foreach g [array names tap_track] { add_net upper($g) [lindex $tap_track($g) 0] }

# A net in both halves of a gap goes below another whose gate stub would pass its own falling stubs
proc order_shared {g nets} {
    global rising falling
    set ordered {}
    while {[llength $nets]} {
        set next ""
        foreach a $nets {
            set blocked 0
            foreach b $nets {
                if {$b eq $a} continue
                foreach xb $rising($g,$b) {
                    foreach xa $falling($g,$a) { if {abs($xa - $xb) < 0.46} { set blocked 1 } }
                }
            }
            if {!$blocked} { set next $a; break }
        }
        if {$next eq ""} { error "no order of the shared tracks in gap $g: $nets" }
        lappend ordered $next
        set nets [lsearch -all -inline -not -exact $nets $next]
    }
    return $ordered
}

# Track heights, bottom up, with the supply tracks farthest from the row above
set pitch 0.6
set y 0.0
for {set g 0} {$g <= $row_count} {incr g} {
    set shared {}
    set lower_only {}
    set upper_only {}
    foreach net $lower($g) {
        if {[lsearch -exact $upper($g) $net] >= 0} { lappend shared $net } else { lappend lower_only $net }
    }
    foreach net $upper($g) {
        if {[lsearch -exact $shared $net] < 0} {
            if {$net eq "vss" || $net eq "vdd"} { set upper_only [linsert $upper_only 0 $net] } else { lappend upper_only $net }
        }
    }
    set order [concat $lower_only [order_shared $g $shared] $upper_only]
    set t [expr {$y + 0.55}]
    foreach net $order {
        set track($g,$net) $t
        lappend gaps_of($net) $g
        set t [expr {$t + $pitch}]
    }
    set y [expr {[llength $order] ? $t - $pitch + 0.55 : $y + 1.0}]
    if {$g < $row_count} {
        set row_y($g) $y
        set y [expr {$y + $height($g)}]
    }
}

# STUBS

set stubs {}
proc stub {x from to net} {
    global stubs
    lappend stubs [list $x [expr {min($from, $to)}] [expr {max($from, $to)}] $net]
    vwire m2 $x $from $to 0.32
    via1 $x $from
    via1 $x $to
}

# Two stubs closer than the metal-2 pitch must not overlap in height, or are joined if they share a net
proc check_stubs {} {
    global stubs
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] xa la ha na
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] xb lb hb nb
            if {abs($xa - $xb) >= 0.46 || $la >= $hb + 0.46 || $lb >= $ha + 0.46} continue
            if {$na ne $nb} { error "metal-2 stubs of $na and $nb collide at x = $xa, $xb" }
            set inner [expr {max($la, $lb)}]
            set outer [expr {min($ha, $hb)}]
            rect m2 $xa [expr {min($inner, $outer) - 0.16}] $xb [expr {max($inner, $outer) + 0.16}]
        }
    }
}

proc reach {g net x} {
    global reach_low reach_high
    if {![info exists reach_low($g,$net)]} {
        set reach_low($g,$net) $x
        set reach_high($g,$net) $x
    }
    set reach_low($g,$net) [expr {min($reach_low($g,$net), $x)}]
    set reach_high($g,$net) [expr {max($reach_high($g,$net), $x)}]
}

for {set r 0} {$r < $row_count} {incr r} {
    set y $row_y($r)
    set below $r
    set above [expr {$r + 1}]
    foreach entry $placed($r) {
        lassign $entry x item
        set kind [lindex $item 0]
        switch $kind {
            mos - diode {
                if {$kind eq "mos"} {
                    lassign $item kind model w l nf drain gatenet source
                } else {
                    lassign $item kind model w l nf drain source
                }
                device $model $w $l $nf $x $y
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $source : $drain}]
                    set cx [contact $x $l $k]
                    stub $cx [expr {$y + $w / 2.0}] $track($below,$net) $net
                    reach $below $net $cx
                }
                if {$kind eq "diode"} {
                    diode_tie $model $w $l $nf $x $y
                } else {
                    lassign [gate_via $model $w $l $nf $x $y] gx gy
                    stub $gx $gy $track($above,$gatenet) $gatenet
                    reach $above $gatenet $gx
                }
            }
            dummy {
                lassign $item kind model w l net
                device $model $w $l 1 $x $y
                dummy_tie $model $w $l 1 $x $y $y
                set cx [expr {$x + [span $l 1] / 2.0}]
                stub $cx [expr {$y + $w / 2.0}] $track($below,$net) $net
                reach $below $net $cx
            }
            tap {
                lassign $item kind style net
                set cx [expr {$x + 0.25}]
                $style $cx [expr {$y + 0.25}]
                stub $cx [expr {$y + 0.25}] $track($below,$net) $net
                reach $below $net $cx
            }
        }
    }
}
check_stubs

foreach g [array names tap_track] {
    lassign $tap_track($g) net style
    for {set x 0.25} {$x <= $rows_right} {set x [expr {$x + 6.0}]} {
        $style $x $track($g,$net)
        reach $g $net $x
    }
}

# COLUMNS AND SUPPLY BUSES

set n 0
foreach net $left_columns { set column($net) [expr {-1.0 - $n * 0.9}]; incr n }
set vss_x [expr {-1.0 - $n * 0.9 - 1.3}]
set column(vss) $vss_x
set n 0
foreach net $right_columns { set column($net) [expr {$rows_right + 1.0 + $n * 0.9}]; incr n }
set vdd_x [expr {$rows_right + 1.0 + $n * 0.9 + 1.0}]
set column(vdd) $vdd_x

foreach name [array names track] {
    lassign [split $name ,] g net
    set t $track($name)
    set low $reach_low($g,$net)
    set high $reach_high($g,$net)
    if {[info exists column($net)]} {
        stack12 $column($net) $t
        set low [expr {min($low, $column($net))}]
        set high [expr {max($high, $column($net))}]
        lappend column_tracks($net) $t
    } elseif {[llength $gaps_of($net)] > 1} {
        error "$net needs a column"
    }
    hwire m1 [expr {$low - 0.16}] [expr {$high + 0.16}] $t 0.32
}
foreach net [array names column_tracks] {
    set low [tcl::mathfunc::min {*}$column_tracks($net)]
    set high [tcl::mathfunc::max {*}$column_tracks($net)]
    if {$net ne "vss" && $net ne "vdd"} { vwire m3 $column($net) [expr {$low - 0.25}] [expr {$high + 0.25}] 0.4 }
}

# WELLS
# One n-well holds the load row, the pull-up group below it and the well ties above it

set logic_p_x [lindex $placed(4) [expr {[llength $pair_edge] + 1}] 0]
set well_top [expr {$track($row_count,vdd) + 1.0}]
set well_split [expr {$row_y(4) + $height(4) + 1.0}]
rect nwell -0.6 $well_split [expr {$rows_right + 0.6}] $well_top
rect nwell [expr {$logic_p_x - 0.6}] [expr {$row_y(4) - 0.6}] [expr {$rows_right + 0.6}] $well_split

# SLOW-START CAPACITORS
# Two 38 um MIM capacitors under the rows, bottom plates on the vss bus. The first is mirrored so that both
# bottom-plate contacts on metal 4 face outwards and the top plates meet between them.

set mim_top -2.5
set mim_side 38.4
set mim_width 39.86
set mim_bottom [expr {$mim_top - $mim_side}]
set vss_right [expr {$vss_x + 1.5}]
set mim_x1 $vss_right
set mim_x2 [expr {$mim_x1 + $mim_width + 0.5}]
# The generator clamps a MIM side to 30 um unless wmax and lmax are raised with it
foreach name {slow_start1 slow_start2} x [list $mim_x1 $mim_x2] {
    box values [u $x] [u $mim_bottom] [u $x] [u $mim_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 38 l 38 wmax 38 lmax 38
}
select cell slow_start1
sideways
select clear
set mim_middle [expr {$mim_bottom + $mim_side / 2.0}]
rect m3 [expr {$mim_x1 + $mim_width - 0.1}] $mim_bottom [expr {$mim_x2 + 0.1}] $mim_top
rect m4 [expr {$mim_x1 + $mim_width - 1.0}] [expr {$mim_middle - 2.0}] [expr {$mim_x2 + 1.0}] [expr {$mim_middle + 2.0}]

# Top plates to the ibias column
set low [tcl::mathfunc::min {*}$column_tracks(ibias)]
via3 $column(ibias) $low
vwire m4 $column(ibias) [expr {$mim_top - 2.0}] $low 0.5

# Supply buses
vwire m3 $vss_x $mim_bottom [expr {[tcl::mathfunc::max {*}$column_tracks(vss)] + 0.5}] 3.0
vwire m3 $vdd_x [expr {[tcl::mathfunc::min {*}$column_tracks(vdd)] - 0.5}] [expr {[tcl::mathfunc::max {*}$column_tracks(vdd)] + 0.5}] 2.0

# LABELS AND PORTS

foreach net [concat $left_columns $right_columns] {
    tag $net m3 $column($net) [expr {[tcl::mathfunc::min {*}$column_tracks($net)] + 0.3}]
}
tag vss m3 $vss_x [expr {$mim_top + 1.0}]
tag vdd m3 $vdd_x [expr {[tcl::mathfunc::min {*}$column_tracks(vdd)] + 0.3}]

set index 1
foreach name {vdd vss ibias inp inn en out} {
    lassign $place($name) x y
    box values [u $x] [u $y] [u $x] [u $y]
    port make $index
    incr index
}

select top cell
gds write nisref_comparator.gds
quit -noprompt
