# ------------------------------------------------------------------------------------------
# ladder.tcl
# Threshold ladder layout from the kit's generators
# ------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------------------
# Devices, read from cells/ladder.sp
# ------------------------------------------------------------------------------------------
set netlist [file join [file dirname [info script]] .. cells ladder.sp]
lassign [read_subckt $netlist ladder] ports devices caps resistors
if {$devices ne ""} { error "ladder.tcl: the ladder holds transistors" }
lassign $ports top_port bottom_port

# Units in chain order, from the top port down to the bottom port
array set unit {}
foreach {name plus minus bulk w l} $resistors { set unit($plus) [list $name $minus $bulk $w $l] }
set chain {}
set net $top_port
while {$net ne $bottom_port} {
    if {![info exists unit($net)]} { error "ladder.tcl: no unit runs down from $net" }
    lassign $unit($net) name minus bulk w l
    if {[llength $chain] == 0} {
        set unit_w $w ; set unit_l $l ; set vss $bulk
    } elseif {$w != $unit_w || $l != $unit_l || $bulk ne $vss} {
        error "ladder.tcl: $name differs from the first unit"
    }
    lappend chain $name $net $minus
    set net $minus
}
set units [expr {[llength $chain] / 3}]
if {$units != [llength $resistors] / 6} { error "ladder.tcl: a unit is outside the chain" }

# Taps: nets between units that leave the block, each with its capacitor to the bulk
set taps {}
foreach {name top bottom w l} $caps {
    if {$bottom ne $vss || [lsearch $ports $top] < 0} { error "ladder.tcl: $name is no tap capacitor" }
    if {[llength $taps] > 0 && ($w != $tap_w || $l != $tap_l)} { error "ladder.tcl: $name differs from the first tap capacitor" }
    set tap_w $w ; set tap_l $l
    lappend taps $top $name
}
if {[llength $taps] != 4} { error "ladder.tcl: the layout draws two tap capacitors" }

# ------------------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------------------
# One generator row of units plus a dummy at each end, all in the same orientation inside one
# substrate ring, current flowing down in every unit. Both ends of each dummy go to the ring,
# so that LVS drops it as a shorted device.
cellname create ladder
load ladder
set nx [expr {$units + 2}]
set cell [magic::gencell_makecell sg13g2::rppd doports 0 w $unit_w l $unit_l nx $nx bar 0]
load $cell
lassign [property FIXED_BBOX] gx1 gy1 gx2 gy2
load ladder
getcell $cell child 0 0 parent 0um 0um
identify row

# The generator's unit pitch, head contacts and ring, as it draws them
set pitch  [expr {$unit_w + 0.48}]
set head_y [expr {$unit_l / 2 + 0.24}]
set ring_y [expr {$gy2 - 0.08}]
set bar_x  [expr {$unit_w / 2 - 0.3}]
set cut_x  [expr {$unit_w / 2 - 0.4}]
set link_x 0.15
proc column {i} { global pitch nx ; return [expr {($i - ($nx - 1) / 2.0) * $pitch}] }
proc gap {i} { global pitch ; return [expr {[column $i] + $pitch / 2}] }

# Heads: a Metal3 bar over the generator's Metal2, alike on every unit and dummy
for {set i 0} {$i < $nx} {incr i} {
    set x [column $i]
    foreach y [list $head_y [expr {-$head_y}]] {
        rect m3 [expr {$x - $bar_x}] [expr {$y - 0.2}] [expr {$x + $bar_x}] [expr {$y + 0.2}]
        rect via2 [expr {$x - $cut_x}] [expr {$y - 0.1}] [expr {$x + $cut_x}] [expr {$y + 0.1}]
    }
}

# Dummies to the ring on Metal1
foreach i [list 0 [expr {$nx - 1}]] {
    set x [column $i]
    foreach sign {1 -1} {
        rect m1 [expr {$x - 0.5}] [expr {$sign * ($head_y + 0.1)}] [expr {$x + 0.5}] [expr {$sign * $ring_y}]
    }
}

# Links: one Metal3 riser in each gap, from a unit's lower head to the next unit's upper head.
# The gap left of the first unit carries the top port and the gap right of the last unit the
# bottom port, so that every unit has a riser on both sides.
array set riser {}
for {set k 0} {$k <= $units} {incr k} {
    set g [gap $k]
    rect m3 [expr {$g - $link_x}] [expr {-$head_y - 0.2}] [expr {$g + $link_x}] [expr {$head_y + 0.2}]
    if {$k > 0} {
        rect m3 [column $k] [expr {-$head_y - 0.2}] [expr {$g + $link_x}] [expr {-$head_y + 0.2}]
        set riser([lindex $chain [expr {3 * $k - 1}]]) $g
    } else {
        set riser($top_port) $g
    }
    if {$k < $units} {
        rect m3 [expr {$g - $link_x}] [expr {$head_y - 0.2}] [column [expr {$k + 1}]] [expr {$head_y + 0.2}]
    }
}

# ------------------------------------------------------------------------------------------
# Tap capacitors
# ------------------------------------------------------------------------------------------
# The two capacitors stand side by side above the row, mirrored about its centre, each over
# its own tap's riser. The riser climbs out of the row to a via stack below the capacitor, and
# TopMetal1 takes it up into the top plate past the bottom plate's edge. Both bottom plates
# join on Metal5 between the capacitors and meet the ring through one stack.
set surround  0.6
set cap_gap   1.0
set cap_half  [expr {$tap_w / 2 + $surround}]
set stack_y   [snap [expr {$gy2 + 0.18 + 1.4}]]
set plate_y1  [expr {$stack_y + 0.41 + 0.8}]
set cap_y     [expr {$plate_y1 + $tap_l / 2 + $surround}]

set ordered {}
foreach {net name} $taps {
    if {![info exists riser($net)]} { error "ladder.tcl: tap $net is no link between units" }
    lappend ordered [list $net $name $riser($net)]
}
set ordered [lsort -real -index 2 $ordered]
set k 0
foreach entry $ordered {
    lassign $entry net name g
    set cx [expr {(2 * $k - 1) * ($cap_half + $cap_gap / 2)}]
    if {abs($g - $cx) > $tap_w / 2 - 1.0} { error "ladder.tcl: tap $net's riser is not under $name" }
    set cell [magic::gencell_makecell sg13g2::cap_cmim doports 0 w $tap_w l $tap_l wmax 0 lmax 0]
    getcell $cell child 0 0 parent [snap $cx]um [snap $cap_y]um
    identify $name
    rect m3 [expr {$g - $link_x}] $head_y [expr {$g + $link_x}] $stack_y
    stack $g $stack_y 3 6
    rect m6 [expr {$g - 0.85}] $stack_y [expr {$g + 0.85}] [expr {$plate_y1 + $surround + 2.0}]
    set label($net) [list [expr {$g - $link_x}] [expr {$gy2 + 0.2}] [expr {$g + $link_x}] [expr {$gy2 + 0.8}] m3]
    incr k
}

# Bottom plates to the ring
set joint_x [expr {$cap_gap / 2 + 1.0}]
rect m5 [expr {-$joint_x}] $plate_y1 $joint_x [expr {$plate_y1 + 1.0}]
rect m1 -0.3 $ring_y 0.3 [expr {$plate_y1 + 0.5}]
stack 0 [expr {$plate_y1 + 0.5}] 1 5

# ------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------
# The reference ports leave the row at the bottom on their risers, the taps above it on
# theirs, and the bulk is the ring.
set port_y [expr {-$gy2 - 0.18 - 1.4}]
foreach net [list $top_port $bottom_port] g [list $riser($top_port) [gap $units]] {
    rect m3 [expr {$g - $link_x}] [expr {-$head_y}] [expr {$g + $link_x}] $port_y
    rect m3 [expr {$g - 0.3}] [expr {$port_y - 0.6}] [expr {$g + 0.3}] $port_y
    set label($net) [list [expr {$g - 0.3}] [expr {$port_y - 0.6}] [expr {$g + 0.3}] $port_y m3]
}
set label($vss) [list -1.0 [expr {-$gy2 - 0.08}] 1.0 [expr {-$gy2 + 0.08}] m1]

foreach net $ports {
    if {![info exists label($net)]} { error "ladder.tcl: port $net has no place" }
    lassign $label($net) x1 y1 x2 y2 layer
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}

gds write $out/ladder_magic.gds
write_abstract ladder $out/ladder.lef
quit -noprompt
