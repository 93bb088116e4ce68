source [file join [file dirname [info script]] common.tcl]

# DEVICES
# A, B and DL2 are one column each, drawn from the same cells at the same offsets, so that A
# and B match.
set multi_finger {guard 0 conn_gates 1 viagate 0}
device source sg13_hv_pmos [concat {w 1 l 4 nf 12} $multi_finger]
device cascode sg13_hv_pmos [concat {w 1 l 1 nf 2} $multi_finger]
device nmos_cascode sg13_hv_nmos {w 4 l 1 guard 0}
device memory sg13_hv_nmos {w 0.5 l 5 guard 0}
device switch sg13_hv_nmos {w 1 l 0.45 guard 0}
device gate_switch sg13_hv_nmos {w 0.6 l 0.45 guard 0}
device gate_dummy sg13_hv_nmos {w 0.3 l 0.45 guard 0 gate_to_polycont 0.32}
device cap_store cap_cmim {w 36.5 l 36.5}
device cap_io cap_cmim {w 13 l 13}

cellname create accumulator
load accumulator
box values 0 0 0 0

# FLOORPLAN
# Columns A, B and DL2 from the left
set column 60.0
set width [expr {3 * $column}]
set y_vbp 120.0
set y_rail [expr {$y_vbp + 6.5}]
set y_cascode [expr {$y_vbp - 8.0}]
set y_vbpc [expr {$y_vbp - 10.7}]
set y_nmos_cascode [expr {$y_vbp - 17.0}]
set y_vbnc [expr {$y_nmos_cascode - 4.1}]
set y_memory [expr {$y_nmos_cascode - 9.0}]
set y_vss [expr {$y_memory - 5.0}]
set y_switch [expr {$y_vss - 10.2}]
set y_cap_top [expr {$y_vss - 23.5}]
set y_tab [expr {$y_cap_top + 2.2}]
set y_floor [expr {$y_cap_top - 36.5 - 2.1}]

set tracks {sbus w park1 park2 dl a b}
set controls {step stepb accept acceptb reject bload bloadb bout ax axb p2}
foreach net $tracks i [lsearch -all $tracks *] {
    set y($net) [expr {$y_vss - 1.7 - 0.8 * $i}]
}
foreach net $controls i [lsearch -all $controls *] {
    set y($net) [expr {$y_vss - 12.2 - 0.8 * $i}]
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

# COLUMNS
# One copier column, returning its riser places
proc copier_column {name x0} {
    global strap y_vbp y_rail y_cascode y_vbpc y_nmos_cascode y_vbnc y_memory y_vss y
    # The cascode stands on the I/O riser with the I/O node on its middle pad, so that the node
    # keeps little metal inside the n-well and beside the bias lines.
    set x_io [expr {$x0 + ($name eq "dl" ? 18.0 : 10.0)}]
    place source_$name source [expr {$x0 + 29.0}] [expr {$y_vbp + 3.0}]
    place cascode_$name cascode $x_io $y_cascode
    set x_memory [expr {$x0 + ($name eq "dl" ? 19.38 : 24.0)}]
    place nmos_cascode_$name nmos_cascode [expr {$x_memory - 3.38}] $y_nmos_cascode
    place memory_$name memory $x_memory $y_memory
    fingers source_$name 12 1 1
    fingers cascode_$name 2 1 0

    # J source and drain
    foreach dx {9.0 29.0 49.0} {
        set x [expr {$x0 + $dx}]
        via 2 $x $strap(source_$name,up)
        vertical m3 $x $strap(source_$name,up) $y_rail
        via 3 $x $y_rail
    }
    set x [expr {$x_io + 1.0}]
    via 2 $x $strap(source_$name,down)
    vertical m3 $x $strap(source_$name,down) $strap(cascode_$name,up)
    via 2 $x $strap(cascode_$name,up)

    # Bias gates
    foreach {device line} [list source_$name vbp cascode_$name vbpc] {
        lassign $strap($device,gate) x_gate y_gate
        vertical m3 $x_gate $y_gate $y($line)
        via 3 $x_gate $y($line)
    }
    lassign [pin nmos_cascode_$name G] x_gate y_gate
    lassign [pin nmos_cascode_$name D] x_drain y_drain
    drop [expr {$x_gate - 0.2}] [expr {2 * $y_drain - $y_gate}] $y_vbnc

    # Cascode chain
    horizontal m2 $strap(cascode_$name,down) $x_io $x_drain
    via 2 $x_drain $strap(cascode_$name,down)
    vertical m3 $x_drain $strap(cascode_$name,down) [expr {$y_drain + 1.6}]
    via 2 $x_drain [expr {$y_drain + 1.6}] 0.2 0.3
    lassign [pin nmos_cascode_$name S] x_source y_source
    via 2 $x_source [expr {$y_source - 1.6}] 0.2 0.3
    vertical m3 $x_source [expr {$y_source - 1.6}] $y_memory
    foreach terminal {D S} side {-1 1} {
        lassign [pin memory_$name $terminal] x_pad y_pad
        rect m2 [expr {$x_pad - 0.1 + ($side < 0 ? -0.3 : 0)}] [expr {$y_pad - 0.175}] \
            [expr {$x_pad + 0.1 + ($side > 0 ? 0.3 : 0)}] [expr {$y_pad + 0.175}]
        via 2 $x_pad $y_pad 0.2 0.3
    }
    lassign [pin memory_$name S] x_source
    vertical m3 $x_source $y_memory $y_vss

    # VSS finger between drain and gate drop
    if {$name ne "dl"} {
        vertical m3 [expr {$x_memory - 1.3}] [expr {$y_vss + 0.7}] [expr {$y_memory + 1.0}]
    }

    # I/O riser
    set y_below [expr {$y_vbpc - 2.5}]
    via 2 $x_io $strap(cascode_$name,down)
    vertical m3 $x_io $strap(cascode_$name,down) $y_below
    stack $x_io $y_below 3 5
    lassign [pin memory_$name G] x_gate y_gate
    return [list $x_io $x_gate [expr {2 * $y_memory - $y_gate}] $y_gate]
}

# RISERS
# M5 from the I/O nodes down to the tracks and capacitors
set y_below [expr {$y_vbpc - 2.5}]
foreach {name io gate x0} [list a a ga 0.0 b b gb $column dl dl "" [expr {2 * $column}]] {
    lassign [copier_column $name $x0] x_io x_gate y_gate_bottom y_gate_top
    if {$gate eq ""} {
        stack $x_io $y_gate_top 2 5
        vertical m5 $x_io $y_below $y(dl) 0.4
        via 4 $x_io $y(dl)
        lappend reach(dl) $x_io
        continue
    }
    vertical m5 $x_io $y_below $y_tab 0.4
    via 4 $x_io $y($io)
    lappend reach($io) $x_io
    set riser($io) $x_io
    set held($gate) [list $x_gate $y_gate_bottom]
}

# HELD GATES
foreach gate {ga gb} {
    lassign $held($gate) x_gate y_gate_bottom
    held_gate $x_gate $y_gate_bottom
}

# CAPACITORS
capacitors [list cs_a cap_store 37.5 ga cio_a cap_io 7.75 a \
    cs_b cap_store [expr {$column + 37.5}] gb cio_b cap_io [expr {$column + 7.75}] b]

# SWITCHES
# Each control line stops short of the held gates, so the bus switches of a control sit on the
# same side of the gate drop as its gate switch.
gate_group ga [lindex $held(ga) 0] {
    -2.0 0 xmd_a gate_dummy ga stepb ga       -6.0 0 xms_a gate_switch a step ga
}
gate_group gb [lindex $held(gb) 0] {
    -2.0 0 xmd_b gate_dummy gb acceptb gb     -6.0 0 xms_b gate_switch b accept gb
    2.0 180 xmd1 gate_dummy gb bloadb gb      6.0 180 xmg1 gate_switch b bload gb
}
switches {
    9.5 xms1 switch w step a                12.0 xms2 switch a step b
    14.5 xms9 switch a stepb park1          72.0 xms3 switch a accept b
    74.5 xms10 switch park1 acceptb park2   94.5 xms5 switch b bload sbus
    97.0 xms4 switch b reject dl            99.5 xms6 switch b bout sbus
    102.0 xms7 switch a ax sbus             104.5 xms8 switch b p2 dl
    107.0 xms11 switch park2 axb dl
}

# PORTS
set ports {w sbus step stepb accept acceptb reject bload bloadb bout ax axb p2 vbp vbpc vbnc vdda vss}
foreach name $ports index [lsearch -all $ports *] {
    set x [expr {[info exists x_port($name)] ? $x_port($name) : 1.0}]
    port_label $name m4 $x $y($name) [expr {$index + 1}]
}

file mkdir build/layout
gds write build/layout/accumulator.gds
quit -noprompt
