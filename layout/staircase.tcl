source [file join [file dirname [info script]] common.tcl]

# DEVICES
# C2 takes the odd places of the two 27-finger stacks and C3 the even ones, with a dummy at
# each end.
set multi_finger {guard 0 conn_gates 1 viagate 0}
device source_array sg13_hv_pmos {w 1.6 l 8 m 27 guard 0}
device memory_unit sg13_hv_nmos {w 0.15 l 22.5 guard 0 polycov 90 viagate 90}
device cascode sg13_hv_pmos [concat {w 1 l 1 nf 2} $multi_finger]
device source_c1 sg13_hv_pmos [concat {w 1 l 4 nf 8} $multi_finger]
device source_load sg13_hv_pmos [concat {w 1 l 4 nf 12} $multi_finger]
device nmos_cascode sg13_hv_nmos {w 4 l 1 guard 0}
device memory_c1 sg13_hv_nmos {w 0.5 l 7.5 guard 0}
device memory_load sg13_hv_nmos {w 0.5 l 5 guard 0}
device switch sg13_hv_nmos {w 1 l 0.45 guard 0}
device gate_switch sg13_hv_nmos {w 0.6 l 0.45 guard 0}
device gate_dummy sg13_hv_nmos {w 0.3 l 0.45 guard 0 gate_to_polycont 0.32}
device cap_store cap_cmim {w 36.5 l 36.5}
device cap_io cap_cmim {w 13 l 13}

cellname create staircase
load staircase
box values 0 0 0 0

# FLOORPLAN
# C1 and DL1 in the left column, C2 and C3 in the right one
set width 176.0
set x_middle 113.0
set y_vbp 120.0
set y_rail [expr {$y_vbp + 6.5}]
set y_cascode [expr {$y_vbp - 8.0}]
set y_vbpc [expr {$y_vbp - 10.7}]
set y_nmos_cascode [expr {$y_vbp - 17.0}]
set y_vbnc [expr {$y_nmos_cascode - 4.1}]
set y_memory [expr {$y_nmos_cascode - 24.9}]
set y_vss [expr {$y_memory - 12.8}]
set y_switch [expr {$y_memory - 23.0}]
set y_cap_top [expr {$y_memory - 34.5}]
set y_tab [expr {$y_cap_top + 2.2}]
set y_floor 5.0

set tracks {sbus iref_st dl c1 c2 w}
set controls {step stepb loadref loadrefb split splitb loadsb loadsbb p2}
foreach net $tracks i [lsearch -all $tracks *] {
    set y($net) [expr {$y_memory - 14.5 - 0.8 * $i}]
}
foreach net $controls i [lsearch -all $controls *] {
    set y($net) [expr {$y_memory - 25.0 - 0.8 * $i}]
}
set y(vbp) $y_vbp
set y(vbpc) $y_vbpc
set y(vbnc) $y_vbnc
set y(vdda) $y_rail
set y(vss) $y_floor
foreach net {vbp vbpc vbnc} {
    horizontal m4 $y($net) 1.0 [expr {$width - 1.0}]
}

# SUPPLIES AND SHIELDS
supplies $width $y_rail $y_vbp $y_vbpc $y_vbnc $y_vss $y_floor

# C2 AND C3 ARRAYS
place source_array source_array $x_middle $y_vbp 270

# The memory fingers stand 1.8 um apart with a VSS strip between each two. At the kit's own pitch
# the gate straps of neighbouring C2 and C3 fingers faced each other over 20 um and coupled g2 to
# g3 by 205 fF. The fingers are copied flat into one cell, because the thick-oxide marker that
# Magic writes for each cell of its own left gaps of 65 nm between them.
set memory_pitch 1.8
cellname create memory_units
load memory_units
box values 0 0 0 0
for {set k 0} {$k < 27} {incr k} {
    set offset [expr {($k - 13) * $memory_pitch}]
    getcell memory_unit child 0 0 parent 0um ${offset}um
    foreach terminal {D S G} {
        lassign $pins(memory_unit,$terminal) x_pin y_pin
        set pins(memory_row,$terminal$k) [list $x_pin [expr {$y_pin + $offset}]]
    }
}
flatten -nolabels memory_row
load staircase
place memory_array memory_row $x_middle $y_memory 90

proc unit_role {k} {
    if {$k == 0 || $k == 26} {return dummy}
    return [expr {$k % 2 ? "c2" : "c3"}]
}

# J stack
set y_s2 [expr {$y_vbp - 5.0}]
set y_s3 [expr {$y_vbp - 5.8}]
foreach trunk {vbp s2 s3} {set span($trunk) {}}
for {set k 0} {$k < 27} {incr k} {
    lassign [pin source_array D$k] x_drain y_drain
    lassign [pin source_array S$k] x_source y_source
    lassign [pin source_array G$k] x_gate
    via 2 $x_source $y_source 0.6 0.2
    via 2 $x_gate $y_vbp 0.2 0.3
    if {[unit_role $k] eq "dummy"} {
        via 2 $x_drain $y_drain 0.6 0.2
        rect m3 [expr {$x_gate - 0.15}] [expr {$y_drain - 0.15}] \
            [expr {$x_drain + 0.3}] [expr {$y_source + 0.15}]
    } else {
        set trunk [expr {[unit_role $k] eq "c2" ? "s2" : "s3"}]
        vertical m2 $x_drain $y_drain [set y_$trunk]
        via 2 $x_drain [set y_$trunk]
        lappend span($trunk) $x_drain
        lappend span(vbp) $x_gate
    }
}
lassign [pin source_array S0] x_first y_top
lassign [pin source_array S26] x_last
horizontal m3 $y_top $x_first $x_last
foreach trunk {vbp s2 s3} y_trunk [list $y_vbp $y_s2 $y_s3] {
    horizontal m3 $y_trunk [tcl::mathfunc::min {*}$span($trunk)] [tcl::mathfunc::max {*}$span($trunk)]
}
foreach x [list [expr {$x_middle - 28.0}] $x_middle [expr {$x_middle + 28.0}]] {
    vertical m3 $x $y_top $y_rail
    via 3 $x $y_rail
    via 3 $x $y_vbp
}

# Memory stack
set y_d2 [expr {$y_memory + 14.2}]
set y_d3 [expr {$y_memory + 15.2}]
set y_g2 [expr {$y_memory + 2.0}]
set y_g3 [expr {$y_memory - 2.0}]
foreach trunk {d2 d3 g2 g3} {set span($trunk) {}}
for {set k 0} {$k < 27} {incr k} {
    lassign [pin memory_array D$k] x_drain y_drain
    lassign [pin memory_array S$k] x_source y_source
    lassign [pin memory_array G$k] x_gate
    rect m1 [expr {$x_drain - 0.105}] $y_drain [expr {$x_drain + 0.105}] [expr {$y_drain + 0.45}]
    rect m1 [expr {$x_source - 0.105}] $y_source [expr {$x_source + 0.105}] [expr {$y_source - 0.45}]
    vertical m2 $x_source $y_source [expr {$y_vss + 0.4}] 0.2
    via 2 $x_source [expr {$y_vss + 0.4}] 0.2 0.3
    if {[unit_role $k] eq "dummy"} {
        vertical m2 $x_drain $y_drain [expr {$y_drain + 0.5}] 0.2
        via 2 $x_drain [expr {$y_drain + 0.4}] 0.2 0.3
        via 2 $x_gate $y_memory 0.2 0.3
        rect m3 [expr {$x_drain - 0.15}] [expr {$y_source - 0.75}] \
            [expr {$x_gate + 0.1}] [expr {$y_drain + 0.55}]
    } else {
        set role [unit_role $k]
        set trunk [expr {$role eq "c2" ? "d2" : "d3"}]
        set gate [expr {$role eq "c2" ? "g2" : "g3"}]
        vertical m2 $x_drain $y_drain [set y_$trunk] 0.2
        via 2 $x_drain [set y_$trunk] 0.2 0.3
        via 2 $x_gate [set y_$gate] 0.2 0.3
        lappend span($trunk) $x_drain
        lappend span($gate) $x_gate
    }
}
foreach trunk {d2 d3 g2 g3} {
    horizontal m3 [set y_$trunk] \
        [tcl::mathfunc::min {*}$span($trunk)] [tcl::mathfunc::max {*}$span($trunk)]
}

# Finger shields
# Poly as well as metal, because the gate poly of neighbouring fingers still coupled 0.3 fF
# a pair through the gap under a metal-only strip.
set y_shield_top [expr {$y_memory + 11.6}]
set y_shield_bottom [expr {$y_memory - 11.6}]
for {set k 0} {$k <= 27} {incr k} {
    set x [expr {$x_middle + ($k - 13.5) * $memory_pitch}]
    vertical poly $x [expr {$y_memory - 11.15}] [expr {$y_memory + 11.15}]
    vertical m1 $x $y_shield_bottom $y_shield_top
    vertical m2 $x [expr {$y_vss + 0.4}] $y_shield_top
    for {set y_via [expr {$y_shield_bottom + 0.5}]} {$y_via < $y_shield_top} \
            {set y_via [expr {$y_via + 4.5}]} {
        via 1 $x $y_via
        if {$y_via + 2.25 < $y_memory + 11.0} {
            rect pc [expr {$x - 0.15}] [expr {$y_via + 2.1}] [expr {$x + 0.15}] [expr {$y_via + 2.4}]
        }
    }
    via 2 $x [expr {$y_vss + 0.4}] 0.2 0.3
    via 2 $x $y_memory 0.2 0.3
}
horizontal m3 $y_memory [expr {$x_middle - 13.5 * $memory_pitch}] [expr {$x_middle + 13.5 * $memory_pitch}]

# Trunk crossings
# Under the trunk of the other copier a finger's Metal2 gate rails are cut and a VSS bridge joins
# the shields on either side, so that g2 and g3 see no gate metal of each other.
load memory_row
for {set k 1} {$k < 26} {incr k} {
    set offset [expr {($k - 13) * $memory_pitch}]
    set sign [expr {[unit_role $k] eq "c2" ? 1 : -1}]
    set x_cross [expr {2.0 * $sign}]
    set x_near [expr {$x_cross - 3.0 * $sign}]
    set x_far [expr {$x_cross + 2.8 * $sign}]
    box values [expr {min($x_near, $x_far)}]um [expr {$offset - 0.5}]um \
        [expr {max($x_near, $x_far)}]um [expr {$offset + 0.5}]um
    erase m2
    erase via1
    rect m2 [expr {$x_near + 0.25 * $sign}] [expr {$offset - 1.05}] \
        [expr {$x_far - 0.25 * $sign}] [expr {$offset + 1.05}]
}
load staircase

# CASCODES
# Each cascode stands on the riser of its I/O node, with the node on its middle pad, so that the
# node keeps little metal inside the n-well and beside the bias lines.
set x_node(c1) 50.0
set x_node(dl) 14.0
set x_node(c2) [expr {$x_middle - 8.1}]
set x_node(w) [expr {$x_middle + 13.5}]
foreach {device net} {cascode_c1 c1 cascode_load dl cascode_c2 c2 cascode_c3 w} {
    place $device cascode $x_node($net) $y_cascode
    fingers $device 2 1 0
}

# NMOS CASCODES OF C2 AND C3
place nmos_cascode_c2 nmos_cascode [expr {$x_middle - 9.0}] $y_nmos_cascode
place nmos_cascode_c3 nmos_cascode [expr {$x_middle + 5.0}] $y_nmos_cascode

# s2 crosses the s3 trunk in M4
set x_s3 [expr {$x_node(w) + 1.0}]
via 2 $x_s3 $strap(cascode_c3,up)
vertical m3 $x_s3 $strap(cascode_c3,up) $y_s3
set x_s2 [expr {$x_node(c2) + 1.0}]
stack $x_s2 $strap(cascode_c2,up) 2 4
vertical m4 $x_s2 $strap(cascode_c2,up) $y_s2
via 3 $x_s2 $y_s2

# NMOS cascode sources to d2 and d3
lassign [pin nmos_cascode_c3 S] x_source y_source
via 2 $x_source [expr {$y_source - 1.6}] 0.2 0.3
vertical m3 $x_source [expr {$y_source - 1.6}] $y_d3
lassign [pin nmos_cascode_c2 S] x_source y_source
set y_jump [expr {$y_memory + 16.2}]
via 2 $x_source [expr {$y_source - 1.6}] 0.2 0.3
vertical m3 $x_source [expr {$y_source - 1.6}] $y_jump
via 3 $x_source $y_jump
vertical m4 $x_source $y_jump $y_d2
via 3 $x_source $y_d2

# C1 AND DL1
place source_load source_load 29.0 [expr {$y_vbp + 3.0}]
place source_c1 source_c1 37.0 [expr {$y_vbp - 3.0}]
fingers source_load 12 1 1
fingers source_c1 8 1 1
place nmos_cascode_c1 nmos_cascode 44.0 $y_nmos_cascode
place nmos_cascode_load nmos_cascode 10.0 $y_nmos_cascode
place memory_c1 memory_c1 25.0 [expr {$y_memory + 6.9}]
place memory_load memory_load 13.38 [expr {$y_memory + 6.9}]

# J sources and drains
foreach x {9.0 29.0 49.0} {
    via 2 $x $strap(source_load,up)
    vertical m3 $x $strap(source_load,up) $y_rail
    via 3 $x $y_rail
}
foreach x {25.0 50.0} {
    via 2 $x $strap(source_c1,up)
    vertical m3 $x $strap(source_c1,up) [expr {$y_vbp - 0.9}]
    via 3 $x [expr {$y_vbp - 0.9}]
}
foreach {x from to} [list [expr {$x_node(dl) + 1.0}] source_load cascode_load \
        [expr {$x_node(c1) + 1.0}] source_c1 cascode_c1] {
    via 2 $x $strap($from,down)
    vertical m3 $x $strap($from,down) $strap($to,up)
    via 2 $x $strap($to,up)
}

# CASCODE LINKS AND BIAS GATES
foreach {device line} {
    source_load vbp source_c1 vbp cascode_c1 vbpc cascode_load vbpc cascode_c2 vbpc cascode_c3 vbpc
} {
    lassign $strap($device,gate) x_gate y_gate
    vertical m3 $x_gate $y_gate $y($line)
    via 3 $x_gate $y($line)
}
foreach {pmos nmos} {
    cascode_c1 nmos_cascode_c1 cascode_load nmos_cascode_load
    cascode_c2 nmos_cascode_c2 cascode_c3 nmos_cascode_c3
} {
    lassign [pin $nmos D] x_drain y_drain
    lassign [pin $pmos S1] x_pad
    horizontal m2 $strap($pmos,down) $x_pad $x_drain
    via 2 $x_drain $strap($pmos,down)
    vertical m3 $x_drain $strap($pmos,down) [expr {$y_drain + 1.6}]
    via 2 $x_drain [expr {$y_drain + 1.6}] 0.2 0.3
    lassign [pin $nmos G] x_gate y_gate
    drop [expr {$x_gate - 0.2}] [expr {2 * $y_drain - $y_gate}] $y_vbnc
}

# Memory drains and sources
lassign [pin nmos_cascode_c1 S] x_from y_from
lassign [pin memory_c1 D] x_to y_to
set y_bend [expr {$y_to + 3.0}]
via 2 $x_from [expr {$y_from - 1.6}] 0.2 0.3
vertical m3 $x_from [expr {$y_from - 1.6}] $y_bend
horizontal m3 $y_bend $x_from $x_to
vertical m3 $x_to $y_bend $y_to
via 2 $x_to $y_to 0.2 0.3
lassign [pin nmos_cascode_load S] x_from y_from
lassign [pin memory_load D] x_to y_to
via 2 $x_from [expr {$y_from - 1.6}] 0.2 0.3
vertical m3 $x_from [expr {$y_from - 1.6}] $y_to
via 2 $x_to $y_to 0.2 0.3

# VSS finger between drain and gate drop
lassign [pin memory_c1 G] x_gate
vertical m3 [expr {$x_gate - 1.3}] [expr {$y_vss + 0.7}] [expr {$y_memory + 7.9}]
foreach device {memory_c1 memory_load} {
    foreach terminal {D S} side {-1 1} {
        lassign [pin $device $terminal] x_pad y_pad
        rect m2 [expr {$x_pad - 0.1 + ($side < 0 ? -0.3 : 0)}] [expr {$y_pad - 0.175}] \
            [expr {$x_pad + 0.1 + ($side > 0 ? 0.3 : 0)}] [expr {$y_pad + 0.175}]
    }
    lassign [pin $device S] x_source y_source
    via 2 $x_source $y_source 0.2 0.3
    vertical m3 $x_source $y_source $y_vss
}

# RISERS
# M5 from the I/O nodes down to the tracks and capacitors
set y_below [expr {$y_vbpc - 2.5}]
foreach {net device} {c1 cascode_c1 dl cascode_load c2 cascode_c2 w cascode_c3} {
    set x $x_node($net)
    via 2 $x $strap($device,down)
    vertical m3 $x $strap($device,down) $y_below
    stack $x $y_below 3 5
    set y_end [expr {$net eq "dl" ? $y(dl) : $y_tab}]
    vertical m5 $x $y_below $y_end 0.4
    via 4 $x $y($net)
    lappend reach($net) $x
    set riser($net) $x
}
lassign [pin memory_load G] x_gate y_gate
stack $riser(dl) $y_gate 2 5

# HELD GATES
# A VSS sheet of Metal4 covers the memory fingers, because the C2 and W risers cross them in Metal5.
rect m4 [expr {$x_middle - 11.0 * $memory_pitch}] $y_shield_bottom \
    [expr {$x_middle + 10.5 * $memory_pitch}] $y_shield_top
for {set k -10} {$k <= 10} {incr k 4} {
    via 3 [expr {$x_middle + ($k - 0.5) * $memory_pitch}] $y_memory
}
lassign [pin memory_c1 G] x_gate y_gate
lassign [pin memory_c1 D] x_drain y_drain
set held(g1) [list $x_gate [expr {2 * $y_drain - $y_gate}] 2]
foreach {net x_trunk x_riser} [list g2 [tcl::mathfunc::min {*}$span(g2)] 85.0 \
        g3 [tcl::mathfunc::max {*}$span(g3)] 150.0] {
    via 3 $x_trunk [set y_$net]
    horizontal m4 [set y_$net] $x_trunk $x_riser
    set held($net) [list $x_riser [set y_$net] 4]
}
foreach gate {g1 g2 g3} {
    held_gate {*}$held($gate)
}

# CAPACITORS
capacitors {cs1 cap_store 19.5 g1 cio1 cap_io 49.25 c1 cs2 cap_store 79.0 g2
    cio2 cap_io 108.75 c2 cio3 cap_io 126.75 w cs3 cap_store 156.5 g3}

# SWITCHES
# Each control line stops short of the held gates, so the bus switches of a control sit on the
# same side of the gate drop as its gate switch. Split reaches both C2 and C3 from between them.
gate_group g1 [lindex $held(g1) 0] {
    -2.0 0 xmd1 gate_dummy g1 stepb g1          -6.0 0 xmg1 gate_switch c1 step g1
    2.0 180 xmd2 gate_dummy g1 loadrefb g1      6.0 180 xmg2 gate_switch c1 loadref g1
    11.0 0 xms_c1 gate_switch c1 loadsb g1      15.0 180 xmd_c1 gate_dummy g1 loadsbb g1
}
gate_group g2 [lindex $held(g2) 0] {
    2.0 180 xmd_c2 gate_dummy g2 splitb g2      6.0 180 xms_c2 gate_switch c2 split g2
}
gate_group g3 [lindex $held(g3) 0] {
    -2.0 0 xmd_c3 gate_dummy g3 splitb g3       -6.0 0 xms_c3 gate_switch w split g3
}
switches {
    12.0 xms3 switch c2 step c1
    46.0 xms4 switch iref_st loadref c1         48.5 xms5 switch c2 loadref dl
    51.0 xms6 switch w loadref dl               53.5 xms7 switch iref_st loadrefb dl
    56.0 xms8 switch sbus loadsb c1             58.5 xms9 switch c2 loadsb dl
    61.0 xms10 switch w loadsb dl               63.5 xms11 switch c1 p2 dl
    66.0 xms12 switch c2 p2 dl                  68.5 xms13 switch w p2 dl
    100.0 xms1 switch c1 split c2               120.0 xms2 switch c1 split w
}

# PORTS
set ports {
    w sbus iref_st split splitb step stepb loadref loadrefb loadsb loadsbb p2 vbp vbpc vbnc vdda vss
}
foreach name $ports index [lsearch -all $ports *] {
    set x [expr {[info exists x_port($name)] ? $x_port($name) : 1.0}]
    port_label $name m4 $x $y($name) [expr {$index + 1}]
}

file mkdir build/layout
gds write build/layout/staircase.gds
quit -noprompt
