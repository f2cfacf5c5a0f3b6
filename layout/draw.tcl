# ------------------------------------------------------------------------------------------
# draw.tcl
# Drawing helpers shared by the block scripts
# ------------------------------------------------------------------------------------------

# ------------------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------------------
units microns
drc off
snap internal
set out build/layout
file mkdir $out

# ------------------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------------------
proc microns {value} {
    if {![regexp {^([-0-9.eE+]+)u$} $value -> number]} { error "draw.tcl: size $value is not in um" }
    return [expr {double($number)}]
}

# Devices of one subcircuit of a cells/ file, as flat lists:
#   ports
#   devices    name type(n|p) d g s b w l ng
#   caps       name top bottom w l
#   resistors  name plus minus bulk w l
proc read_subckt {path cell} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set ports {} ; set devices {} ; set caps {} ; set resistors {} ; set inside 0
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt" && [lindex $line 1] eq $cell} { set ports [lrange $line 2 end] ; set inside 1 ; continue }
        if {$word eq ".ends"} { set inside 0 }
        if {!$inside || ![string match x* $word]} continue
        set size [dict create ng 1]
        foreach pair [lrange $line 3 end] {
            if {[regexp {^(\w+)=(\S+)$} $pair -> key value]} { dict set size $key $value }
        }
        set name [lindex $line 0]
        switch -- [lsearch -inline -regexp $line {^(sg13_lv_[np]mos|cap_cmim|rppd)$}] {
            sg13_lv_pmos - sg13_lv_nmos {
                lassign [lrange $line 1 4] d g s b
                set type [string index [lindex $line 5] 8]
                lappend devices $name $type $d $g $s $b [microns [dict get $size w]] [microns [dict get $size l]] [dict get $size ng]
            }
            cap_cmim {
                lappend caps $name {*}[lrange $line 1 2] [microns [dict get $size w]] [microns [dict get $size l]]
            }
            rppd {
                lappend resistors $name {*}[lrange $line 1 3] [microns [dict get $size w]] [microns [dict get $size l]]
            }
            default { error "draw.tcl: $name in $cell is no device that the scripts draw" }
        }
    }
    if {$ports eq ""} { error "draw.tcl: no subcircuit $cell in $path" }
    return [list $ports $devices $caps $resistors]
}

# ------------------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------------------
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Via from metal n1 up to metal n2, with square landing pads; one cut a level.
proc stack {x y n1 n2} {
    for {set n $n1} {$n < $n2} {incr n} {
        set lower [expr {$n == 5 ? 0.41 : 0.2}]
        set upper [expr {$n == 5 ? 0.85 : 0.2}]
        set cut   [expr {$n == 5 ? 0.31 : 0.1}]
        rect m$n [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
        rect m[expr {$n + 1}] [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
        rect via$n [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Via1 on a gate contact: Metal1 kept short so that it clears the strips beside it.
proc gate_via {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------------------
# LEF of the edit cell with every shape hidden under obstructions, and TopMetal2 obstructed
# over each MIM capacitor so that a router's grid keeps off the plates. Call it after the GDS
# is written: the obstruction is meant for the abstract alone. The kit locks the layer.
proc write_abstract {cell path} {
    tech unlock obsm7
    foreach inst [cellname list childinst $cell] {
        if {![string match cap_cmim* [instance list celldef $inst]]} continue
        select clear
        select cell $inst
        lassign [select bbox] x1 y1 x2 y2
        rect obsm7 $x1 $y1 $x2 $y2
    }
    select clear
    tech revert
    lef write $path -hide
}
