# ------------------------------------------------------------------------------------------
# ota.tcl
# Op-amp core layout from the kit's generators
# ------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------------------
# Devices, read from cells/ota.sp
# ------------------------------------------------------------------------------------------
set netlist [file join [file dirname [info script]] .. cells ota.sp]
lassign [read_subckt $netlist ota] ports devices caps resistors
set resistor [lrange $resistors 0 5]
if {[llength $resistors] != 6} { error "ota.tcl: the ota subcircuit has [expr {[llength $resistors] / 6}] resistors, not one" }

# ------------------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------------------
# The rows are centred on x = 0 under their trunks, with Ce over the keeper at the top and Cc2
# over the output stage below it. Cc1's units stand in one column left of the rows, over bare
# substrate, with A and N's trunks nearest. At the reset phase's crossover Cc1 joins N to A, and
# wiring under Cc1's bottom plate (N) would add several times the plate's own capacitance.
# The keeper's long tail source is the top row and reaches over Cc1's column.
# Magic couples facing sidewalls up to 8 um apart, and TopMetal1's sidewall is the thickest, so
# Cc1's top plate (A) keeps 8.5 um from Ce's (E), the keeper's integrating node.
array set cap {}
foreach {name top bottom w l} $caps { set cap($name) [list $top $bottom $w $l] }
set cc1 [lsort [lsearch -all -inline [array names cap] XCc1*]]
foreach name [concat $cc1 XCe XCc2] {
    if {![info exists cap($name)]} { error "ota.tcl: no $name in $netlist" }
}
foreach name [array names cap] {
    if {[lsearch [concat $cc1 XCe XCc2] $name] < 0} { error "ota.tcl: $name has no place" }
}
lassign $cap([lindex $cc1 0]) cc1_top cc1_bottom cc1_w cc1_l
foreach name $cc1 {
    if {$cap($name) ne $cap([lindex $cc1 0])} { error "ota.tcl: Cc1's units differ ($name)" }
}

# bottom plate beyond the MIM, and the gap between plates
set surround 0.6
set plate_gap 1.0
set side_clear 8.5
set plate_inset 0.8
set cc1_half [expr {$cc1_w / 2 + $surround}]
set pitch    [expr {$cc1_l + 2 * $surround + $plate_gap}]
set core_y1  0.6
set cc1_y2   [expr {$core_y1 + [llength $cc1] * $pitch - $plate_gap}]

# ------------------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------------------
# A finger is DEVICE+ (source left) or DEVICE- (drain left); d is a dummy. Shared rows abut
# their fingers on common diffusion and tie a dummy to the strip beside it; island rows give
# each finger its own diffusion and tie a dummy to the bulk. Buses run over the devices (in)
# or under the row (below). Island rows face the two branches' drains away from each other.
# Rows that share a net stand side by side, so that A, N and B's trunks stay short; the
# keeper's pair sits between the cascodes, whose drains drive its gates. The pair draws 16
# fingers a side, since 15 have no common centroid.
#   name     layout    buses  fingers
set rows {
    tail     shared    in     {XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt- XMt+ XMt-}
    pair_lo  shared    in     {d XM1+ XM1- XM2+ XM2- XM2+ XM2- XM1+ XM1- XM1+ XM1- XM2+ XM2- XM2+ XM2- XM1+ XM1- d}
    pair_hi  shared    in     {d XM2+ XM2- XM1+ XM1- XM1+ XM1- XM2+ XM2- XM2+ XM2- XM1+ XM1- XM1+ XM1- XM2+ XM2- d}
    mirror   island    in     {d XMm1- XMm2+ XMm2- XMm1+ XMm2+ XMm1- d}
    driver   island    in     {d XM21- XM22+ XM22- XM21+ d}
    casc     island    in     {d XMc21- XMc22+ XMc22- XMc21+ XMc22+ XMc21+ XMc21- XMc22- d}
    k_pair   shared    below  {XMe2- XMe1+}
    loads_c  island    in     {d XMq21- XMq22+ XMq22- XMq21+ XMq22+ XMq21+ XMq21- XMq22+ XMq22- XMq21+ XMq21- XMq22- XMq21- XMq22+ XMq22- XMq21+ d}
    loads    shared    in     {d XMp21+ XMp21- XMp22+ XMp22- XMp22+ XMp22- XMp21+ XMp21- XMp21+ XMp21- XMp22+ XMp22- XMp22+ XMp22- XMp21+ XMp21- d}
    out_n    shared    in     {XM3+ XM3- XM3+ XM3- XM3+ XM3- XM3+ XM3-}
    rf       resistor  -      {XRf}
    out_p    shared    in     {XMp3+ XMp3- XMp3+ XMp3- XMp3+ XMp3- XMp3+ XMp3-}
    k_pk     shared    below  {XMpk+}
    k_x      shared    below  {XMx+}
    k_load   shared    below  {XMel2- XMel1+}
    k_xr     shared    below  {XMxr+}
    k_pr     shared    below  {XMpr+}
    k_tail   shared    below  {XMet+}
}

# Cc2 stands over the output stage from out_n's lower edge up. Its bottom plate is OUT, so the
# keeper's rows start keeper_clear above it, clear of the plate's fringe.
set cc2_first    out_n
set keeper_first k_pk
set keeper_clear 3.0

# ------------------------------------------------------------------------------------------
# Trunks: one vertical Metal4 line a net, left to right, A and N nearest Cc1
# ------------------------------------------------------------------------------------------
# The keeper's nets and VBP run right of Cc2, whose bottom plate is OUT, so that the output's
# steps do not kick them.
set trunk_order {
    A N D1 S C21 C22 VBNC B R OUT VBO VBPC P21 P22 VSS VDD INP INN
}
set trunk_beside {VBP E XR E1 SE}
set trunk_p 1.5
set trunk_x {}
set x [expr {-($trunk_p * ([llength $trunk_order] - 1)) / 2}]
foreach net $trunk_order {
    lappend trunk_x $net $x
    set x [expr {$x + $trunk_p}]
}
set x [expr {[lindex $cap(XCc2) 2] / 2 + $surround + 0.9}]
foreach net $trunk_beside {
    lappend trunk_x $net $x
    set x [expr {$x + $trunk_p}]
}

# Cc2 and Ce centred over the rows. A row wider than the rows' column ends at its right edge,
# above Cc1's column, and reaches over it.
set right_half 0.0
foreach name {XCe XCc2} {
    set right_half [expr {max($right_half, [lindex $cap($name) 2] / 2 + $surround)}]
}

# ------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------
# Heights at which each net meets its trunk
array set reach {}
proc reach_trunk {net y} {
    global reach
    lappend reach($net) $y
}

proc trunk {net} { global trunk_x ; return [dict get $trunk_x $net] }

# Bus order in a row: the high-impedance drains at the two edges, supplies and sources between
set bus_rank {A N VSS VDD S C21 P21 D1 C22 P22 B}
proc by_rank {a b} {
    global bus_rank
    set ra [lsearch $bus_rank $a] ; set rb [lsearch $bus_rank $b]
    if {$ra < 0} { set ra 99 }
    if {$rb < 0} { set rb 99 }
    return [expr {$ra - $rb}]
}

# ------------------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------------------
cellname create ota
load ota
array set dev {}
foreach {name type d g s b w l ng} $devices {
    set dev($name) [dict create type $type d $d g $g s $s b $b w $w l $l ng $ng]
}

# Fingers drawn for each device, over all rows
array set fingers {}
foreach {row layout buses list} $rows {
    if {$layout eq "resistor"} continue
    foreach f $list {
        if {$f eq "d"} continue
        set name [string range $f 0 end-1]
        incr fingers($name)
    }
}
foreach name [array names dev] {
    if {![info exists fingers($name)]} { error "ota.tcl: $name is in no row" }
}

# ------------------------------------------------------------------------------------------
# Nulling resistor, a row of its own
# ------------------------------------------------------------------------------------------
proc draw_resistor {name} {
    global resistor ytop row_gap bus_p
    if {[lindex $resistor 0] ne $name} { error "ota.tcl: $name is not the resistor" }
    lassign $resistor name plus minus bulk w l
    set cell [magic::gencell_makecell sg13g2::rppd doports 0 w $w l $l bar 0]
    load $cell
    lassign [property FIXED_BBOX] gx1 gy1 gx2 gy2
    load ota
    set yc [snap [expr {$ytop + $row_gap + $gy2 + $bus_p + 0.6}]]
    getcell $cell child 0 0 parent 0um ${yc}um
    identify $name
    set ytop [expr {$yc + $gy2 + 0.6}]
    foreach net [list $plus $minus] y [list [expr {$yc + $l / 2 + 0.24}] [expr {$yc - $l / 2 - 0.24}]] {
        stack 0 $y 2 3
        set xt [trunk $net]
        rect m3 [expr {min(0, $xt) - 0.3}] [expr {$y - 0.3}] [expr {max(0, $xt) + 0.3}] [expr {$y + 0.3}]
        stack [trunk $net] $y 3 4
        reach_trunk $net $y
    }
    set rx [expr {-$gx2}]
    set by [expr {$yc - $gy2 - 0.9}]
    stack $rx [expr {$yc - $gy2}] 1 2
    rect m2 [expr {$rx - 0.1}] [expr {$yc - $gy2}] [expr {$rx + 0.1}] $by
    stack $rx $by 2 3
    rect m3 [expr {$rx - 0.3}] [expr {$by - 0.3}] [expr {[trunk $bulk] + 0.3}] [expr {$by + 0.3}]
    stack [trunk $bulk] $by 3 4
    reach_trunk $bulk $by
}

# ------------------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------------------
set row_gap 1.2
set bus_w   0.6
set bus_p   1.2
set ytop    0.0
set col_x1  0.0
set col_x2  0.0
foreach {net x} $trunk_x { set col_x1 [expr {min($col_x1, $x)}] ; set col_x2 [expr {max($col_x2, $x)}] }

foreach {row layout buses list} $rows {
    if {$layout eq "resistor"} {
        draw_resistor [lindex $list 0]
        continue
    }

    # finger width, length and kind from the devices of the row
    set w {} ; set l {} ; set kind {}
    foreach f $list {
        if {$f eq "d"} continue
        set name [string range $f 0 end-1]
        set fw [expr {[dict get $dev($name) w] / double($fingers($name))}]
        if {$w eq ""} {
            set w $fw ; set l [expr {double([dict get $dev($name) l])}] ; set kind [dict get $dev($name) type]
            set bulk [dict get $dev($name) b]
        } elseif {abs($w - $fw) > 1e-6 || $l != double([dict get $dev($name) l])} {
            error "ota.tcl: row $row mixes finger sizes ($name)"
        }
    }
    set w [snap $w]
    set nf [llength $list]
    set shared [expr {$layout eq "shared"}]
    set device [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set joined [expr {$l < 0.5}]
    set params [list doports 0 w $w l $l nf $nf guard 1 viasrc 100 viadrn 100 doverlap $shared]
    if {$joined} {
        lappend params viagate 100 conn_gates 1
    } else {
        lappend params viagate 0 conn_gates 0
    }
    # A narrow finger's dogbone contact sits too close to a full-length gate contact.
    if {$w < 0.3} { lappend params polycov 90 }
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    load $cell
    lassign [property FIXED_BBOX] gx1 gy1 gx2 gy2
    load ota
    set hx $gx2
    set hy $gy2
    set wide [expr {$hx > $right_half}]
    set xc [expr {$wide ? [snap [expr {$right_half - $hx}]] : 0.0}]

    # strip and finger positions about the cell's centre
    set g2d [expr {$w < 0.3 ? 0.22 : 0.19}]
    set fwid [expr {$l + 2 * $g2d + 0.3}]
    set dx [expr {$shared ? $l + 2 * $g2d : $fwid + 0.21}]
    set fx {} ; set sx {} ; set snet {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fx [expr {$xc + ($i - ($nf - 1) / 2.0) * $dx}]
    }

    # strip nets
    set left {} ; set right {} ; set gate {}
    foreach f $list {
        if {$f eq "d"} {
            lappend left {} ; lappend right {} ; lappend gate {}
            continue
        }
        set name [string range $f 0 end-1]
        set d [dict get $dev($name) d] ; set s [dict get $dev($name) s]
        if {[string index $f end] eq "+"} {
            lappend left $s ; lappend right $d
        } else {
            lappend left $d ; lappend right $s
        }
        lappend gate [dict get $dev($name) g]
    }
    for {set i 0} {$i < $nf} {incr i} {
        if {[lindex $list $i] ne "d"} continue
        if {$shared} {
            set tie [expr {$i == 0 ? [lindex $left 1] : [lindex $right end-1]}]
        } else {
            set tie $bulk
        }
        lset left $i $tie ; lset right $i $tie ; lset gate $i "dummy:$tie"
    }
    if {$shared} {
        for {set i 0} {$i <= $nf} {incr i} {
            lappend sx [expr {$xc + ($i - $nf / 2.0) * $dx}]
            set a [expr {$i > 0 ? [lindex $right [expr {$i - 1}]] : [lindex $left 0]}]
            set b [expr {$i < $nf ? [lindex $left $i] : $a}]
            if {$a ne $b} { error "ota.tcl: row $row strip $i joins $a and $b" }
            lappend snet $a
        }
    } else {
        for {set i 0} {$i < $nf} {incr i} {
            set c [lindex $fx $i]
            lappend sx [expr {$c - $l / 2 - $g2d}] [expr {$c + $l / 2 + $g2d}]
            lappend snet [lindex $left $i] [lindex $right $i]
        }
    }

    # buses: source and drain nets, then the bulk
    set busnets {}
    foreach n $snet { if {[lsearch $busnets $n] < 0} { lappend busnets $n } }
    if {[lsearch $busnets $bulk] < 0} { lappend busnets $bulk }
    set busnets [lsort -command by_rank $busnets]
    set nb [llength $busnets]
    set gnets {}
    foreach g $gate { if {![string match dummy:* $g] && [lsearch $gnets $g] < 0} { lappend gnets $g } }

    # vertical extent and placement
    set below [expr {$buses eq "below" ? $nb * $bus_p + 0.6 : 0.6}]
    set above [expr {0.6 + [llength $gnets] * $bus_p}]
    if {$wide} { set ytop [expr {max($ytop, $cc1_y2)}] }
    if {$row eq $keeper_first} { set ytop [expr {max($ytop, $cc2_y2 + $keeper_clear - $row_gap - 0.6)}] }
    set yc [expr {$ytop + $row_gap + $hy + $below}]
    set ytop [expr {$yc + $hy + $above}]
    set yc [snap $yc]
    if {$row eq $cc2_first} {
        set cc2_y1 [expr {$yc - $hy}]
        set cc2_y2 [expr {$cc2_y1 + [lindex $cap(XCc2) 3] + 2 * $surround}]
    }
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    identify $row
    if {!$wide} {
        set col_x1 [expr {min($col_x1, $xc - $hx - 1.0)}] ; set col_x2 [expr {max($col_x2, $xc + $hx)}]
    }

    # bus heights
    set k 0
    foreach n $busnets {
        if {$buses eq "in"} {
            set span [expr {($nb - 1) * $bus_p}]
            if {$span > $w - 1.2} { error "ota.tcl: row $row has no room for $nb buses" }
            set by [expr {$yc - $span / 2 + $k * $bus_p}]
        } else {
            set by [expr {$yc - $hy - 0.9 - $k * $bus_p}]
        }
        set bus_y($n) [snap $by]
        set bus_x1($n) [trunk $n] ; set bus_x2($n) [trunk $n]
        incr k
    }

    # strips down to their buses; a dogbone contact gets Metal1 up to the minimum area
    foreach x $sx n $snet {
        if {$w < 0.3} { rect m1 [expr {$x - 0.15}] [expr {$yc - 0.17}] [expr {$x + 0.15}] [expr {$yc + 0.17}] }
        set by $bus_y($n)
        if {$buses eq "below"} { rect m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $by }
        rect m2 [expr {$x - 0.1}] [expr {$by - 0.2}] [expr {$x + 0.1}] [expr {$by + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$by - 0.1}] [expr {$x + 0.1}] [expr {$by + 0.1}]
        set bus_x1($n) [expr {min($bus_x1($n), $x)}]
        set bus_x2($n) [expr {max($bus_x2($n), $x)}]
    }

    # bulk: from outside the ring's lower left corner down or up to its bus
    set rx [expr {$xc - $hx - 0.5}]
    set ry [expr {$yc - $hy}]
    rect m1 [expr {$xc - $hx}] [expr {$ry - 0.2}] $rx [expr {$ry + 0.2}]
    stack $rx $ry 1 2
    rect m2 [expr {$rx - 0.1}] $ry [expr {$rx + 0.1}] $bus_y($bulk)
    stack $rx $bus_y($bulk) 2 3
    set bus_x1($bulk) [expr {min($bus_x1($bulk), $rx)}]

    foreach n $busnets {
        rect m3 [expr {$bus_x1($n) - 0.3}] [expr {$bus_y($n) - $bus_w / 2}] \
            [expr {$bus_x2($n) + 0.3}] [expr {$bus_y($n) + $bus_w / 2}]
        stack [trunk $n] $bus_y($n) 3 4
        reach_trunk $n $bus_y($n)
    }

    # gates: first net on Metal2, second on Metal3, each above the row
    set pad_y [expr {$yc + $hy - 0.37}]
    if {!$joined && $l < 0.6} {
        # short gate contacts get Metal1 up to the minimum area
        foreach x $fx {
            foreach y [list $pad_y [expr {2 * $yc - $pad_y}]] {
                rect m1 [expr {$x - $l / 2 + 0.02}] [expr {$y - 0.105}] [expr {$x + $l / 2 - 0.02}] [expr {$y + 0.105}]
            }
        }
    }
    if {[llength $gnets] > 1} {
        set xt [trunk [lindex $gnets 0]]
        foreach x $fx g $gate {
            if {$g eq [lindex $gnets 1] && abs($x - $xt) < 0.8} {
                error "ota.tcl: row $row, trunk [lindex $gnets 0] meets a [lindex $gnets 1] gate"
            }
        }
    }
    set level 0
    foreach gn $gnets {
        set gy [snap [expr {$yc + $hy + 0.9 + $level * $bus_p}]]
        set layer [expr {$level == 0 ? "m2" : "m3"}]
        set x1 [trunk $gn] ; set x2 $x1
        foreach x $fx g $gate {
            if {$g ne $gn} continue
            if {$joined} {
                # the generator's gate bar, reached at the first finger
                rect m2 [expr {$x - 0.1}] $pad_y [expr {$x + 0.1}] $gy
            } else {
                gate_via $x $pad_y
                if {$level == 0} {
                    rect m2 [expr {$x - 0.1}] $pad_y [expr {$x + 0.1}] $gy
                } else {
                    rect m2 [expr {$x - 0.1}] [expr {$pad_y - 0.145}] [expr {$x + 0.1}] [expr {$pad_y + 0.6}]
                    rect via2 [expr {$x - 0.1}] [expr {$pad_y - 0.1}] [expr {$x + 0.1}] [expr {$pad_y + 0.1}]
                    rect m3 [expr {$x - 0.15}] [expr {$pad_y - 0.1}] [expr {$x + 0.15}] $gy
                }
            }
            set x1 [expr {min($x1, $x)}] ; set x2 [expr {max($x2, $x)}]
            if {$joined} break
        }
        rect $layer [expr {$x1 - 0.3}] [expr {$gy - 0.3}] [expr {$x2 + 0.3}] [expr {$gy + 0.3}]
        if {$level == 0} {
            stack [trunk $gn] $gy 2 4
        } else {
            stack [trunk $gn] $gy 3 4
        }
        reach_trunk $gn $gy
        incr level
    }

    # dummy gates: tied to the outer strip of their own finger
    for {set i 0} {$i < $nf} {incr i} {
        if {[lindex $list $i] ne "d"} continue
        set x [lindex $fx $i]
        set outer [expr {$i == 0 ? [lindex $sx 0] : [lindex $sx end]}]
        gate_via $x $pad_y
        rect m2 $x [expr {$pad_y - 0.145}] $outer [expr {$pad_y + 0.145}]
        rect m2 [expr {$outer - 0.1}] $yc [expr {$outer + 0.1}] [expr {$pad_y + 0.145}]
    }
    array unset bus_y ; array unset bus_x1 ; array unset bus_x2
}

# ------------------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------------------
# Straps reach each plate from its trunk: bottom plates (Metal5) through Via4, top plates on
# TopMetal1 through Via4 and TopVia1, out past the bottom plate's edge.
proc plate {net layer y x_end} {
    set x [trunk $net]
    if {$layer eq "m5"} {
        stack $x $y 4 5
    } else {
        stack $x $y 4 6
    }
    rect $layer $x [expr {$y - 1.0}] $x_end [expr {$y + 1.0}]
    reach_trunk $net $y
}

proc place_cap {name cx cy} {
    global cap
    lassign $cap($name) top bottom w l
    set cell [magic::gencell_makecell sg13g2::cap_cmim doports 0 w $w l $l wmax 0 lmax 0]
    getcell $cell child 0 0 parent [snap $cx]um [snap $cy]um
    identify $name
}

set core_y2 [expr {max($ytop, $cc1_y2)}]

# Cc1: one column left of the rows and clear of Ce, plates joined unit to unit on both layers
set cc1_gap [expr {max($plate_gap, $side_clear - 2 * $plate_inset)}]
set cc1_x [expr {min($col_x1, -$right_half) - $cc1_gap - $cc1_half}]
set k 0
foreach name $cc1 {
    set cy [expr {$core_y1 + $cc1_l / 2 + $surround + $k * $pitch}]
    place_cap $name $cc1_x $cy
    lappend cc1_y $cy
    if {$k > 0} {
        foreach layer {m5 m6} { rect $layer [expr {$cc1_x - 5}] [expr {$cy - $pitch}] [expr {$cc1_x + 5}] $cy }
    }
    incr k
}

# Cc1 reached at the middle of nets A and N, inside a unit, so that their trunks stay short
proc cc1_reach {net avoid} {
    global reach cc1_y cc1_l
    set ys [lsort -real $reach($net)]
    set want [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    set inside [expr {$cc1_l / 2 - 8}]
    set tries [list $want]
    if {$avoid ne ""} { lappend tries [expr {$avoid - 4}] [expr {$avoid + 4}] }
    set best {}
    foreach cy $cc1_y {
        foreach y $tries {
            set y [expr {min(max($y, $cy - $inside), $cy + $inside)}]
            if {$avoid ne "" && abs($y - $avoid) < 4} continue
            if {$best eq "" || abs($y - $want) < abs($best - $want)} { set best $y }
        }
    }
    return [snap $best]
}
set ya [cc1_reach A ""]
set yn [cc1_reach N $ya]
plate $cc1_top m6 $ya $cc1_x
plate $cc1_bottom m5 $yn [expr {$cc1_x + $cc1_w / 2}]

# Ce at the top and Cc2 over the output stage. Each bottom plate takes Via4 from its trunk
# beneath; each top plate reaches its trunk below the bottom plate's lower edge.
set island [expr {$surround + 0.6 + 0.41 + 0.2}]
set ce_l [lindex $cap(XCe) 3]
set ce_y [expr {$core_y2 - $ce_l / 2 - $surround}]
set cc2_y [expr {$cc2_y1 + [lindex $cap(XCc2) 3] / 2 + $surround}]
if {$ce_y - $ce_l / 2 - $surround - $cc2_y2 < $side_clear - 2 * $plate_inset} {
    error "ota.tcl: Ce's top plate is within Magic's side halo of Cc2's"
}
foreach name {XCe XCc2} cy [list $ce_y $cc2_y] {
    lassign $cap($name) top bottom w l
    set yt [expr {$cy - $l / 2 - $island}]
    foreach net [list $top $bottom] span [list [expr {$w / 2 - 1}] [expr {$w / 2 + $surround - 0.5}]] {
        if {abs([trunk $net]) > $span} { error "ota.tcl: trunk $net is not under $name" }
    }
    place_cap $name 0 $cy
    stack [trunk $bottom] $cy 4 5
    reach_trunk $bottom $cy
    set xt [trunk $top]
    stack $xt $yt 4 6
    rect m6 [expr {$xt - 0.85}] $yt [expr {$xt + 0.85}] [expr {($yt + $cy) / 2}]
    reach_trunk $top $yt
}

# ------------------------------------------------------------------------------------------
# Trunks and port labels
# ------------------------------------------------------------------------------------------
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    set x [trunk $net]
    rect m4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
}
foreach net $ports {
    set ys [lsort -real $reach($net)]
    set x [trunk $net]
    box values [snap [expr {$x - 0.3}]]um [snap [lindex $ys end]]um [snap [expr {$x + 0.3}]]um [snap [expr {[lindex $ys end] + 0.3}]]um
    label $net c m4
    port make
}

gds write $out/ota_magic.gds
write_abstract ota $out/ota.lef
quit -noprompt
