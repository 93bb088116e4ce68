# SHAPES
# Coordinates in um, on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# VIAS
# Level 5 is TopVia1, drawn 1 um square

proc via {level x y {width 0.3} {height 0.3}} {
    if {$level == 5} {
        set width 1.0
        set height 1.0
    }
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect via$level [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# DEVICES
# Kit generator cells, with pin places from their labels

proc device {name generator parameters} {
    global pins
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    select top cell
    select area labels
    foreach text [setlabel text] place [setlabel box] {
        set pins($name,$text) [lrange $place 0 1]
    }
    select clear
}

# Clockwise rotations, as in Magic
proc place {instance cell x y {orient 0}} {
    global placed
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $instance
    set placed($instance) [list $cell $x $y $orient]
}

proc pin {instance label} {
    global pins placed
    lassign $placed($instance) cell x0 y0 orient
    lassign $pins($cell,$label) x y
    switch $orient {
        0 {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
        90 {return [list [expr {$x0 + $y}] [expr {$y0 - $x}]]}
        180 {return [list [expr {$x0 - $x}] [expr {$y0 - $y}]]}
        270 {return [list [expr {$x0 - $y}] [expr {$y0 + $x}]]}
    }
}

# PORTS
proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
}

# FINGERS
# Multi-finger devices get M1-only gate bars, so that their pads can run past them in M2. Pads of
# one parity go up to a strap and the others down to a second one.
proc pads {instance nf} {
    lassign [pin $instance D0] x0
    lassign [pin $instance S1] x1
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x0 + $i * ($x1 - $x0)}]
    }
    return $result
}

proc fingers {instance nf w up_parity} {
    global strap
    lassign [pin $instance G] x_gate y_gate
    lassign [pin $instance D0] x0 y0
    set reach [expr {$w / 2.0 + 0.8}]
    set strap($instance,up) [expr {$y0 + $reach}]
    set strap($instance,down) [expr {$y0 - $reach}]
    set xs [pads $instance $nf]
    set chosen(up) {}
    set chosen(down) {}
    set i 0
    foreach x $xs {
        set side [expr {$i % 2 == $up_parity ? "up" : "down"}]
        vertical m2 $x $y0 $strap($instance,$side) 0.2
        lappend chosen($side) $x
        incr i
    }
    foreach side {up down} {
        horizontal m2 $strap($instance,$side) [lindex $chosen($side) 0] [lindex $chosen($side) end]
    }
    set x_finger [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    via 1 $x_finger $y_gate 0.5 0.3
    via 2 $x_finger $y_gate 0.5 0.3
    set strap($instance,gate) [list $x_finger $y_gate]
}

# Pin to an M4 line
proc drop {x y0 y1 {pad_width 0.2} {pad_height 0.26}} {
    via 2 $x $y0 $pad_width $pad_height
    vertical m3 $x $y0 $y1
    via 3 $x $y1
}

# CAPACITOR SHIELDS
# A VSS strip in TopMetal1 between two capacitors keeps an I/O plate off a storage plate beside it.
proc shields {extents y_bottom y_top} {
    set extents [lsort -real -index 0 $extents]
    foreach left [lrange $extents 0 end-1] right [lrange $extents 1 end] {
        set x [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
        if {[lindex $right 0] - [lindex $left 1] < 4.9} {
            error "capacitors at $x are too close for a shield"
        }
        rect m5 [expr {[lindex $left 1] + 0.6}] $y_bottom [expr {[lindex $right 0] - 0.6}] $y_top
        rect m6 [expr {$x - 0.82}] $y_bottom [expr {$x + 0.82}] $y_top
        for {set y [expr {$y_bottom + 1.0}]} {$y < $y_top - 0.9} {set y [expr {$y + 4.0}]} {
            via 5 $x $y
        }
    }
}

# SUPPLIES AND SHIELDS
# Each bias line runs between two lines of its own rail, which keeps its load off the other rail.
proc supplies {width y_rail y_vbp y_vbpc y_vbnc y_vss y_floor} {
    set vdda_lines [list $y_rail [expr {$y_vbp + 0.9}] [expr {$y_vbp - 0.9}] \
        [expr {$y_vbpc + 0.9}] [expr {$y_vbpc - 0.9}]]
    set vss_lines [list $y_floor [expr {$y_vss + 0.4}] [expr {$y_vbnc + 0.9}] [expr {$y_vbnc - 0.9}]]
    set y_ntap_top [expr {$y_rail + 0.8}]
    set y_ntap_bottom [expr {$y_vbpc - 1.7}]
    set y_ptap_top [expr {$y_vbnc - 1.7}]
    set y_ptap_bottom [expr {$y_vss - 0.5}]
    foreach y_line [concat $vdda_lines $vss_lines] {
        horizontal m4 $y_line 0.4 [expr {$width - 0.4}]
    }
    # Tap strips are a whole number of 0.34 um contact pitches long, which keeps the end cuts 0.08 um
    # inside the diffusion.
    set x_tap_end [expr {2.0 + 0.32 + 0.34 * floor(($width - 4.32) / 0.34)}]
    foreach {tap y_tap} [list hvntapc $y_ntap_top hvntapc $y_ntap_bottom \
            hvptapc $y_ptap_top hvptapc $y_ptap_bottom] {
        rect $tap 2.0 [expr {$y_tap - 0.15}] $x_tap_end [expr {$y_tap + 0.15}]
        horizontal m2 $y_tap 0.4 [expr {$width - 0.4}]
        for {set x 2.5} {$x < $x_tap_end} {set x [expr {$x + 2.0}]} {
            via 1 $x $y_tap
        }
    }
    rect nwell 0.9 [expr {$y_ntap_bottom - 0.9}] [expr {$width - 0.9}] [expr {$y_ntap_top + 0.9}]
    rect m3 0.4 [expr {$y_vss - 0.7}] [expr {$width - 0.4}] [expr {$y_vss + 0.7}]
    for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 4.0}]} {
        via 2 $x $y_ptap_bottom
        via 3 $x [expr {$y_vss + 0.4}]
    }
    foreach x_edge [list 0.4 [expr {$width - 0.4}]] {
        vertical m3 $x_edge $y_ntap_bottom $y_ntap_top
        vertical m3 $x_edge $y_floor [expr {$y_vbnc + 0.9}]
        foreach y_line [concat $vdda_lines $vss_lines] {
            via 3 $x_edge $y_line
        }
        foreach y_tap [list $y_ntap_top $y_ntap_bottom $y_ptap_top $y_ptap_bottom] {
            via 2 $x_edge $y_tap
        }
    }
}

# CAPACITORS
# Each plate hangs below the capacitor row with its tab on the riser of its net; VSS shields fill the
# gaps between plates. A held gate has no tab, because its TopMetal1 route runs into the plate.
proc capacitors {plates} {
    global y_cap_top y_floor y_tab riser width
    set extents {}
    foreach {name cell x net} $plates {
        set half [expr {$cell eq "cap_store" ? 18.25 : 6.5}]
        place $name $cell $x [expr {$y_cap_top - $half}]
        lappend extents [list [expr {$x - $half}] [expr {$x + $half}]]
        rect m5 [expr {$x - $half - 0.6}] [expr {$y_floor - 0.5}] [expr {$x + $half + 0.6}] \
            [expr {$y_cap_top - 2 * $half}]
        if {![info exists riser($net)]} {
            continue
        }
        set x_tab $riser($net)
        rect m6 [expr {$x_tab - 0.82}] [expr {$y_cap_top - 1.0}] \
            [expr {$x_tab + 0.82}] [expr {$y_tab + 0.82}]
        via 5 $x_tab $y_tab
    }
    shields $extents [expr {$y_floor - 0.5}] $y_cap_top
    rect m5 0.4 [expr {$y_floor - 0.5}] [expr {$width - 0.4}] [expr {$y_floor + 0.5}]
    for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 3.0}]} {
        via 4 $x $y_floor
    }
}

# HELD GATES
# A held gate runs in TopMetal1 straight into its capacitor plate, over a VSS strip of Metal5 that
# hides every track and switch line below it. The strip is opened only where the gate drops to its
# memory device and to its switches.
proc gate_drop {x y {ring 0} {from 2}} {
    box values [expr {$x - 0.75}]um [expr {$y - 0.75}]um \
        [expr {$x + 0.75}]um [expr {$y + 0.75}]um
    erase m5

    # Rings in the switch row
    # VSS rings in Metal3 and Metal4 keep the tracks and the control drops off the gate drop. They
    # hang from the Metal5 strip.
    if {$ring} {
        foreach layer {m3 m4} {
            rect $layer [expr {$x - 1.15}] [expr {$y - 1.15}] [expr {$x + 1.15}] [expr {$y + 1.15}]
            box values [expr {$x - 0.45}]um [expr {$y - 0.45}]um \
                [expr {$x + 0.45}]um [expr {$y + 0.45}]um
            erase $layer
        }
        foreach {dx dy} {-0.95 0 0.95 0 0 -0.95 0 0.95} {
            via 3 [expr {$x + $dx}] [expr {$y + $dy}]
            via 4 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    stack $x $y $from 6
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc held_gate {x y_top {from 2}} {
    global y_cap_top
    rect m5 [expr {$x - 8.5}] $y_cap_top [expr {$x + 8.5}] [expr {$y_top + 5.0}]
    gate_drop $x $y_top 0 $from
    rect m6 [expr {$x - 0.82}] [expr {$y_cap_top - 1.0}] [expr {$x + 0.82}] [expr {$y_top + 0.82}]
}

# Gate switches and their dummies in one row about the gate drop. Members are listed from the drop
# outwards as offset, orientation, name, cell, drain, control and source. Two gate pads of one device
# are never joined across its gate: each pair of facing gate pads gets a drop of its own, and these
# are joined in TopMetal1.
proc gate_group {gate x_stack members} {
    global y_switch y reach
    set anchor(-1) $x_stack
    set anchor(1) $x_stack
    set offsets {0}
    foreach {dx orient name cell drain control source} $members {
        lappend offsets $dx
    }
    set x_left [expr {$x_stack + [tcl::mathfunc::min {*}$offsets] - 5.0}]
    set x_right [expr {$x_stack + [tcl::mathfunc::max {*}$offsets] + 5.0}]
    rect m5 $x_left [expr {$y_switch - 3.5}] $x_right [expr {$y_switch + 3.5}]
    foreach {dx orient name cell drain control source} $members {
        set x [expr {$x_stack + $dx}]
        set outward [expr {$dx < 0 ? -1 : 1}]
        place $name $cell $x $y_switch $orient
        set terminals [list D $drain S $source]
        if {([lindex [pin $name D] 0] - $x) * $outward > 0} {
            set terminals [list S $source D $drain]
        }
        foreach {terminal net} $terminals {
            lassign [pin $name $terminal] x_pad y_pad
            set side [expr {($x_pad - $x) * $outward < 0 ? "inner" : "outer"}]
            if {$cell eq "gate_dummy"} {
                rect m1 [expr {$x_pad - 0.15}] [expr {$y_pad - 0.15}] \
                    [expr {$x_pad + 0.15}] [expr {$y_pad + 0.15}]
            }
            if {$net ne $gate} {
                set away [expr {$x_pad > $x ? 1 : -1}]
                set x_stub [expr {$x_pad + 1.2 * $away}]
                rect m2 $x_pad [expr {$y_pad - 0.13}] \
                    [expr {$x_stub + 0.2 * $away}] [expr {$y_pad + 0.13}]
                drop $x_stub $y_pad $y($net)
                lappend reach($net) $x_stub
            } elseif {$side eq "inner"} {
                horizontal m2 $y_switch $x_pad $anchor($outward) 0.2
                if {$anchor($outward) != $x_stack} {
                    set x_joint [expr {($x_pad + $anchor($outward)) / 2.0}]
                    gate_drop $x_joint $y_switch 1
                    horizontal m6 $y_switch $x_joint $x_stack 1.64
                }
            } else {
                set anchor($outward) $x_pad
                set pending($outward) $x_pad
                continue
            }
            unset -nocomplain pending($outward)
        }
        set offset [expr {abs([lindex [pin $name G] 1] - $y_switch)}]
        rect m2 [expr {$x - 0.115}] [expr {$y_switch + $offset}] \
            [expr {$x + 0.115}] [expr {$y_switch + $offset + 0.5}]
        set y_gate [expr {$y_switch - $offset}]
        rect m2 [expr {$x - 0.115}] [expr {$y_gate - 0.5}] [expr {$x + 0.115}] $y_gate
        drop $x [expr {$y_gate - 0.2}] $y($control) 0.23 0.3
        lappend reach($control) $x
    }
    foreach outward {-1 1} {
        if {[info exists pending($outward)]} {
            set x_end [expr {$pending($outward) + 1.6 * $outward}]
            horizontal m2 $y_switch $pending($outward) $x_end 0.2
            gate_drop $x_end $y_switch 1
            horizontal m6 $y_switch $x_end $x_stack 1.64
        }
    }
    gate_drop $x_stack $y_switch 1
}

# SWITCHES
# Bus switches at their given places. Every track ends at its last pin, so the gate groups are drawn
# first.
proc switches {placed} {
    global y_switch y reach tracks controls x_port
    foreach {x name cell drain gate source} $placed {
        place $name $cell $x $y_switch
        foreach terminal {D S} net [list $drain $source] side {-1 1} {
            lassign [pin $name $terminal] x_pad y_pad
            rect m2 [expr {$x_pad - 0.1 + ($side < 0 ? -0.4 : 0)}] [expr {$y_pad - 0.13}] \
                [expr {$x_pad + 0.1 + ($side > 0 ? 0.4 : 0)}] [expr {$y_pad + 0.13}]
            drop $x_pad $y_pad $y($net)
            lappend reach($net) $x_pad
        }
        lassign [pin $name G] x_gate y_gate
        rect m2 [expr {$x_gate - 0.115}] $y_gate [expr {$x_gate + 0.115}] [expr {$y_gate + 0.5}]
        set y_gate [expr {2 * $y_switch - $y_gate}]
        rect m2 [expr {$x_gate - 0.115}] [expr {$y_gate - 0.5}] [expr {$x_gate + 0.115}] $y_gate
        drop $x_gate [expr {$y_gate - 0.2}] $y($gate) 0.23 0.3
        lappend reach($gate) $x_gate
    }
    foreach net [concat $tracks $controls] {
        set x_first [tcl::mathfunc::min {*}$reach($net)]
        horizontal m4 $y($net) $x_first [tcl::mathfunc::max [expr {$x_first + 0.6}] {*}$reach($net)]
        set x_port($net) $x_first
    }
}
