# Run from the project root by make build/mag/integrator_core.mag.
# Coordinates are in um with the suffix added here, because the kit's
# generators draw wrong sizes under "units microns".

# OLD VIEWS
# Magic would read stale cells back on load.
foreach stale [glob -nocomplain build/mag/integrator_core*.mag] {
    file delete $stale
}
cd build/mag

# HELPERS
proc um {value} {
    return "[format %.3f $value]um"
}

proc set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paints a layer, or draws a via with the kit's procedure that adds its enclosures.
proc shape {kind x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    switch $kind {
        mcon {sky130::mcon_draw}
        via1 {sky130::via1_draw}
        via2 {sky130::via2_draw}
        via3 {sky130::via3_draw}
        via4 {sky130::via4_draw}
        default {paint $kind}
    }
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc port {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
}

# DEVICE CELLS
# Each generator draws at the origin of an empty cell.
proc device_cell {name draw parameters} {
    load $name
    box values 0 0 0 0
    $draw $parameters
}

device_cell integrator_core_cap_main sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]
device_cell integrator_core_cap_trim sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
device_cell integrator_core_resistors sky130::sky130_fd_pr__res_high_po_5p73_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] {l 16.4 nx 4}]
set switch_widths {0.42 0.5 1 2 4}
foreach width $switch_widths {
    device_cell integrator_core_switch_[string map {. p} $width] sky130::sky130_fd_pr__nfet_01v8_draw \
        [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $width l 0.15]]
}

load integrator_core
box values 0 0 0 0

# MAIN ARRAY
# Ten columns by six rows of 11 x 11 um units at these pitches. The outer ring
# is dummies. Columns 1 to 8 are A B B A B A A B, so the array maps onto itself
# under a half turn about its centre with A and B exchanged. Every B shape is
# drawn as the image of an A shape, and B's units are turned, so both
# capacitors see the same neighbours and the same wiring parasitics.
set pitch_x 14.6
set pitch_y 12.6
set centre_x [expr {4.5 * $pitch_x}]
set centre_y [expr {2.5 * $pitch_y}]

proc image {x1 y1 x2 y2} {
    global centre_x centre_y
    return [list [expr {2 * $centre_x - $x2}] [expr {2 * $centre_y - $y2}] \
                 [expr {2 * $centre_x - $x1}] [expr {2 * $centre_y - $y1}]]
}

# A shape of A and its image for B.
proc twin {kind x1 y1 x2 y2} {
    shape $kind $x1 $y1 $x2 $y2
    shape $kind {*}[image $x1 $y1 $x2 $y2]
}

for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set dummy [expr {$column in {0 9} || $row in {0 5}}]
        if {$dummy} {
            set turned [expr {$column >= 5}]
        } else {
            set turned [expr {$column in {2 3 5 8}}]
        }
        place integrator_core_cap_main $x $y [expr {$turned ? 180 : 0}]
    }
}

# In a unit the top plate's metal 4 spans x -6.035 to 4.575 and y +-5.305,
# the bottom plate's contact strip x 5.93 to 6.41 and y +-5.64.
set top_edge 5.305
set strip_edge 5.64
set last_row_y [expr {4 * $pitch_y}]
set sum_bus_low 72.3
set sum_bus_high 74.3
set out_bus_low 76.0
set out_bus_high 78.0
set far_bus_low 80.0

foreach column {1 4 6 7} {
    set x [expr {$column * $pitch_x}]

    # column links
    for {set row 1} {$row < 4} {incr row} {
        set y [expr {$row * $pitch_y}]
        twin m4 [expr {$x - 1.73}] [expr {$y + $top_edge}] [expr {$x + 0.27}] [expr {$y + $pitch_y - $top_edge}]
        twin m4 [expr {$x + 5.93}] [expr {$y + $strip_edge}] [expr {$x + 6.41}] [expr {$y + $pitch_y - $strip_edge}]
    }

    # summing node over the dummy row
    # The via sits clear of the plate, whose contact would be overwritten.
    set pad_low [expr {$last_row_y + 5.4}]
    twin m4 [expr {$x - 1.32}] [expr {$last_row_y + $top_edge}] [expr {$x - 0.14}] $pad_low
    twin via4 [expr {$x - 1.32}] $pad_low [expr {$x - 0.14}] [expr {$pad_low + 1.18}]
    twin m5 [expr {$x - 1.53}] [expr {$pad_low - 0.12}] [expr {$x + 0.07}] $sum_bus_high

    # output over the dummy row
    set pad_low [expr {$last_row_y + 3.0}]
    twin via4 [expr {$x + 6.41}] $pad_low [expr {$x + 7.59}] [expr {$pad_low + 1.18}]
    twin m5 [expr {$x + 6.2}] [expr {$pad_low - 0.12}] [expr {$x + 7.8}] 70.6
    twin via4 [expr {$x + 6.41}] 69.3 [expr {$x + 7.59}] 70.48
    twin m4 [expr {$x + 6.6}] 70.48 [expr {$x + 7.4}] $out_bus_high
}

# dummy ring
# Each dummy has both plates on one metal 4 net, tied to vss, so LVS drops it.
set ring_right [expr {9 * $pitch_x + 6.43}]
twin m4 -6.43 -1.0 $ring_right 1.0
for {set row 1} {$row < 5} {incr row} {
    set y [expr {$row * $pitch_y}]
    twin m4 -6.43 [expr {$y - 1.0}] 6.43 [expr {$y + 1.0}]
}
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$row * $pitch_y}]
    twin m4 5.93 [expr {$y + $strip_edge}] 6.41 [expr {$y + $pitch_y - $strip_edge}]
}

# TRIM ARRAY
# Nine columns of eight 2 x 2 um units beside the main array. A's two columns
# sit between B's bit 4 columns (B16 A A B16). A dummy column on out_a parts
# them from bit 3 and from bits 2, 1 and 0, which share one column, because an
# off bank's node next to bit 4 would pass B's current to out_b. The first
# column is a dummy on out_b, so each bit 4 column and each A column has one
# neighbour whose output strip faces its top plates, and the last is on out_a,
# so that bit 4's bus and A's cross as many strips of their own output.
set trim_x 150.0
set trim_y 18.0
set trim_pitch_x 8.0
set trim_pitch_y 3.6
set trim_columns {dummy_b b16 a a b16 dummy_a b8 mixed dummy_a}
set trim_count [llength $trim_columns]
# rows of each node in the mixed column
set mixed_rows {b4 b4 b4 b4 b2 b2 b1 dummy_b}

proc trim_node {kind row} {
    global mixed_rows
    if {$kind eq "mixed"} {
        return [lindex $mixed_rows $row]
    }
    return $kind
}

# In a trim unit the top plate's metal 4 spans x -1.535 to 0.075 and y +-0.805,
# the contact strip x 1.43 to 1.91 and y +-1.14. Buses run in the middle of a
# gap, clear of the plates they pass.
# The node of each bank reaches its switch on metal 5 through a gap between
# rows, numbered from 0 below the first row. Bit 4 and A take the gaps below
# and above the array, where no other node's links lie, and the off banks'
# buses start to the right of them. Gap 1 stays empty, as an off bank's bus
# running beside bit 4's to the switches would couple the two.
set bus_gap {b16 0 b4 2 b8 3 b2 5 b1 7 a 8}
proc bus_y {node} {
    global bus_gap trim_y trim_pitch_y
    set gap [dict get $bus_gap $node]
    if {$gap == 0} {
        return [expr {$trim_y - 1.8}]
    }
    return [expr {$trim_y + ($gap - 1) * $trim_pitch_y + 1.8}]
}
set bus_start {}

for {set column 0} {$column < $trim_count} {incr column} {
    set kind [lindex $trim_columns $column]
    set x [expr {$trim_x + $column * $trim_pitch_x}]
    for {set row 0} {$row < 8} {incr row} {
        set y [expr {$trim_y + $row * $trim_pitch_y}]
        place integrator_core_cap_trim $x $y
        set node [trim_node $kind $row]

        # shorted dummy
        if {[string match dummy* $node]} {
            shape m4 [expr {$x + 0.075}] [expr {$y - 0.4}] [expr {$x + 1.43}] [expr {$y + 0.4}]
        }

        if {$row < 7} {
            # output link
            shape m4 [expr {$x + 1.43}] [expr {$y + 1.14}] [expr {$x + 1.91}] [expr {$y + $trim_pitch_y - 1.14}]

            # node link
            if {![string match dummy* $node] && [trim_node $kind [expr {$row + 1}]] eq $node} {
                shape m4 [expr {$x - 1.0}] [expr {$y + 0.805}] [expr {$x - 0.46}] [expr {$y + $trim_pitch_y - 0.805}]
            }
        }

        # node to its bus, from the gap above this row
        if {![string match dummy* $node] && [dict get $bus_gap $node] == $row + 1} {
            set pad_low [expr {$y + 1.21}]
            shape m4 [expr {$x - 1.32}] [expr {$y + 0.805}] [expr {$x - 0.14}] $pad_low
            shape via4 [expr {$x - 1.32}] $pad_low [expr {$x - 0.14}] [expr {$pad_low + 1.18}]
            if {![dict exists $bus_start $node]} {
                dict set bus_start $node [expr {$x - 1.53}]
            }
        }
        if {![string match dummy* $node] && [dict get $bus_gap $node] == 0 && $row == 0} {
            set pad_high [expr {$y - 1.21}]
            shape m4 [expr {$x - 1.32}] $pad_high [expr {$x - 0.14}] [expr {$y - 0.805}]
            shape via4 [expr {$x - 1.32}] [expr {$pad_high - 1.18}] [expr {$x - 0.14}] $pad_high
            if {![dict exists $bus_start $node]} {
                dict set bus_start $node [expr {$x - 1.53}]
            }
        }
    }

    # output to its bus
    set top_row_y [expr {$trim_y + 7 * $trim_pitch_y}]
    if {$kind in {dummy_a a}} {
        shape m4 [expr {$x + 1.43}] [expr {$top_row_y + 1.14}] [expr {$x + 1.91}] $out_bus_high
    } else {
        shape m4 [expr {$x + 1.43}] [expr {2 * $centre_y - $out_bus_high}] [expr {$x + 1.91}] [expr {$trim_y - 1.14}]
    }
}

set trim_right [expr {$trim_x + ($trim_count - 1) * $trim_pitch_x + 3.0}]

# TRIM SWITCHES
# One row to the right of the trim array. Each switch takes its node from the
# left on metal 2 and gives its summing node to the right on metal 3. Bit 4
# comes first on the lowest bus, so no other riser passes under its bus nor
# its riser under another bus. A's riser passes under the off banks' buses.
set switch_y 6.0
set switch_list {
    b16 4    trim4 b
    a   4    vdd   a
    b8  2    trim3 b
    b4  1    trim2 b
    b2  0.5  trim1 b
    b1  0.42 trim0 b
}
set switch_x [expr {$trim_right + 12.0}]
set rail_low 0.6
set rail_high 1.4

foreach {node width gate side} $switch_list {
    set x $switch_x
    set y $switch_y
    set half [expr {$width / 2.0}]
    place integrator_core_switch_[string map {. p} $width] $x $y

    # node, down from its bus
    set node_y [bus_y $node]
    shape m5 [dict get $bus_start $node] [expr {$node_y - 0.8}] [expr {$x - 2.8}] [expr {$node_y + 0.8}]
    shape via4 [expr {$x - 4.19}] [expr {$node_y - 0.59}] [expr {$x - 3.01}] [expr {$node_y + 0.59}]
    shape m4 [expr {$x - 3.9}] [expr {$y - 0.3}] [expr {$x - 3.3}] [expr {$node_y - 0.59}]
    shape via3 [expr {$x - 3.8}] [expr {$y - 0.2}] [expr {$x - 3.4}] [expr {$y + 0.2}]
    shape m3 [expr {$x - 3.85}] [expr {$y - 0.25}] [expr {$x - 2.55}] [expr {$y + 0.25}]
    shape via2 [expr {$x - 2.95}] [expr {$y - 0.15}] [expr {$x - 2.65}] [expr {$y + 0.15}]
    shape m2 [expr {$x - 3.0}] [expr {$y - 0.18}] [expr {$x - 0.14}] [expr {$y + 0.18}]
    shape via1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x - 0.14}] [expr {$y + 0.13}]

    # summing node
    shape via1 [expr {$x + 0.14}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
    shape m2 [expr {$x + 0.14}] [expr {$y - 0.18}] [expr {$x + 3.0}] [expr {$y + 0.18}]
    shape via2 [expr {$x + 2.65}] [expr {$y - 0.15}] [expr {$x + 2.95}] [expr {$y + 0.15}]
    if {$side eq "a"} {
        set bus_low $far_bus_low
        shape m3 [expr {$x + 2.55}] [expr {$y - 0.25}] [expr {$x + 3.05}] [expr {$bus_low - 1.0}]
        shape via3 [expr {$x + 2.6}] [expr {$bus_low - 1.4}] [expr {$x + 3.0}] [expr {$bus_low - 1.0}]
        shape m4 [expr {$x + 2.21}] [expr {$bus_low - 1.45}] [expr {$x + 3.39}] [expr {$bus_low + 0.41}]
        shape via4 [expr {$x + 2.21}] [expr {$bus_low + 0.41}] [expr {$x + 3.39}] [expr {$bus_low + 1.59}]
    } else {
        set bus_low [expr {2 * $centre_y - $far_bus_low - 2.0}]
        shape m3 [expr {$x + 2.55}] [expr {$bus_low + 3.0}] [expr {$x + 3.05}] [expr {$y + 0.25}]
        shape via3 [expr {$x + 2.6}] [expr {$bus_low + 3.0}] [expr {$x + 3.0}] [expr {$bus_low + 3.4}]
        shape m4 [expr {$x + 2.21}] [expr {$bus_low + 1.59}] [expr {$x + 3.39}] [expr {$bus_low + 3.45}]
        shape via4 [expr {$x + 2.21}] [expr {$bus_low + 0.41}] [expr {$x + 3.39}] [expr {$bus_low + 1.59}]
    }

    # gate, up to its port
    shape m1 [expr {$x - 0.145}] [expr {$y + $half + 0.16}] [expr {$x + 0.145}] [expr {$y + $half + 2.0}]
    port $gate m1 [expr {$x - 0.3}] [expr {$y + $half + 1.4}] [expr {$x + 0.3}] [expr {$y + $half + 2.0}]

    # The lower gate contact is unused, and alone its metal is below the minimum area.
    shape m1 [expr {$x - 0.4}] [expr {$y - $half - 0.39}] [expr {$x + 0.4}] [expr {$y - $half - 0.16}]

    # guard ring to the vss rail
    shape mcon [expr {$x - 0.3}] [expr {$y - $half - 0.87}] [expr {$x + 0.3}] [expr {$y - $half - 0.7}]
    shape m1 [expr {$x - 0.3}] $rail_low [expr {$x + 0.3}] [expr {$y - $half - 0.7}]

    set switch_x [expr {$switch_x + 9.0}]
}
set switch_right [expr {$switch_x - 9.0 + 3.6}]

# BUSES
# Past the main array each summing bus steps over its output bus, so the trim
# columns' output strips reach their bus without crossing it.
set bus_left 13.0
set jog_x 140.0
set image_left [lindex [image $bus_left 0 [expr {$jog_x + 2.0}] 0] 0]
shape m5 $bus_left $sum_bus_low [expr {$jog_x + 2.0}] $sum_bus_high
shape m5 $jog_x $sum_bus_low [expr {$jog_x + 2.0}] [expr {$far_bus_low + 2.0}]
shape m5 $jog_x $far_bus_low $switch_right [expr {$far_bus_low + 2.0}]
shape m5 $image_left [expr {2 * $centre_y - $sum_bus_high}] [expr {$jog_x + 2.0}] [expr {2 * $centre_y - $sum_bus_low}]
shape m5 $jog_x [expr {2 * $centre_y - $far_bus_low - 2.0}] [expr {$jog_x + 2.0}] [expr {2 * $centre_y - $sum_bus_low}]
shape m5 $jog_x [expr {2 * $centre_y - $far_bus_low - 2.0}] $switch_right [expr {2 * $centre_y - $far_bus_low}]
shape m4 $bus_left $out_bus_low $trim_right $out_bus_high
shape m4 $bus_left [expr {2 * $centre_y - $out_bus_high}] $trim_right [expr {2 * $centre_y - $out_bus_low}]

# INPUT RESISTORS
# Four strips, dummy R_A R_B dummy, below the array. Strip centres are at
# -9.315, -3.105, 3.105 and 9.315 um from the cell's centre, heads at +-9.2 um.
set resistor_x 40.0
set resistor_y -30.0
place integrator_core_resistors $resistor_x $resistor_y

# dummy strips, both heads on the guard ring
foreach side {-1 1} {
    set inner [expr {$resistor_x + $side * 12.10}]
    set outer [expr {$resistor_x + $side * 12.89}]
    shape m1 [expr {min($inner, $outer)}] -46.0 [expr {max($inner, $outer)}] [expr {$resistor_y + 10.22}]
    set ring [expr {$resistor_x + $side * 12.745}]
    shape mcon [expr {$ring - 0.085}] [expr {$resistor_y - 5.0}] [expr {$ring + 0.085}] [expr {$resistor_y + 5.0}]
}

# both top heads form the input
shape m1 [expr {$resistor_x - 0.3}] [expr {$resistor_y + 8.5}] [expr {$resistor_x + 0.3}] [expr {$resistor_y + 9.9}]
port in m1 [expr {$resistor_x - 2.0}] [expr {$resistor_y + 8.5}] [expr {$resistor_x + 2.0}] [expr {$resistor_y + 9.9}]
port x_a m1 [expr {$resistor_x - 4.0}] [expr {$resistor_y - 9.9}] [expr {$resistor_x - 2.2}] [expr {$resistor_y - 8.5}]
port x_b m1 [expr {$resistor_x + 2.2}] [expr {$resistor_y - 9.9}] [expr {$resistor_x + 4.0}] [expr {$resistor_y - 8.5}]

# VSS
# One metal 1 rail under the resistors joins their guard ring, the dummy ring
# of the array and the switches' guard rings.
port vss m1 -12.6 -46.0 [expr {$switch_right + 2.0}] -44.5
shape m1 196.0 $rail_low [expr {$switch_right + 2.0}] $rail_high
shape m1 $switch_right -46.0 [expr {$switch_right + 2.0}] $rail_high

# dummy ring down to the rail
shape m4 -10.6 -1.0 -6.43 1.0
shape via3 -10.5 -0.2 -10.1 0.2
shape m3 -11.6 -0.3 -10.0 0.3
shape via2 -11.5 -0.15 -11.2 0.15
shape m2 -12.6 -0.2 -11.1 0.2
shape via1 -12.5 -0.13 -12.24 0.13
shape m1 -12.6 -46.0 -12.1 0.2

# PORTS
port sum_a m5 $bus_left $sum_bus_low [expr {$bus_left + 2.0}] $sum_bus_high
port sum_b m5 $bus_left [expr {2 * $centre_y - $sum_bus_high}] [expr {$bus_left + 2.0}] [expr {2 * $centre_y - $sum_bus_low}]
port out_a m4 $bus_left $out_bus_low [expr {$bus_left + 2.0}] $out_bus_high
port out_b m4 $bus_left [expr {2 * $centre_y - $out_bus_high}] [expr {$bus_left + 2.0}] [expr {2 * $centre_y - $out_bus_low}]

# SAVE
select top cell
puts "integrator_core bounding box [box values]"
writeall force integrator_core integrator_core_cap_main integrator_core_cap_trim integrator_core_resistors {*}[lmap width $switch_widths {string cat integrator_core_switch_ [string map {. p} $width]}]
gds write ../gds/integrator_core.gds

# DRC
# After the GDS, which otherwise loses the resistor's marker layer.
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "integrator_core Magic DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
}
quit -noprompt
