units internal
snap internal
drc off
load ilfd_dac -silent
tech unlock *

# GEOMETRY
set pitch 3.6                           ;# tree row pitch, also the string bar pitch
set top_row 56.3                        ;# centre of row 0
set right_edge 31.7                     ;# vtune side, towards the ILFD
set top_edge [expr {$top_row + 8.1}]

set string_right 9.32                   ;# right ends of the 1p41 bars
set end_bar_x 1.415                     ;# RS16 and RS15
set end_wire_x 0.585                    ;# their supply ends
set string_lengths {0.64 0.75 0.87 0.99 1.10 1.22 1.33 1.45 1.57 1.68 1.80 1.91 2.03 2.14 2.26}

# nfet centre, pfet centre and output joint of each level, left to right
set columns {
    a 11.3  13.6  15.26
    b 19.22 16.92 20.42
    c 21.62 23.92 25.58
    d 29.54 27.24 30.4
}
set tree_rows(a) {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set tree_rows(b) {1 2 5 6 9 10 13 14}
set tree_rows(c) {2 5 10 13}
set tree_rows(d) {5 10}

set ptap_x {10.1 30.74}                 ;# full height, beside the string and at the right edge
set ptap_middle_x 20.42                 ;# between levels b and c, below the well
set ntap_x {15.26 25.58}
set well_strips {12.315 18.205 22.635 28.525}
set well_left 11.8
set well_right 28.525

set vss_bottom_y 0.3
set vdd_rail_y [expr {$top_row + 2.4}]
set code_jog_y [expr {$top_row + 3.0}]
set inverter_p_y [expr {$top_row + 3.9}]
set gate_tab_y [expr {$top_row + 5.3}]
set inverter_n_y [expr {$top_row + 6.35}]
set vss_top_y [expr {$top_row + 7.3}]
set vtune_y [expr {$top_row - 7.5 * $pitch}]
set strap_x 31.45

proc row_y {row} {
    global top_row pitch
    return [expr {$top_row - $row * $pitch}]
}

# DRAWING HELPERS
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc mcon {x y} {
    patch viali $x $y 0.17 0.17
    patch metal1 $x $y 0.29 0.23
}

# The extra enclosure is along x on metal1 and along y on metal2, the
# directions in which those layers run here.
proc via1 {x y} {
    patch via1 $x $y 0.26 0.26
    patch metal1 $x $y 0.32 0.26
    patch metal2 $x $y 0.26 0.32
}

# tap strip with its licons
proc tap {diff x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set contact [expr {$diff eq "psd" ? "psc" : "nsc"}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
}

# Generates a device and centres it on x y. The kit draws a device with a
# gate contact on one side only off its cell centre, so such a device passes
# the offset of its diffusion centre.
proc place {name device x y offset angle args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[grid $x] - $width / 2}] [expr {[grid [expr {$y + $offset}]] - $height / 2}]
    select clear
}

# TRANSMISSION GATE
# Each fet is drawn in 2 um fingers (nfet 2, pfet 4). Their gate contacts
# alternate top and bottom, so a poly strap joins the fingers along the top
# and the select line lands on a top contact.
set tree_nfet {w 2 l 0.15 nf 2 guard 0 viasrc 0 viadrn 0}
set tree_pfet {w 2 l 0.15 nf 4 guard 0 viasrc 0 viadrn 0}

proc transmission_gate {level index side row nfet_x pfet_x in_x out_x} {
    global tree_nfet tree_pfet
    set y [row_y $row]
    place XN$level$index$side sky130_fd_pr__nfet_01v8 $nfet_x $y 0 0 {*}$tree_nfet
    place XP$level$index$side sky130_fd_pr__pfet_01v8 $pfet_x $y 0 0 {*}$tree_pfet
    rect poly [expr {$nfet_x - 0.315}] [expr {$y + 1.11}] [expr {$nfet_x + 0.405}] [expr {$y + 1.44}]
    rect poly [expr {$pfet_x - 0.795}] [expr {$y + 1.13}] [expr {$pfet_x + 0.885}] [expr {$y + 1.485}]

    # The kit's gate pads are below the metal1 minimum area on their own.
    foreach {dx dy} {0.24 1.275 -0.24 -1.275} {
        patch metal1 [expr {$nfet_x + $dx}] [expr {$y + $dy}] 0.32 0.29
    }
    foreach {dx dy} {-0.24 1.32 0.72 1.32 -0.72 -1.32 0.24 -1.32} {
        patch metal1 [expr {$pfet_x + $dx}] [expr {$y + $dy}] 0.32 0.29
    }

    # input on the outer strips, output on the inner ones
    set in_y [expr {$y + 0.5}]
    set out_y [expr {$y - 0.5}]
    set in_strips [list [expr {$nfet_x - 0.48}] [expr {$nfet_x + 0.48}] \
        [expr {$pfet_x - 0.96}] $pfet_x [expr {$pfet_x + 0.96}]]
    set out_strips [list $nfet_x [expr {$pfet_x - 0.48}] [expr {$pfet_x + 0.48}]]
    foreach x $in_strips {
        mcon $x $in_y
    }
    foreach x $out_strips {
        mcon $x $out_y
    }
    hwire metal1 $in_x [expr {[tcl::mathfunc::max {*}$in_strips] + 0.145}] $in_y 0.26
    hwire metal1 [expr {[tcl::mathfunc::min {*}$out_strips] - 0.145}] $out_x $out_y 0.26
    via1 $out_x $out_y

    # l passes while its code bit is low, h while it is high
    set nfet_pad_y [expr {$y + 1.275}]
    set pfet_pad_y [expr {$y + 1.32}]
    if {$side eq "l"} {
        set via_x [expr {$nfet_x - 0.24}]
        via1 $via_x $nfet_pad_y
        hwire metal1 [expr {$via_x - 0.16}] [expr {$nfet_x + 0.385}] $nfet_pad_y 0.26
        via1 [expr {$pfet_x - 0.24}] $pfet_pad_y
    } else {
        via1 [expr {$nfet_x + 0.24}] $nfet_pad_y
        via1 [expr {$pfet_x + 0.72}] $pfet_pad_y
    }
}

# RESISTOR STRING
# The 1p41 bars lie across the column, right ends aligned, one between each
# pair of tree rows. Taps alternate between the left and right ends, even
# taps on the left.
set tap_start(0) [expr {$end_bar_x - 0.125}]
set tap_start(15) [expr {$end_bar_x - 0.125}]
for {set k 0} {$k < 15} {incr k} {
    set l [lindex $string_lengths $k]
    set length [expr {$l + 4.16}]
    set bar_left($k) [expr {$string_right - $length}]
    set bar_y($k) [expr {[row_y $k] - $pitch / 2.0}]
    place XRS$k sky130_fd_pr__res_high_po_1p41 [expr {$string_right - $length / 2.0}] $bar_y($k) 0 90 \
        l $l guard 0
}

vwire metal1 [expr {$bar_left(0) + 0.65}] $bar_y(0) [expr {[row_y 0] + 0.63}] 0.7
for {set j 1} {$j < 15} {incr j} {
    set previous [expr {$j - 1}]
    if {$j % 2} {
        set x [expr {$string_right - 0.65}]
        set tap_start($j) [expr {$string_right - 1.0}]
    } else {
        set x [expr {$bar_left($previous) + 0.65}]
        set tap_start($j) [expr {$bar_left($previous) + 0.3}]
    }
    vwire metal1 $x $bar_y($previous) $bar_y($j) 0.7
}
vwire metal1 [expr {$string_right - 0.65}] $bar_y(14) [expr {[row_y 15] + 0.37}] 0.7

# The end resistors are single 0p35 bars standing beside the column. Each
# extra bar in series would add the model's contact resistance and shift
# every tap, so neither is split.
set rs16_top [expr {[row_y 0] + 1.5}]
set rs16_bottom [expr {$rs16_top - 17.55 - 4.16}]
place XRS16 sky130_fd_pr__res_high_po_0p35 $end_bar_x [expr {($rs16_top + $rs16_bottom) / 2.0}] 0 0 \
    l 17.55 guard 0
vwire metal1 $end_wire_x [expr {$rs16_bottom + 1.0}] $vdd_rail_y 0.25
hwire metal1 [expr {$end_wire_x - 0.125}] [expr {$end_bar_x + 0.125}] [expr {$rs16_bottom + 1.0}] 0.5

set rs15_bottom [expr {[row_y 15] - 0.5}]
set rs15_top [expr {$rs15_bottom + 7.49 + 4.16}]
place XRS15 sky130_fd_pr__res_high_po_0p35 $end_bar_x [expr {($rs15_top + $rs15_bottom) / 2.0}] 0 0 \
    l 7.49 guard 0
vwire metal1 $end_wire_x $vss_bottom_y [expr {$rs15_top - 1.0}] 0.25
hwire metal1 [expr {$end_wire_x - 0.125}] [expr {$end_bar_x + 0.125}] [expr {$rs15_top - 1.0}] 0.5

# SELECTOR TREE
set previous_joint {}
foreach {level nfet_x pfet_x joint_x} $columns {
    set rows $tree_rows($level)
    set count 0
    foreach row $rows {
        set side [expr {$count % 2 ? "h" : "l"}]
        set index [expr {$count / 2}]
        if {$level eq "a"} {
            set in_x $tap_start($row)
        } else {
            set in_x $previous_joint
            via1 $in_x [expr {[row_y $row] + 0.5}]
        }
        transmission_gate $level $index $side $row $nfet_x $pfet_x $in_x $joint_x
        incr count
    }
    foreach {upper lower} $rows {
        vwire metal2 $joint_x [expr {[row_y $upper] + 0.66}] [expr {[row_y $lower] - 0.66}] 0.26
    }
    set previous_joint $joint_x
}

# vtune out to the right edge
via1 $previous_joint $vtune_y
hwire metal1 $previous_joint $right_edge $vtune_y 0.3

# CODE INVERTERS AND SELECT LINES
# Each inverter sits over its level's pfet. The code line is the pfet select
# line that runs on to the top edge. The nfet pad lies above the pfet pad, so
# the gate is joined in li between them and the output is taken in metal1
# round the pad side.
set inverter_nfet {w 0.84 l 0.15 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
set inverter_pfet {w 1.68 l 0.15 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}

set bit 0
foreach {level nfet_x pfet_x joint_x} $columns {
    set bottom [expr {[row_y [lindex $tree_rows($level) end]] + 1.1}]
    set nfet_code_b_x [expr {$nfet_x - 0.24}]
    set nfet_code_x [expr {$nfet_x + 0.24}]
    set pfet_code_x [expr {$pfet_x - 0.24}]
    set pfet_code_b_x [expr {$pfet_x + 0.72}]
    set x [expr {$pfet_code_x - 0.5}]

    place XIN$bit sky130_fd_pr__nfet_01v8 $x $inverter_n_y -0.155 0 {*}$inverter_nfet
    place XIP$bit sky130_fd_pr__pfet_01v8 $x $inverter_p_y 0.095 0 {*}$inverter_pfet

    # gate
    rect locali [expr {$x - 0.165}] [expr {$inverter_p_y + 1.075}] [expr {$x + 0.165}] [expr {$inverter_n_y - 0.61}]
    rect locali [expr {$x - 0.165}] [expr {$gate_tab_y - 0.1}] [expr {$x + 0.585}] [expr {$gate_tab_y + 0.1}]
    mcon $pfet_code_x $gate_tab_y
    via1 $pfet_code_x $gate_tab_y

    # output
    set drain [expr {$x - 0.22}]
    mcon $drain $inverter_n_y
    mcon $drain $inverter_p_y
    vwire metal1 $drain $inverter_p_y [expr {$inverter_n_y + 0.145}] 0.23
    set code_b_ends [list $nfet_code_b_x $pfet_code_b_x $drain]
    hwire metal1 [expr {[tcl::mathfunc::min {*}$code_b_ends] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$code_b_ends] + 0.16}] $inverter_p_y 0.26
    via1 $nfet_code_b_x $inverter_p_y
    via1 $pfet_code_b_x $inverter_p_y

    # sources
    set source [expr {$x + 0.22}]
    vwire locali $source $inverter_n_y $vss_top_y 0.17
    vwire locali $source $vdd_rail_y $inverter_p_y 0.17

    # select lines
    hwire metal1 [expr {$nfet_code_x - 0.16}] [expr {$pfet_code_x + 0.16}] $code_jog_y 0.26
    via1 $nfet_code_x $code_jog_y
    via1 $pfet_code_x $code_jog_y
    vwire metal2 $nfet_code_b_x $bottom $inverter_p_y 0.2
    vwire metal2 $pfet_code_b_x $bottom $inverter_p_y 0.2
    vwire metal2 $nfet_code_x $bottom $code_jog_y 0.2
    vwire metal2 $pfet_code_x $bottom $top_edge 0.2

    set code_x($bit) $pfet_code_x
    incr bit
}

# WELLS AND TAPS
rect nwell $well_left [expr {$top_row + 1.8}] $well_right [expr {$top_row + 5.3}]
foreach {left right} $well_strips {
    rect nwell $left [expr {[row_y 15] - 1.5}] $right [expr {$top_row + 1.8}]
}
foreach x $ntap_x {
    tap nsd [expr {$x - 0.205}] [expr {[row_y 15] - 1.0}] [expr {$x + 0.205}] [expr {$vdd_rail_y + 0.205}]
}
tap nsd [expr {$well_left + 0.3}] [expr {$vdd_rail_y - 0.205}] [expr {$well_right - 0.3}] [expr {$vdd_rail_y + 0.205}]

set ptap_left [expr {[lindex $ptap_x 0] - 0.205}]
set ptap_right [expr {[lindex $ptap_x end] + 0.205}]
tap psd $ptap_left [expr {$vss_bottom_y - 0.205}] $ptap_right [expr {$vss_bottom_y + 0.205}]
tap psd $ptap_left [expr {$vss_top_y - 0.205}] $ptap_right [expr {$vss_top_y + 0.205}]
foreach x $ptap_x {
    tap psd [expr {$x - 0.205}] [expr {$vss_bottom_y - 0.205}] [expr {$x + 0.205}] [expr {$vss_top_y + 0.205}]
}
tap psd [expr {$ptap_middle_x - 0.205}] [expr {$vss_bottom_y - 0.205}] [expr {$ptap_middle_x + 0.205}] [expr {$top_row + 1.2}]

# SUPPLY RAILS
hwire metal1 0 $well_right $vdd_rail_y 0.6
for {set x [expr {$well_left + 0.5}]} {$x < $well_right - 0.4} {set x [expr {$x + 1.0}]} {
    mcon $x $vdd_rail_y
}
hwire metal1 0 $right_edge $vss_bottom_y 0.6
hwire metal1 [expr {$ptap_left - 0.2}] $right_edge $vss_top_y 0.6
for {set x [lindex $ptap_x 0]} {$x < $ptap_right} {set x [expr {$x + 1.0}]} {
    mcon $x $vss_bottom_y
    mcon $x $vss_top_y
}
vwire metal2 $strap_x $vss_bottom_y $vss_top_y 0.3
via1 $strap_x $vss_bottom_y
via1 $strap_x $vss_top_y

# PORTS
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

for {set bit 3} {$bit >= 0} {incr bit -1} {
    pin code$bit [expr {4 - $bit}] metal2 [expr {$code_x($bit) - 0.1}] [expr {$top_edge - 0.3}] \
        [expr {$code_x($bit) + 0.1}] $top_edge
}
pin vtune 5 metal1 [expr {$right_edge - 0.3}] [expr {$vtune_y - 0.15}] $right_edge [expr {$vtune_y + 0.15}]
pin vdd 6 metal1 0 [expr {$vdd_rail_y - 0.3}] 0.3 [expr {$vdd_rail_y + 0.3}]
pin vss 7 metal1 0 0 0.3 0.6

# OUTPUT
select top cell
gds write ilfd_dac
quit -noprompt
