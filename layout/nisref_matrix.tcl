set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
drc off
units internal
snap internal
load nisref_matrix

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
proc stack23 {x y} { via2 $x $y; via3 $x $y }
proc stack13 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

proc ptap {x y} {
    square psd $x $y 0.25; square psc $x $y 0.085
    square li $x $y 0.165; square mcon $x $y 0.085; square m1 $x $y 0.16
}
# Substrate tap with no metal, for the latch-up distance inside the arrays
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

# Gate contact up to a via at height top, the whole device's gate strip joined
proc gate_up {model w l nf x y top} {
    set foot [expr {$y + [gatefoot $model $w]}]
    rect m1 [expr {[gate $x $l 0] - 0.16}] $foot [expr {[gate $x $l [expr {$nf - 1}]] + 0.16}] [expr {$foot + 0.23}]
    set middle [gate $x $l 0]
    rect m1 [expr {$middle - 0.16}] $foot [expr {$middle + 0.16}] [expr {$top + 0.16}]
    via1 $middle $top
    return $middle
}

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

# MATRIX PLAN

set rows 58                     ;# active rows of the lvt array
set columns 26
set pitch_row 3.0
# Units per lvt diode, 34 to 63, and width with fingers of nfet_01v8 diodes 1 to 33
set units {2 2 2 4 4 4 6 6 8 8 10 12 14 16 20 24 28 32 38 44 52 62 72 86 102 120 140 166 194 230}
set fine_lengths {1.724 3.419 6.808 13.587 27.144 54.26}
set corner {5 1}
set small {
    0.62 1 0.99 1 1.04 1 1.19 1 1.33 1 1.5 1 1.71 1 1.94 1 2.23 1 2.55 1
    3.02 2 3.3 2 3.74 2 4.3 2 4.94 2 5.66 2 6.57 3 7.41 3 8.49 3 9.84 4
    11.12 4 12.85 5 14.58 6 16.62 6 19.18 7 21.84 8 25.02 9 28.6 10 32.88 12 37.44 13
    49.5 18 58.38 21 68.75 25
}
set last_small [expr {[llength $small] / 2}]

set AX 0.0
set AY 0.0
set NY [expr {$AY - 16.0}]
set BY [expr {$AY + 0.5}]
set cell_height 8.4
set driver_height 10.0
set cell_width 20.0

# COMMON-CENTROID ASSIGNMENT
# Units come in pairs point-symmetric about the array's centre, so each diode's centroid sits at the centre in
# both directions. Pairs are dealt column by column from the centre outwards, diodes 34 to 63 in order.

set diode [expr {$last_small + 1}]
set left [lindex $units 0]
for {set offset 0} {$offset < $columns / 2} {incr offset} {
    set c [expr {$columns / 2 - 1 - $offset}]
    for {set r 0} {$r < $rows} {incr r} {
        set owner($r,$c) $diode
        set owner([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) $diode
        incr left -2
        if {$left == 0 && $diode < 63} {
            incr diode
            set left [lindex $units [expr {$diode - $last_small - 1}]]
        }
    }
}

for {set c 0} {$c < $columns} {incr c} {
    set tracks($c) {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[lsearch $tracks($c) $owner($r,$c)] < 0} { lappend tracks($c) $owner($r,$c) }
    }
}

set dummy_left $AX
set vss_left [expr {$AX + 0.145}]
set bank_spine [expr {$AX + 1.7}]
set x [expr {$AX + 2.4}]
for {set c 0} {$c < $columns} {incr c} {
    set ux($c) $x
    set n 0
    foreach d $tracks($c) {
        set track($c,$d) [expr {$x + 1.08 + 0.5 + $n * 0.7}]
        lappend reach($d) $track($c,$d)
        incr n
    }
    set x [expr {$x + 1.08 + 0.5 + ($n - 1) * 0.7 + 0.16 + 0.5}]
}
set dummy_right $x
set vss_right [expr {$x + 0.935}]
set array_right [expr {$x + 1.08}]

proc unit_y {r} { global AY pitch_row; return [expr {$AY + $r * $pitch_row}] }
set track_low [expr {[unit_y 1] - 0.4}]
set track_high [expr {[unit_y [expr {$rows + 1}]] + 2.5}]

# NFET_01V8 ROW GEOMETRY
# Dummy, cornerstone, diodes 1 to 33, dummy, all at L = 0.5 with their own finger widths

set NX [expr {$AX - 4.0}]
set x $NX
set row_devices {}
lappend row_devices [list dummy 1 2 $x]
set x [expr {$x + [span 0.5 2] + 0.8}]
lappend row_devices [list corner [lindex $corner 0] [lindex $corner 1] $x]
set x [expr {$x + [span 0.5 [lindex $corner 1]] + 0.8}]
set i 1
foreach {w nf} $small {
    lappend row_devices [list $i $w $nf $x]
    set riser($i) [contact $x 0.5 1]
    lappend reach($i) $riser($i)
    set x [expr {$x + [span 0.5 $nf] + 0.8}]
    incr i
}
lappend row_devices [list dummy 1 2 $x]
set row_right [expr {$x + [span 0.5 2]}]

# BIT CELL GEOMETRY

set BX [expr {max($array_right, $row_right) + 4.0}]
for {set i 1} {$i <= 63} {incr i} {
    set j [expr {($i - 1) % 3}]
    set k [expr {($i - 1) / 3}]
    set bit_x($i) [expr {$BX + $j * ($cell_width + 2.0)}]
    set bit_y($i) [expr {$BY + $k * $cell_height + $j * $cell_height / 3.0}]
}
set DX [expr {$BX + 3 * ($cell_width + 2.0) + 2.0}]
set DY $AY
set net_names {bank fine1 fine2 fine3 fine4 fine5 segment1 segment2 segment3 segment4 vmat fine6 coarse6 coarse7}
set NCX [expr {$DX + $cell_width + 3.0}]
set n 0
foreach net $net_names { set column($net) [expr {$NCX + $n * 1.2}]; incr n }
set RX [expr {$NCX + [llength $net_names] * 1.2 + 3.0}]

set vss_y [expr {$AY - 3.0}]
set bank_y [expr {$AY + 182.8}]
set vdd_y [expr {$AY + 186.0}]

# LVT ARRAY
# Row r = 0 and r = rows + 1 are dummy rows; the outer columns are dummy columns. A dummy has every terminal on
# vss and shares no diffusion with a bank unit, so it draws nothing from the bank.

proc lvt_unit {x y} { device sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 $x $y }

for {set r 0} {$r <= $rows + 1} {incr r} {
    set y [unit_y $r]
    set edge [expr {$r == 0 || $r == $rows + 1}]
    foreach x [list $dummy_left $dummy_right] spine [list $vss_left $vss_right] {
        lvt_unit $x $y
        dummy_tie sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 $x $y [expr {$y + 1.8}]
        via1 $spine [expr {$y + 1.0}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set x $ux($c)
        lvt_unit $x $y
        if {$edge} {
            dummy_tie sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 $x $y [expr {$y + 1.8}]
            continue
        }
        set d $owner([expr {$r - 1}],$c)
        diode_tie sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 $x $y
        set t $track($c,$d)
        rect m1 [expr {$x + 0.82}] [expr {$y + 0.6}] [expr {$t + 0.16}] [expr {$y + 0.92}]
        via1 $t [expr {$y + 0.76}]
    }
    foreach c [list 0 4 8 12 13 17 21 25] {
        set right [expr {$c == $columns - 1 ? $dummy_right : $ux([expr {$c + 1}])}]
        bare_ptap [expr {($ux($c) + 1.08 + $right) / 2.0}] [expr {$y + 1.5}]
    }
    set line [expr {$y + 2.275}]
    if {$edge} {
        hwire m1 [expr {$vss_left - 0.16}] [expr {$vss_right + 0.16}] $line 0.23
        via1 $vss_left $line
        via1 $vss_right $line
    } else {
        hwire m1 [expr {$bank_spine - 0.16}] [expr {$ux([expr {$columns - 1}]) + 0.77}] $line 0.23
        via1 $bank_spine $line
    }
}
foreach spine [list $vss_left $vss_right] {
    vwire m2 $spine $vss_y [expr {[unit_y [expr {$rows + 1}]] + 2.4}] 0.32
    via2 $spine $vss_y
}
for {set c 0} {$c < $columns} {incr c} {
    foreach d $tracks($c) { vwire m2 $track($c,$d) $track_low $track_high 0.32 }
}
vwire m2 $bank_spine [expr {$NY + 6.1}] $bank_y 0.32
via2 $bank_spine $bank_y
tag bank m2 $bank_spine [expr {[unit_y 1] + 1.0}]

# NFET_01V8 ROW

foreach item $row_devices {
    lassign $item name w nf x
    set finger [expr {double($w) / $nf}]
    device sky130_fd_pr__nfet_01v8 $finger 0.5 $nf $x $NY
    if {$name eq "dummy"} {
        dummy_tie sky130_fd_pr__nfet_01v8 $finger 0.5 $nf $x $NY [expr {$NY - 1.3}]
        continue
    }
    diode_tie sky130_fd_pr__nfet_01v8 $finger 0.5 $nf $x $NY
    vwire m1 [gate $x 0.5 0] [expr {$NY + $finger + 0.16}] [expr {$NY + 6.3}] 0.32
    if {$name eq "corner"} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set cx [contact $x 0.5 $k]
            rect m1 [expr {$cx - 0.115}] [expr {$NY - 1.3}] [expr {$cx + 0.115}] $NY
        }
        continue
    }
    for {set k 1} {$k <= $nf} {incr k 2} { via1 [contact $x 0.5 $k] [expr {$NY + 0.4}] }
    hwire m2 [expr {[contact $x 0.5 1] - 0.16}] [expr {[contact $x 0.5 [expr {$nf - 1 + $nf % 2}]] + 0.16}] [expr {$NY + 0.4}] 0.32
    stack23 $riser($name) [expr {$NY + 0.4}]
}
hwire m1 $NX $row_right [expr {$NY + 6.1}] 0.4
via1 $bank_spine [expr {$NY + 6.1}]
hwire m1 $NX $row_right [expr {$NY - 1.1}] 0.4
for {set x [expr {$NX + 0.5}]} {$x < $row_right} {set x [expr {$x + 8.0}]} { ptap $x [expr {$NY - 1.1}] }
foreach x [list [expr {$NX - 0.6}] [expr {$row_right + 0.6}]] {
    hwire m1 [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {$NY - 1.1}] 0.4
    via1 $x [expr {$NY - 1.1}]
    vwire m2 $x [expr {$NY - 1.1}] $vss_y 0.32
    via2 $x $vss_y
}

# DRIVER CELLS
# Below the devices run metal-1 tracks for the sources and drains (vss, vdd, bar, on), above them tracks for
# the gates (input, on, bar). Drains and sources drop to their track in metal 2, gates rise to theirs.

set Yd 2.9
proc drop {x y track} { via1 $x $y; vwire m2 $x $track $y 0.32; via1 $x $track }
proc rise {x from track} { vwire m2 $x $from $track 0.32; via1 $x $track }

# kind bit: leg switch; coarse: transmission gate; fine: shorting switch with one inverter
proc driver {kind x0 y0 name} {
    global Yd cell_width
    set top [expr {$kind eq "bit" ? 8.4 : 10.0}]
    set t_vss [expr {$y0 + 0.36}]
    set t_vdd [expr {$y0 + 0.98}]
    set t_bar [expr {$y0 + 1.6}]
    set t_on [expr {$y0 + 2.22}]
    if {$kind eq "bit"} {
        set a_m [expr {$y0 + 5.0}]; set a_on [expr {$y0 + 5.62}]; set a_bar [expr {$y0 + 6.24}]
    } else {
        set a_m [expr {$y0 + 8.1}]; set a_on [expr {$y0 + 8.72}]; set a_bar [expr {$y0 + 9.34}]
    }
    set yd [expr {$y0 + $Yd}]
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set ends {}

    # Inverters
    set inverters [list [list $n 11.0 on vss bar] [list $n 14.0 bar vss m] [list $p 16.2 bar vdd m] [list $p 17.8 on vdd bar]]
    if {$kind eq "fine"} { set inverters [lrange $inverters 1 2] }
    foreach item $inverters {
        lassign $item model dx drain source input
        set x [expr {$x0 + $dx}]
        device $model 0.56 0.5 1 $x $yd
        set middle [expr {$yd + 0.28}]
        drop [contact $x 0.5 0] $middle [set t_$drain]
        drop [contact $x 0.5 1] $middle [set t_$source]
        set g [gate_up $model 0.56 0.5 1 $x $yd [expr {$y0 + 4.3}]]
        rise $g [expr {$y0 + 4.3}] [set a_$input]
    }
    rect nwell [expr {$x0 + 15.9}] $y0 [expr {$x0 + 19.3}] [expr {$y0 + $top}]
    ntap [expr {$x0 + 17.5}] $t_vdd
    ptap [expr {$x0 + 7.0}] $t_vss

    # Switch
    if {$kind eq "bit"} {
        set x [expr {$x0 + 1.0}]
        device $n 0.42 7.5 1 $x $yd
        stack12 [contact $x 7.5 0] [expr {$yd + 0.21}]
        drop [contact $x 7.5 1] [expr {$yd + 0.21}] $t_vss
        set g [gate_up $n 0.42 7.5 1 $x $yd [expr {$y0 + 4.3}]]
        rise $g [expr {$y0 + 4.3}] $a_on
    } else {
        set x [expr {$x0 + 1.0}]
        device $n 2 0.15 1 $x $yd
        stack12 [contact $x 0.15 0] [expr {$yd + 1.6}]
        stack12 [contact $x 0.15 1] [expr {$yd + 0.4}]
        lappend ends [list hi [contact $x 0.15 0] [expr {$yd + 1.6}]] [list lo [contact $x 0.15 1] [expr {$yd + 0.4}]]
        set g [gate_up $n 2 0.15 1 $x $yd [expr {$yd + 2.6}]]
        rise $g [expr {$yd + 2.6}] $a_bar
    }
    if {$kind eq "coarse"} {
        set x [expr {$x0 + 2.6}]
        device $p 4 0.15 1 $x $yd
        stack12 [contact $x 0.15 0] [expr {$yd + 3.4}]
        stack12 [contact $x 0.15 1] [expr {$yd + 2.4}]
        lappend ends [list hi [contact $x 0.15 0] [expr {$yd + 3.4}]] [list lo [contact $x 0.15 1] [expr {$yd + 2.4}]]
        set g [gate_up $p 4 0.15 1 $x $yd [expr {$yd + 4.7}]]
        rise $g [expr {$yd + 4.7}] $a_on
        rect nwell [expr {$x - 0.3}] [expr {$y0 + 0.45}] [expr {$x + 1.1}] [expr {$yd + 4.7}]
        ntap [expr {$x + 0.365}] $t_vdd
    }

    # Tracks, links and rails
    hwire m1 $x0 [expr {$x0 + $cell_width}] $t_vss 0.32
    hwire m1 $x0 [expr {$x0 + $cell_width}] $t_vdd 0.32
    via1 [expr {$x0 + 0.26}] $t_vss
    via1 [expr {$x0 + $cell_width - 0.26}] $t_vdd
    hwire m1 [expr {$x0 + 12.84}] [expr {$x0 + 16.505}] $t_bar 0.32
    rise [expr {$x0 + 13.0}] $t_bar $a_bar
    via1 [expr {$x0 + 13.0}] $t_bar
    if {$kind eq "fine"} {
        hwire m1 [expr {$x0 + 1.2}] [expr {$x0 + 16.5}] $a_bar 0.32
        hwire m1 [expr {$x0 + 14.38}] [expr {$x0 + 16.9}] $a_m 0.32
        tag $name m1 [expr {$x0 + 15.6}] $a_m
        tag ${name}_bar m1 [expr {$x0 + 13.5}] $a_bar
        return $ends
    }
    hwire m1 [expr {$x0 + 9.84}] [expr {$x0 + 18.105}] $t_on 0.32
    rise [expr {$x0 + 10.0}] $t_on $a_on
    via1 [expr {$x0 + 10.0}] $t_on
    set from [expr {$kind eq "bit" ? 4.88 : 2.7}]
    hwire m1 [expr {$x0 + $from}] [expr {$x0 + 10.16}] $a_on 0.32
    hwire m1 [expr {$x0 + ($kind eq "bit" ? 11.3 : 1.2)}] [expr {$x0 + 18.6}] $a_bar 0.32
    hwire m1 [expr {$x0 + 14.38}] [expr {$x0 + 16.9}] $a_m 0.32
    tag $name m1 [expr {$x0 + 15.6}] $a_m
    tag ${name}_on m1 [expr {$x0 + 9.0}] $a_on
    tag ${name}_bar m1 [expr {$x0 + 12.2}] $a_bar
    return $ends
}

# BIT COLUMNS AND LEGS

for {set i 1} {$i <= 63} {incr i} {
    driver bit $bit_x($i) $bit_y($i) m$i
    set y [expr {$bit_y($i) + $Yd + 0.21}]
    set x [contact [expr {$bit_x($i) + 1.0}] 7.5 0]
    set leftmost [tcl::mathfunc::min {*}$reach($i)]
    hwire m3 [expr {$leftmost - 0.3}] $x $y 0.33
    tag leg$i m3 [expr {$x - 0.5}] $y
    foreach t $reach($i) {
        if {$i <= $last_small} { via3 $t $y } else { via2 $t $y }
    }
    if {$i <= $last_small} { vwire m4 $riser($i) [expr {$NY + 0.4}] $y 0.33 }
}
for {set j 0} {$j < 3} {incr j} {
    set x [expr {$BX + $j * ($cell_width + 2.0)}]
    vwire m2 [expr {$x + 0.26}] $vss_y [expr {$BY + 21 * $cell_height + 3.0}] 0.32
    via2 [expr {$x + 0.26}] $vss_y
    vwire m2 [expr {$x + $cell_width - 0.26}] [expr {$BY - 0.5}] $vdd_y 0.32
    via2 [expr {$x + $cell_width - 0.26}] $vdd_y
}

# STACK: DRIVERS
# From the bottom: fine bits 0 to 5, then the coarse elements in stack order 6, 7, 1 to 5

set stack_cells {
    fine f0 fine1 bank  fine f1 fine2 fine1  fine f2 fine3 fine2  fine f3 fine4 fine3  fine f4 fine5 fine4
    fine f5 fine6 fine5  coarse c6 coarse6 fine6  coarse c7 coarse7 coarse6  coarse c1 segment1 coarse7
    coarse c2 segment2 segment1  coarse c3 segment3 segment2  coarse c4 segment4 segment3  coarse c5 vmat segment4
}
set k 0
foreach {kind name hi lo} $stack_cells {
    set y0 [expr {$DY + $k * $driver_height}]
    foreach end [driver $kind $DX $y0 $name] {
        lassign $end side x y
        set net [set $side]
        hwire m3 [expr {$x - 0.165}] $column($net) $y 0.33
        via2 $column($net) $y
    }
    incr k
}
vwire m2 [expr {$DX + 0.26}] $vss_y [expr {$DY + $k * $driver_height}] 0.32
via2 [expr {$DX + 0.26}] $vss_y
vwire m2 [expr {$DX + $cell_width - 0.26}] [expr {$DY - 0.5}] $vdd_y 0.32
via2 [expr {$DX + $cell_width - 0.26}] $vdd_y
foreach net $net_names { vwire m2 $column($net) [expr {$DY - 1.0}] [expr {$AY + 178.0}] 0.4 }
via2 $column(bank) $bank_y
vwire m2 $column(bank) [expr {$AY + 178.0}] $bank_y 0.4
tag vmat m2 $column(vmat) [expr {$DY - 0.5}]

# Free heights for the metal-4 links from the right-hand devices: clear of the driver stubs above
set slots {}
for {set k 0} {$k < 13} {incr k} {
    foreach dy {0.7 1.5 7.4 8.2 9.0} { lappend slots [expr {$DY + $k * $driver_height + $dy}] }
}
for {set y [expr {$DY + 131.0}]} {$y < $AY + 176.0} {set y [expr {$y + 0.8}]} { lappend slots $y }

# Link a terminal at (x, y) to a net column, through the free height nearest to y within [low, high]
proc link {net x y low high {layer m2}} {
    global slots column
    set best ""
    foreach s $slots {
        if {$s < $low || $s > $high} continue
        if {$best eq "" || abs($s - $y) < abs($best - $y)} { set best $s }
    }
    set slots [lsearch -all -inline -not -exact $slots $best]
    if {$layer eq "m1"} {
        stack13 $x $best
    } else {
        vwire m2 $x $y $best 0.32
        via1 $x $y
        stack23 $x $best
    }
    hwire m4 $column($net) $x $best 0.33
    stack23 $column($net) $best
}

# STACK: RESISTORS

set RY [expr {$AY + 2.0}]
set x $RX
set k 0
foreach l $fine_lengths {
    box values [u $x] [u $RY] [u $x] [u $RY]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 fine_res$k l $l guard 0
    set height [expr {$l - 0.16 + 4.32}]
    set cx [expr {$x + 0.175}]
    set low [expr {$k == 0 ? "bank" : "fine$k"}]
    set top [expr {$RY + $height - 1.08}]
    link $low $cx [expr {$RY + 1.08}] -1000 [expr {$top - 1.5}]
    link fine[expr {$k + 1}] $cx $top [expr {$top - 0.3}] 1000
    set x [expr {$x + 2.0}]
    incr k
}
# Seven legs in series; Magic reads the folded body as 442.6 um
set legs 7
set leg_length [expr {440.65 / $legs}]
set ends {coarse7 segment1 segment1 segment2 segment2 segment3 segment3 segment4 segment4 vmat}
set x [expr {$x + 1.0}]
for {set k 0} {$k < 5} {incr k} {
    box values [u $x] [u $RY] [u $x] [u $RY]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 segment_res[expr {$k + 1}] l $leg_length nx $legs snake 1 guard 0
    set bbox [instance list abutment segment_res[expr {$k + 1}]]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    set top [expr {$RY + $height - 1.08}]
    square mcon [expr {$x + 0.175}] [expr {$RY + 1.08}] 0.085
    square mcon [expr {$x + $width - 0.175}] $top 0.085
    link [lindex $ends [expr {2 * $k}]] [expr {$x + 0.175}] [expr {$RY + 1.08}] -1000 [expr {$top - 1.5}]
    link [lindex $ends [expr {2 * $k + 1}]] [expr {$x + $width - 0.175}] $top [expr {$top - 0.3}] 1000
    set x [expr {$x + $width + 2.0}]
}

# STACK: COARSE DIODES
# Each in its own p-well on deep n-well, body on its source: 4 generator instances of 39 fingers, 10 um each

proc coarse_diode {bx by drain source} {
    global vdd_y
    set fingers 39
    set finger 10
    set rows 4
    set pitch [expr {$finger + 2.0}]
    set fw [span 0.5 $fingers]
    set ix [expr {$bx + 3.0}]
    set width [expr {$fw + 6.0}]
    set height [expr {3.0 + $rows * $pitch + 1.0}]
    rect dnwell $bx $by [expr {$bx + $width}] [expr {$by + $height}]
    set ox1 [expr {$bx - 0.4}]; set oy1 [expr {$by - 0.4}]
    set ox2 [expr {$bx + $width + 0.4}]; set oy2 [expr {$by + $height + 0.4}]
    set ix1 [expr {$bx + 1.03}]; set iy1 [expr {$by + 1.03}]
    set ix2 [expr {$bx + $width - 1.03}]; set iy2 [expr {$by + $height - 1.03}]
    rect nwell $ox1 $oy1 $ox2 $iy1
    rect nwell $ox1 $iy2 $ox2 $oy2
    rect nwell $ox1 $iy1 $ix1 $iy2
    rect nwell $ix2 $iy1 $ox2 $iy2
    set tap_y [expr {$by + $height - 0.315}]
    for {set x [expr {$bx + 2.0}]} {$x < $bx + $width - 1.5} {set x [expr {$x + 4.0}]} { ntap $x $tap_y }
    hwire m1 [expr {$bx + 1.8}] [expr {$bx + $width - 1.5}] $tap_y 0.32
    via1 [expr {$bx + 2.0}] $tap_y
    vwire m2 [expr {$bx + 2.0}] $tap_y $vdd_y 0.32
    via2 [expr {$bx + 2.0}] $vdd_y

    set d_spine [expr {$ix - 1.0}]
    set s_spine [expr {$ix + $fw + 0.8}]
    set strip [expr {$finger + 0.275}]
    for {set r 0} {$r < $rows} {incr r} {
        set iy [expr {$by + 3.0 + $r * $pitch}]
        device sky130_fd_pr__nfet_01v8_lvt $finger 0.5 $fingers $ix $iy
        diode_tie sky130_fd_pr__nfet_01v8_lvt $finger 0.5 $fingers $ix $iy
        hwire m1 [expr {$d_spine - 0.16}] [expr {$ix + 0.03}] [expr {$iy + $strip}] 0.23
        for {set k 1} {$k <= $fingers} {incr k 2} { via1 [contact $ix 0.5 $k] [expr {$iy + 0.6}] }
        hwire m2 [expr {[contact $ix 0.5 1] - 0.16}] [expr {$s_spine + 0.16}] [expr {$iy + 0.6}] 0.32
        for {set x [expr {$ix + 1.0}]} {$x < $ix + $fw} {set x [expr {$x + 8.0}]} { bare_ptap $x [expr {$iy + $finger + 1.15}] }
    }
    set top [expr {$by + 3.0 + ($rows - 1) * $pitch}]
    vwire m1 $d_spine [expr {$by + 3.0 + $strip - 0.12}] [expr {$top + $strip + 0.12}] 0.32
    vwire m2 $s_spine [expr {$by + 1.84}] [expr {$top + 0.76}] 0.32
    for {set x [expr {$ix + 0.3}]} {$x < $ix + $fw} {set x [expr {$x + 4.0}]} { ptap $x [expr {$by + 2.0}] }
    hwire m1 $ix [expr {$s_spine + 0.16}] [expr {$by + 2.0}] 0.32
    via1 $s_spine [expr {$by + 2.0}]
    link $drain $d_spine [expr {$by + 20.0}] [expr {$by + 3.0 + $strip}] [expr {$top + $strip}] m1
    link $source $s_spine [expr {$by + 24.0}] [expr {$by + 3.0}] [expr {$top + 0.5}]
    return [expr {$bx + $width}]
}

set x [coarse_diode [expr {$x + 6.0}] [expr {$AY + 2.0}] coarse7 coarse6]
set x [coarse_diode [expr {$x + 8.0}] [expr {$AY + 2.0}] coarse6 fine6]
set stack_right [expr {$x + 2.0}]

# STACK: CURRENT SOURCE
# Cascode on the left, mirror on the right, in one n-well

set cascode_w 8
set cascode_l 1
set mirror_w 12.3
set mirror_l 5.5
set x [expr {$RX + 2.0}]
set y [expr {$AY + 150.0}]
set mirror_x [expr {$x + [span $cascode_l 1] + 0.8}]
device sky130_fd_pr__pfet_01v8 $cascode_w $cascode_l 1 $x $y
device sky130_fd_pr__pfet_01v8 $mirror_w $mirror_l 1 $mirror_x $y
set well_top [expr {$y + max($cascode_w, $mirror_w) + 1.0}]
rect nwell [expr {$x - 0.4}] [expr {$y - 1.8}] [expr {$mirror_x + [span $mirror_l 1] + 0.4}] $well_top
set s [contact $x $cascode_l 1]
set d [contact $mirror_x $mirror_l 0]
rect m1 [expr {$s - 0.115}] [expr {$y - 0.8}] [expr {$s + 0.115}] $y
rect m1 [expr {$d - 0.115}] [expr {$y - 0.8}] [expr {$d + 0.115}] $y
rect m1 [expr {$s - 0.115}] [expr {$y - 0.8}] [expr {$d + 0.115}] [expr {$y - 0.48}]
tag source m1 [expr {($s + $d) / 2.0}] [expr {$y - 0.64}]
set vdd_x [contact $mirror_x $mirror_l 1]
rect m1 [expr {$vdd_x - 0.115}] [expr {$y - 1.3}] [expr {$vdd_x + 0.115}] $y
ntap $vdd_x [expr {$y - 1.1}]
via1 $vdd_x [expr {$y + 4.0}]
vwire m2 $vdd_x [expr {$y + 4.0}] $vdd_y 0.32
via2 $vdd_x $vdd_y
foreach {width length left net} [list $cascode_w $cascode_l $x vbc $mirror_w $mirror_l $mirror_x vbp] {
    set foot [expr {$y + [gatefoot sky130_fd_pr__pfet_01v8 $width]}]
    set middle [gate $left $length 0]
    rect m1 [expr {$middle - 0.3}] $foot [expr {$middle + 0.3}] [expr {$foot + 0.6}]
    tag $net m1 $middle [expr {$foot + 0.4}]
}
link vmat [contact $x $cascode_l 0] [expr {$y + 4.0}] [expr {$y - 20.0}] [expr {$y + 6.0}]

# SUPPLY BUSES AND PORTS

hwire m3 [expr {$NX - 2.0}] $stack_right $vss_y 1.0
hwire m3 [expr {$BX - 1.0}] $stack_right $vdd_y 1.0
hwire m3 [expr {$bank_spine - 0.3}] [expr {$column(bank) + 0.3}] $bank_y 0.4
tag vdd m3 [expr {$BX}] $vdd_y
tag vss m3 [expr {$NX - 1.0}] $vss_y

set ports {vdd vss vbp vbc vmat c1 c2 c3 c4 c5 c6 c7}
for {set i 1} {$i <= 63} {incr i} { lappend ports m$i }
lappend ports f0 f1 f2 f3 f4 f5
set index 1
foreach name $ports {
    lassign $place($name) x y
    box values [u $x] [u $y] [u $x] [u $y]
    port make $index
    incr index
}

select top cell
gds write nisref_matrix.gds
quit -noprompt
