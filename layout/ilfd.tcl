drc off
load ilfd
box values 0 0 0 0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via stack between two metal levels
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        set m [expr {$level == 4 ? 0.15 : 0.05}]
        rect via$level [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    }
    rect metal$to $x1 $y1 $x2 $y2
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# MOS device with its fingers strapped on metal2, source strap below the
# centre and drain strap above. The gate bars at both ends meet on a metal2
# riser outside the guard ring (side 1 right, -1 left). Options: tie (ring to
# source), diode (drain to gate), same (drain and source one net).
proc mos {name type w l nf x y side args} {
    global shape
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l nf $nf]
    place $cell $name $x $y

    # The offsets below repeat the kit generator's own drawing. Below l = 0.26
    # it interleaves the gate contacts of a multi-finger device, which widens
    # the pitch.
    set pitch [expr {$l + (($nf > 1 && $l < 0.26) ? 0.33 : 0.29)}]
    set half [expr {$w / 2.0}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    if {$type eq "pfet"} {
        set gate 0.205
        set ring 0.745
    } else {
        set gate 0.16
        set ring 0.7
    }
    set outer [expr {$nf * $pitch / 2.0 + 0.655}]
    set xl [expr {$left - 0.13}]
    set xr [expr {$right + 0.13}]

    # SOURCE AND DRAIN
    set sy1 [expr {$y - $half}]
    set sy2 [expr {$y - 0.15}]
    set dy1 [expr {$y + 0.15}]
    set dy2 [expr {$y + $half}]
    if {"same" in $args} {
        set sy2 $dy2
        set dy1 $sy1
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$left + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] $sy1 [expr {$cx + 0.13}] $sy2
            rect via1 [expr {$cx - 0.13}] [expr {$sy1 + 0.03}] [expr {$cx + 0.13}] [expr {$sy2 - 0.03}]
        } else {
            rect metal1 [expr {$cx - 0.13}] $dy1 [expr {$cx + 0.13}] $dy2
            rect via1 [expr {$cx - 0.13}] [expr {$dy1 + 0.03}] [expr {$cx + 0.13}] [expr {$dy2 - 0.03}]
        }
    }
    rect metal2 $xl $sy1 $xr $sy2
    rect metal2 $xl $dy1 $xr $dy2

    # GATES
    set g1 [expr {$y + $half + $gate}]
    set g2 [expr {$g1 + 0.23}]
    set b1 [expr {2 * $y - $g2}]
    set b2 [expr {2 * $y - $g1}]
    if {$side > 0} {
        set rx1 [expr {$x + $outer + 0.2}]
        set rx2 [expr {$rx1 + 0.4}]
        set bx1 [expr {$left + $pitch / 2.0 - 0.145}]
        set bx2 $rx2
    } else {
        set rx2 [expr {$x - $outer - 0.2}]
        set rx1 [expr {$rx2 - 0.4}]
        set bx1 $rx1
        set bx2 [expr {$right - $pitch / 2.0 + 0.145}]
    }
    rect metal1 $bx1 $g1 $bx2 $g2
    rect metal1 $bx1 $b1 $bx2 $b2
    foreach c [list [expr {$g1 + 0.115}] [expr {$b1 + 0.115}]] {
        rect metal1 $rx1 [expr {$c - 0.13}] $rx2 [expr {$c + 0.13}]
        rect via1 [expr {$rx1 + 0.03}] [expr {$c - 0.13}] [expr {$rx2 - 0.03}] [expr {$c + 0.13}]
    }
    rect metal2 $rx1 [expr {$b1 - 0.05}] $rx2 [expr {$g2 + 0.05}]
    if {"diode" in $args} {
        if {$side > 0} {
            rect metal2 $xr $dy1 $rx2 $dy2
        } else {
            rect metal2 $rx1 $dy1 $xl $dy2
        }
    }

    # GUARD RING CONTACTS
    set r2 [expr {$y - $half - $ring}]
    set r1 [expr {$r2 - 0.17}]
    set t1 [expr {$y + $half + $ring}]
    set t2 [expr {$t1 + 0.17}]
    rect mcon $xl $r1 $xr $r2
    rect metal1 [expr {$xl - 0.06}] [expr {$r1 - 0.03}] [expr {$xr + 0.06}] [expr {$r2 + 0.03}]
    rect mcon $xl $t1 $xr $t2
    rect metal1 [expr {$xl - 0.06}] [expr {$t1 - 0.03}] [expr {$xr + 0.06}] [expr {$t2 + 0.03}]
    if {"tie" in $args} {
        rect metal1 [expr {$xl - 0.06}] [expr {$r1 - 0.045}] [expr {$xr + 0.06}] [expr {$r2 + 0.045}]
        rect via1 [expr {$xl + 0.03}] [expr {$r1 - 0.045}] [expr {$xr - 0.03}] [expr {$r2 + 0.045}]
        rect metal2 $xl [expr {$r1 - 0.045}] $xr $sy2
    }

    set shape($name,S) [list $xl $sy1 $xr $sy2]
    set shape($name,D) [list $xl $dy1 $xr $dy2]
    set shape($name,G) [list $rx1 [expr {$b1 - 0.05}] $rx2 [expr {$g2 + 0.05}]]
    set shape($name,B) [list $xl [expr {$r1 - 0.03}] $xr [expr {$r2 + 0.03}]]
    set shape($name,T) [list $xl [expr {$t1 - 0.03}] $xr [expr {$t2 + 0.03}]]
    set shape($name,well) [list [expr {$x - $outer - 0.18}] [expr {$r1 - 0.18}] [expr {$x + $outer + 0.18}] [expr {$t2 + 0.18}]]
}

# MIM centred at x y. Mirrored ones (orient h) keep the bottom plate strip
# on the outer side, away from the tank wires.
proc mim {name size x y {orient 0}} {
    global shape
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    place $cell $name $x $y $orient
    set s [expr {$size / 2.0}]
    if {$orient eq "h"} {
        set shape($name,top) [list [expr {$x - $s + 0.925}] [expr {$y - $s + 0.195}] [expr {$x + $s + 0.535}] [expr {$y + $s - 0.195}]]
    } else {
        set shape($name,top) [list [expr {$x - $s - 0.535}] [expr {$y - $s + 0.195}] [expr {$x + $s - 0.925}] [expr {$y + $s - 0.195}]]
    }
    set shape($name,bot) [list [expr {$x - $s - 0.93}] [expr {$y - $s - 0.2}] [expr {$x + $s + 0.93}] [expr {$y + $s + 0.2}]]
}

# vertical poly resistor centred at x y
proc res {name l x y} {
    global shape
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l]
    place $cell $name $x $y
    set e1 [expr {$l / 2.0 - 0.055}]
    set e2 [expr {$l / 2.0 + 2.05}]
    set shape($name,top) [list [expr {$x - 0.125}] [expr {$y + $e1}] [expr {$x + 0.125}] [expr {$y + $e2}]]
    set shape($name,bot) [list [expr {$x - 0.125}] [expr {$y - $e2}] [expr {$x + 0.125}] [expr {$y - $e1}]]
    set shape($name,x) $x
}

# resistor guard ring tap, out to metal3
proc ringtie {name side y1 y2} {
    global shape
    set x $shape($name,x)
    set strip [lsort -real [list [expr {$x + $side * 0.655}] [expr {$x + $side * 0.825}]]]
    set metal [lsort -real [list [expr {$x + $side * 0.595}] [expr {$x + $side * 1.4}]]]
    set via [lsort -real [list [expr {$x + $side * 0.85}] [expr {$x + $side * 1.4}]]]
    rect mcon [lindex $strip 0] $y1 [lindex $strip 1] $y2
    rect metal1 [lindex $metal 0] [expr {$y1 - 0.06}] [lindex $metal 1] [expr {$y2 + 0.06}]
    set pad [list [lindex $via 0] [expr {$y1 - 0.06}] [lindex $via 1] [expr {$y2 + 0.06}]]
    stack {*}$pad 1 3
    return $pad
}

# resistor end up to a metal level
proc rend {box to} {
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - 0.125}]
    set x2 [expr {$x2 + 0.125}]
    set y1 [expr {$y1 + 0.3}]
    set y2 [expr {$y2 - 0.3}]
    stack $x1 $y1 $x2 $y2 1 $to
    return [list $x1 $y1 $x2 $y2]
}

proc get {name key index} {
    global shape
    return [lindex $shape($name,$key) $index]
}

set mid 75.0
proc mirror {x} {
    global mid
    return [expr {2 * $mid - $x}]
}
set top 150.0
set width 150.0

# CORE DEVICES
# The generator takes w per finger. XVA, XVB, XM1 and XM2 are each drawn as
# two rows of half the fingers, which netgen merges back into one device.
mos XVA1 nfet 5 0.3 28 40 141 1 same
mos XVA2 nfet 5 0.3 28 40 132 1 same
mos XVB1 nfet 5 0.3 28 [mirror 40] 141 -1 same
mos XVB2 nfet 5 0.3 28 [mirror 40] 132 -1 same
mos XMI nfet 5 0.15 16 $mid 141 1

mos XM1A pfet 5 0.15 20 40 119 -1 tie
mos XM1B pfet 5 0.15 20 40 110 -1 tie
mos XM2A pfet 5 0.15 20 [mirror 40] 119 1 tie
mos XM2B pfet 5 0.15 20 [mirror 40] 110 1 tie
mos XM3 pfet 5 0.15 12 70 105 1 tie
mos XM4 pfet 5 0.15 12 [mirror 70] 105 -1 tie
mos XMPT pfet 6 0.35 25 $mid 93 -1 tie

# C1 and C2 keep the plate corners that their wires reach
mim XC1A 12 18.2 133.8 h
mim XC2A 12 18.2 114 h
mim XC1B 12 [mirror 18.2] 133.8
mim XC2B 12 [mirror 18.2] 114
mim XCOP 10 30 95 h
mim XCON 10 [mirror 30] 95
res XROP 9.6 16 95
res XRON 9.6 [mirror 16] 95

mim XCI 16 $mid 124
res XRI 9.6 88 124

# BIAS DEVICES
mos XMQ pfet 10 2 5 11 72 1 diode tie
mos XMQC pfet 10 2 5 27 72 -1 tie
mos XMPD pfet 5 0.35 2 40 72 1 diode tie
mos XMB nfet 1 0.5 1 8 50 1 diode tie
mos XMS nfet 1 0.5 1 14 50 -1 tie
mos XMND nfet 1 0.5 1 26 50 1 diode tie
mos XMN nfet 5 0.5 1 32 50 -1 tie
res XRQ 50 45 57

# REPLICA DEVICES
mos XMRD pfet 4.4 0.5 1 110 72 1 diode tie
mos XMG pfet 1.75 0.5 1 116 72 -1 tie
mos XMGK pfet 1.75 0.5 1 122 72 -1 tie
mos XMNR nfet 1 0.5 1 104 50 -1 tie
mos XMR nfet 1 0.15 1 112 50 1 diode
mos XMKD nfet 2 1 1 120 50 1 diode tie
mos XMK nfet 2 1 1 126 50 -1 tie
mim XCG 10 138 72

# BYPASS AND OUTPUT COMMON MODE
mim XCT 36 $mid 60
mim XCOM 20 $mid 20
res XRT 44 53 30
res XRB 44 146 30

# SHARED WELLS
foreach {lower upper} {XM1B XM1A XM2B XM2A} {
    rect nwell [get $lower well 0] [get $lower well 3] [get $lower well 2] [get $upper well 1]
}
rect nwell [get XM3 well 2] [get XM3 well 1] [get XM4 well 0] [get XM3 well 3]

# TANK TRUNKS
# Each tank node rises on a metal5 trunk over its own varactor and Colpitts
# columns, so the port at the top edge sees one short vertical wire.
foreach side {1 -1} {
    if {$side > 0} {
        set x 40.0
        set varactors {XVA1 XVA2}
        set pair {XM1A XM1B}
        set first XC1A
        set coupling XCOP
    } else {
        set x [mirror 40]
        set varactors {XVB1 XVB2}
        set pair {XM2A XM2B}
        set first XC1B
        set coupling XCON
    }
    set x1 [expr {$x - 2.0}]
    set x2 [expr {$x + 2.0}]
    rect metal5 $x1 93.4 $x2 $top
    foreach name $varactors {
        set y [expr {([get $name S 1] + [get $name D 3]) / 2.0}]
        stack [expr {$x - 1.6}] [expr {$y - 0.8}] [expr {$x + 1.6}] [expr {$y + 0.8}] 2 5
    }
    foreach name $pair {
        set y [expr {([get $name D 1] + [get $name D 3]) / 2.0}]
        stack [expr {$x - 1.6}] [expr {$y - 0.8}] [expr {$x + 1.6}] [expr {$y + 0.8}] 2 5
    }

    # C1 and output coupling plates
    if {$side > 0} {
        rect metal4 [expr {[get $first top 2] - 1.0}] 136 $x2 138
        rect metal4 [expr {[get $coupling top 2] - 1.0}] 94.2 $x2 95.8
    } else {
        rect metal4 $x1 136 [expr {[get $first top 0] + 1.0}] 138
        rect metal4 $x1 94.2 [expr {[get $coupling top 0] + 1.0}] 95.8
    }
    rect via4 [expr {$x - 1.55}] 136.05 [expr {$x + 1.55}] 137.95
    rect via4 [expr {$x - 1.55}] 94.25 [expr {$x + 1.55}] 95.75
}

# CROSS-COUPLED GATES
rect metal4 40.0 102.6 [get XM4 G 2] 103.4
stack 38.4 102.2 41.6 103.8 4 5
stack [expr {[get XM4 G 0] - 0.1}] 102.6 [expr {[get XM4 G 2] + 0.1}] 103.4 2 4
rect metal4 [get XM3 G 0] 107.2 [mirror 40] [get XM3 G 3]
stack [expr {[mirror 40] - 1.6}] 106.6 [expr {[mirror 40] + 1.6}] 108.2 4 5
stack [expr {[get XM3 G 0] - 0.1}] 107.2 [expr {[get XM3 G 2] + 0.1}] [get XM3 G 3] 2 4

# COLPITTS SOURCES
foreach side {1 -1} {
    if {$side > 0} {
        set x1 43.6
        set x2 44.8
        set pair {XM1A XM1B}
        set switching XM3
        set second XC2A
    } else {
        set x1 [mirror 44.8]
        set x2 [mirror 43.6]
        set pair {XM2A XM2B}
        set switching XM4
        set second XC2B
    }
    rect metal3 $x1 105.2 $x2 126.0
    foreach name $pair {
        stack $x1 [expr {[get $name S 1] + 0.2}] $x2 [expr {[get $name S 3] - 0.2}] 2 3
    }

    # switching pair drain
    if {$side > 0} {
        rect metal3 $x1 105.2 [expr {[get $switching D 2] - 0.2}] 106.5
    } else {
        rect metal3 [expr {[get $switching D 0] + 0.2}] 105.2 $x2 106.5
    }
    stack [expr {[get $switching D 0] + 0.5}] 105.2 [expr {[get $switching D 2] - 0.5}] 106.5 2 3

    # C1 bottom and C2 top plates
    if {$side > 0} {
        rect metal3 22.0 124.6 $x2 126.0
        rect metal3 22.0 124.6 25.0 128.0
        rect metal4 [expr {[get $second top 2] - 1.0}] 113.6 $x2 114.6
    } else {
        rect metal3 $x1 124.6 [mirror 22.0] 126.0
        rect metal3 [mirror 25.0] 124.6 [mirror 22.0] 128.0
        rect metal4 $x1 113.6 [expr {[get $second top 0] + 1.0}] 114.6
    }
    stack $x1 113.6 $x2 114.6 3 4

    # Colpitts gates to C2 bottom
    set upper [lindex $pair 0]
    set lower [lindex $pair 1]
    rect metal2 [get $upper G 0] [get $lower G 1] [get $upper G 2] [get $upper G 3]
    stack [get $upper G 0] 108.9 [get $upper G 2] 110.1 2 3
    if {$side > 0} {
        rect metal3 24.5 108.9 [get $upper G 2] 110.1
    } else {
        rect metal3 [get $upper G 0] 108.9 [mirror 24.5] 110.1
    }
}

# TAIL
foreach switching {XM3 XM4} {
    set x [expr {([get $switching S 0] + [get $switching S 2]) / 2.0}]
    rect metal3 [expr {$x - 1.5}] 93.4 [expr {$x + 1.5}] [expr {[get $switching S 3] - 0.1}]
    stack [expr {$x - 1.5}] 93.4 [expr {$x + 1.5}] [expr {[get XMPT D 3] - 0.1}] 2 3
    stack [expr {$x - 1.5}] [expr {[get $switching S 1] + 0.1}] [expr {$x + 1.5}] [expr {[get $switching S 3] - 0.1}] 2 3
}

# VARACTOR GATES AND INJECTION DEVICE
foreach side {1 -1} {
    if {$side > 0} {
        set x1 [get XVA1 G 0]
        set x2 [get XVA1 G 2]
        set low [get XVA2 G 1]
    } else {
        set x1 [get XVB1 G 0]
        set x2 [get XVB1 G 2]
        set low [get XVB2 G 1]
    }
    rect metal2 $x1 $low $x2 [get XVA1 G 3]
}
rect metal3 [get XVA1 G 0] 142.2 72.5 143.4
stack [get XVA1 G 0] 142.2 [get XVA1 G 2] 143.4 2 3
stack 71.1 142.2 72.5 143.4 2 3
stack 70.0 141.8 73.0 143.4 3 5
rect metal5 70.0 141.8 73.0 $top
rect metal3 77.5 138.7 [get XVB1 G 2] 139.9
stack [get XVB1 G 0] 138.7 [get XVB1 G 2] 139.9 2 3
stack 77.5 138.7 78.9 139.9 2 3
stack 77.0 138.4 80.0 140.0 3 5
rect metal5 77.0 138.4 80.0 $top

# varactor and mixer substrate ties
set y1 [get XMI B 1]
set y2 [get XMI B 3]
rect metal1 0.0 $y1 $width $y2
rect metal1 [get XVA2 T 0] [get XVA2 T 1] [expr {[get XVA2 T 0] + 0.3}] $y2
rect metal1 [expr {[get XVB2 T 2] - 0.3}] [get XVB2 T 1] [get XVB2 T 2] $y2

# injection gate
# No via2 may sit under a MIM, so the riser lands on a metal3 tab that
# extends the bottom plate of XCI past the capacitor.
set x1 [get XMI G 0]
set x2 [get XMI G 2]
rect metal2 $x1 132.6 $x2 [get XMI G 3]
rect metal3 $x1 131.0 $x2 133.3
stack $x1 132.6 $x2 133.3 2 3
rect metal4 74.5 [expr {[get XCI top 3] - 1.0}] 75.5 $top
set end [rend $shape(XRI,top) 3]
rect metal3 [expr {[get XCI bot 2] - 0.5}] [lindex $end 1] [lindex $end 2] [lindex $end 3]

# OUTPUT COUPLING
foreach side {1 -1} {
    if {$side > 0} {
        set coupling XCOP
        set resistor XROP
        set edge 0.0
    } else {
        set coupling XCON
        set resistor XRON
        set edge $width
    }
    set end [rend $shape($resistor,top) 3]
    rect metal3 [lindex $end 0] 94.0 [lindex $end 2] [lindex $end 3]
    if {$side > 0} {
        rect metal3 $edge 94.0 [expr {[get $coupling bot 0] + 0.5}] 96.0
    } else {
        rect metal3 [expr {[get $coupling bot 2] - 0.5}] 94.0 $edge 96.0
    }
}

# BIAS
set x [get XMB G 0]
rect metal2 $x 0.0 [get XMB G 2] [get XMB G 3]
rect metal2 $x [expr {[get XMB G 3] - 0.39}] [get XMS G 2] [get XMB G 3]
rect metal2 [get XMND G 0] [expr {[get XMND G 3] - 0.39}] [get XMN G 2] [get XMND G 3]
rect metal2 [get XMQ G 0] [expr {[get XMQ G 3] - 0.4}] [get XMQC G 2] [get XMQ G 3]
rect metal2 [get XMKD G 0] [expr {[get XMKD G 3] - 0.39}] [get XMK G 2] [get XMKD G 3]

# q
foreach name {XMS XMND} {
    set x [expr {([get $name D 0] + [get $name D 2]) / 2.0}]
    rect metal2 [expr {$x - 0.4}] [get $name D 1] [expr {$x + 0.4}] 53.0
    stack [expr {$x - 0.4}] 52.0 [expr {$x + 0.4}] 53.0 2 4
}
rect metal4 13.6 30.5 14.4 76.5
stack 13.6 75.0 14.4 76.5 2 4
set end [rend $shape(XRQ,bot) 4]
rect metal4 13.6 30.5 [lindex $end 2] 31.5
rect metal4 [lindex $end 0] 30.5 [lindex $end 2] [lindex $end 3]
set end [rend $shape(XRQ,top) 3]
rect metal3 [lindex $end 0] [lindex $end 1] [lindex $end 2] 87.0

# nd
rect metal4 25.6 52.0 26.4 76.5
stack 25.6 75.0 26.4 76.5 2 4

# pbias
rect metal2 [get XMN D 2] [get XMN D 1] 37.0 [get XMN D 3]
stack 36.0 [get XMN D 1] 37.0 [get XMN D 3] 2 4
rect metal2 36.0 [get XMPD D 1] [get XMPD D 0] [get XMPD D 3]
stack 36.0 [get XMPD D 1] 37.0 [get XMPD D 3] 2 4
rect metal4 36.0 [get XMN D 1] 37.0 81.0
rect metal4 36.0 80.0 [get XMPT G 2] 81.0
rect metal2 [get XMPT G 0] 80.0 [get XMPT G 2] [get XMPT G 1]
stack [expr {[get XMPT G 0] - 0.1}] 80.0 [expr {[get XMPT G 2] + 0.1}] 81.0 2 4

# REPLICA
# gq to the three PMOS gates
rect metal3 103.6 72.9 [get XMGK G 2] 73.3
foreach name {XMRD XMG XMGK} {
    stack [expr {[get $name G 0] - 0.1}] 72.9 [expr {[get $name G 2] + 0.1}] 73.3 2 3
}
set x [expr {([get XMNR D 0] + [get XMNR D 2]) / 2.0}]
rect metal2 [expr {$x - 0.4}] [get XMNR D 1] [expr {$x + 0.4}] 53.4
stack [expr {$x - 0.4}] 52.6 [expr {$x + 0.4}] 53.4 2 4
rect metal4 [expr {$x - 0.4}] 52.6 [expr {$x + 0.4}] 73.3
stack [expr {$x - 0.4}] 72.7 [expr {$x + 0.4}] 73.5 3 4

# ib across to the replica reference
rect metal2 [get XMB G 0] 26.0 [get XMNR G 2] 26.5
rect metal2 [get XMNR G 0] 26.0 [get XMNR G 2] [get XMNR G 3]

# gr to the gate resistor
rect metal2 96.0 54.0 96.8 118.8
set x [expr {([get XMR D 0] + [get XMR D 2]) / 2.0}]
rect metal2 [expr {$x - 0.35}] [get XMR D 1] [expr {$x + 0.35}] 54.6
rect metal2 96.0 54.0 [expr {$x + 0.35}] 54.6
set x [expr {([get XMG D 0] + [get XMG D 2]) / 2.0}]
rect metal2 [expr {$x - 0.4}] [get XMG D 1] [expr {$x + 0.4}] 75.6
rect metal2 96.0 75.0 130.2 75.6
stack 129.4 74.8 130.2 75.6 2 4
rect metal4 129.4 74.8 [expr {[get XCG top 0] + 0.5}] 75.6
set end [rend $shape(XRI,bot) 2]
rect metal2 [lindex $end 0] 117.6 96.8 118.8

# gk
set x [expr {([get XMGK D 0] + [get XMGK D 2]) / 2.0}]
stack [expr {$x - 0.4}] [expr {[get XMGK D 1] + 0.03}] [expr {$x + 0.4}] [expr {[get XMGK D 3] - 0.03}] 2 4
rect metal4 [expr {$x - 0.4}] [get XMKD D 1] [expr {$x + 0.4}] [get XMGK D 3]
set sink [expr {([get XMKD D 0] + [get XMKD D 2]) / 2.0}]
stack [expr {$sink - 0.4}] [expr {[get XMKD D 1] + 0.03}] [expr {$sink + 0.4}] [expr {[get XMKD D 3] - 0.03}] 2 4
rect metal4 [expr {$sink - 0.4}] [get XMKD D 1] [expr {$x + 0.4}] [get XMKD D 3]

# VTUNE
# Magic refuses a via4 over the top plate contacts inside the MIM cell, so
# XCT is tapped on a metal4 tab below the capacitor.
rect metal5 89.0 0.0 91.0 47.0
rect metal4 88.5 38.2 91.0 [expr {[get XCT top 1] + 1.0}]
stack 89.0 38.2 91.0 40.6 4 5
rect metal5 89.0 44.0 126.8 46.0
set x [expr {([get XMR S 0] + [get XMR S 2]) / 2.0}]
rect metal2 [expr {$x - 0.35}] 44.0 [expr {$x + 0.35}] [get XMR S 3]
stack [expr {$x - 0.8}] 44.0 [expr {$x + 0.8}] 45.6 2 5
set x [expr {([get XMK D 0] + [get XMK D 2]) / 2.0}]
stack [expr {$x - 0.4}] [expr {[get XMK D 1] + 0.03}] [expr {$x + 0.4}] [expr {[get XMK D 3] - 0.03}] 2 3
rect metal3 [expr {$x - 0.8}] [get XMK D 1] [expr {$x + 0.8}] 53.6
stack [expr {$x - 0.8}] 52.0 [expr {$x + 0.8}] 53.6 3 5
rect metal5 [expr {$x - 0.8}] 44.0 [expr {$x + 0.8}] 53.6

# OUTPUT COMMON MODE
rend $shape(XRT,bot) 2
rect metal2 49.0 6.0 148.0 8.0
rend $shape(XRB,bot) 2
rect metal4 74.0 6.0 76.0 [expr {[get XCOM top 1] + 1.0}]
stack 74.0 6.0 76.0 8.0 2 4
stack 49.0 6.0 51.0 8.0 2 5
stack 146.0 6.0 148.0 8.0 2 5
foreach resistor {XROP XRON} {
    set x [expr {([get $resistor bot 0] + [get $resistor bot 2]) / 2.0}]
    # snapped to 10 nm so that the metal5 edges below meet exactly
    set y [expr {round(50.0 * ([get $resistor bot 1] + [get $resistor bot 3])) / 100.0}]
    stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 1 5
}
set y1 [expr {$y - 0.8}]
set y2 [expr {$y + 0.8}]
rect metal5 [expr {[get XROP bot 0] - 0.7}] $y1 51.0 $y2
rect metal5 [expr {[get XRON bot 0] - 0.7}] $y1 148.0 $y2
rect metal5 49.0 6.0 51.0 $y2
rect metal5 146.0 6.0 148.0 $y2

# VDD
rect metal3 0.0 63.0 53.5 65.0
rect metal3 50.0 63.0 52.0 87.0
rect metal3 [lindex $shape(XRQ,top) 0] 85.0 100.0 87.0
rect metal3 98.0 63.0 128.0 65.0
rect metal3 98.0 63.0 100.0 87.0
rect metal3 70.0 85.0 80.0 [expr {[get XMPT S 3] - 0.1}]
stack 70.0 [expr {[get XMPT S 1] - 0.6}] 80.0 [expr {[get XMPT S 3] - 0.1}] 2 3
foreach name {XMQ XMQC XMPD XMRD XMG XMGK} {
    set x [expr {([get $name S 0] + [get $name S 2]) / 2.0}]
    set bottom [get $name B 1]
    rect metal3 [expr {$x - 0.4}] 63.0 [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}]
    stack [expr {$x - 0.4}] [expr {$bottom + 0.05}] [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}] 2 3
}
set end [rend $shape(XRT,top) 3]
rect metal3 [lindex $end 0] [lindex $end 1] [lindex $end 2] 65.0

# VSS
rect metal3 0.0 43.0 [expr {[get XCT bot 0] + 0.5}] 45.0
rect metal3 [expr {[get XCT bot 2] - 0.5}] 40.5 $width 42.5
rect metal3 70.0 [expr {[get XCOM bot 3] - 0.5}] 80.0 [expr {[get XCT bot 1] + 0.5}]
foreach name {XMB XMS XMND XMN} {
    set x [expr {([get $name S 0] + [get $name S 2]) / 2.0}]
    set bottom [get $name B 1]
    rect metal3 [expr {$x - 0.4}] 43.0 [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}]
    stack [expr {$x - 0.4}] [expr {$bottom + 0.05}] [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}] 2 3
}
foreach name {XMNR XMKD XMK} {
    set x [expr {([get $name S 0] + [get $name S 2]) / 2.0}]
    set bottom [get $name B 1]
    rect metal3 [expr {$x - 0.4}] 40.5 [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}]
    stack [expr {$x - 0.4}] [expr {$bottom + 0.05}] [expr {$x + 0.4}] [expr {[get $name S 3] - 0.05}] 2 3
}
set end [rend $shape(XRB,top) 3]
rect metal3 [lindex $end 0] 40.5 [lindex $end 2] [lindex $end 3]
rect metal3 140.0 40.5 143.0 [expr {[get XCG bot 1] + 0.5}]

# guard ring taps
ringtie XRT 1 43.2 44.8
ringtie XRQ 1 43.2 44.8
ringtie XRB -1 40.7 42.3
foreach resistor {XROP XRON} side {-1 1} {
    lassign [ringtie $resistor $side 100.0 101.6] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 105.0
}
rect mcon 88.655 127.0 88.825 131.0
rect metal1 88.595 126.94 88.885 [get XMI B 3]
rect metal1 [get XMNR B 0] [get XMNR B 1] [get XMR B 2] [get XMNR B 3]

# edge risers to the upper half
foreach side {1 -1} {
    if {$side > 0} {
        set x1 0.0
        set x2 2.0
        set second XC2A
    } else {
        set x1 [expr {$width - 2.0}]
        set x2 $width
        set second XC2B
    }
    stack $x1 [get XMI B 1] $x2 [expr {[get XMI B 1] + 1.6}] 1 5
    stack $x1 113.0 $x2 115.0 3 5
    if {$side > 0} {
        rect metal3 $x1 113.0 [expr {[get $second bot 0] + 0.5}] 115.0
    } else {
        rect metal3 [expr {[get $second bot 2] - 0.5}] 113.0 $x2 115.0
    }
}
rect metal5 0.0 43.0 2.0 [expr {[get XMI B 1] + 1.6}]
stack 0.0 43.0 2.0 45.0 3 5
rect metal5 [expr {$width - 2.0}] 100.0 $width [expr {[get XMI B 1] + 1.6}]

# PORTS
pin inj 1 metal4 74.5 [expr {$top - 1.0}] 75.5 $top
pin outp 2 metal3 0.0 94.0 1.0 96.0
pin outn 3 metal3 [expr {$width - 1.0}] 94.0 $width 96.0
pin vtune 4 metal5 89.0 0.0 91.0 1.0
pin ta 5 metal5 38.0 [expr {$top - 1.0}] 42.0 $top
pin tb 6 metal5 [mirror 42.0] [expr {$top - 1.0}] [mirror 38.0] $top
pin td 7 metal5 70.0 [expr {$top - 1.0}] 73.0 $top
pin ts 8 metal5 77.0 [expr {$top - 1.0}] 80.0 $top
pin ib 9 metal2 [get XMB G 0] 0.0 [get XMB G 2] 1.0
pin vdd 10 metal3 0.0 63.0 1.0 65.0
pin vss 11 metal5 0.0 100.0 2.0 101.0

gds write ilfd
quit -noprompt
