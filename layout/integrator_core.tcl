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
# Each generator draws at the origin of an empty cell. Every matched device
# has one cell for each role (A, B, a trim bit or dummy), all drawn alike, so
# that measure/centroids.py finds each role's devices in the GDS by name.
proc device_cell {name draw parameters} {
    load $name
    box values 0 0 0 0
    $draw $parameters
}

set main_unit [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]
foreach role {a b dummy} {
    device_cell integrator_core_cap_$role sky130::sky130_fd_pr__cap_mim_m3_1_draw $main_unit
}
set trim_unit [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
set trim_roles {a b16 b8 b4 b2 b1 dummy}
foreach role $trim_roles {
    device_cell integrator_core_trim_$role sky130::sky130_fd_pr__cap_mim_m3_1_draw $trim_unit
}

# Each strip is drawn alone and the six share one guard ring, which is the
# generator's ring of six strips with the strips erased.
set strip_length 7.56
set strip [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] [list l $strip_length guard 0]]
foreach role {a b dummy} {
    device_cell integrator_core_res_$role sky130::sky130_fd_pr__res_high_po_5p73_draw $strip
}
device_cell integrator_core_res_ring sky130::sky130_fd_pr__res_high_po_5p73_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] [list l $strip_length nx 6]]
set_box -18.8 -6.2 18.8 6.2
foreach layer {ppolyres xpolycontact viali metal1} {
    erase $layer
}

set switch_widths {0.42 0.5 1 2 4}
foreach width $switch_widths {
    device_cell integrator_core_switch_[string map {. p} $width] sky130::sky130_fd_pr__nfet_01v8_draw \
        [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $width l 0.15]]
}

load integrator_core
box values 0 0 0 0

# MAIN ARRAY
# Ten columns by six rows of 11 x 11 um units. The outer ring is dummies.
# Columns 1 to 8 are A B B A B A A B, and every B shape is drawn as the image
# of an A shape under a half turn, with B's units turned, so both capacitors
# see the same neighbours and the same wiring parasitics. A unit's dielectric
# lies 0.73 um left of its origin, so the half turn is taken about a point
# 0.73 um left of the grid's centre and each turned unit sits 1.46 um left of
# its grid place; A and B then share one centroid exactly.
# The column pitch leaves 1.74 um between plates where a turned unit follows
# a plain one.
set pitch_x 16.06
set pitch_y 12.6
set centre_x [expr {4.5 * $pitch_x - 0.73}]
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
        if {$column in {0 9} || $row in {0 5}} {
            set role dummy
            set turned [expr {$column >= 5}]
        } else {
            set role [expr {$column in {2 3 5 8} ? "b" : "a"}]
            set turned [expr {$role eq "b"}]
        }
        if {$turned} {
            place integrator_core_cap_$role [expr {$x - 1.46}] $y 180
        } else {
            place integrator_core_cap_$role $x $y
        }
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
set ring_right [expr {2 * $centre_x + 6.43}]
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
# Eight columns of ten 2 x 2 um units beside the main array. The first and
# last rows and columns are dummies on vss. B's 16-unit bit and A's fixed 16
# units are B16 A A B16 in the middle columns. The 8-, 4- and 2-unit bits are
# split between two mixed columns, one on each side, and the right one is the
# left one turned by a half turn, so each of those bits has its centroid at
# the array's centre; the 1-unit bit sits in the left column next to the
# centre row, and its place in the right column is a spare unit shorted on
# out_b. The right mixed column's units are mirrored and moved 1.46 um left,
# so that their top plates face the dummy column, where their node lines run,
# and their dielectric stays in line with the others.
set trim_x 164.0
set trim_y 35.0
set trim_pitch_x 9.0
set trim_pitch_y 4.0
set trim_columns {dummy left b16 a a b16 right dummy}
set trim_count [llength $trim_columns]
set trim_rows 10

# nodes of the mixed columns, first active row first
set left_rows {b4 b4 b2 b1 b8 b8 b8 b8}
set right_rows [lmap node [lreverse $left_rows] {expr {$node eq "b1" ? "spare" : $node}}]

proc column_x {column} {
    global trim_x trim_pitch_x
    return [expr {$trim_x + $column * $trim_pitch_x}]
}

proc row_y {row} {
    global trim_y trim_pitch_y
    return [expr {$trim_y + $row * $trim_pitch_y}]
}

proc trim_node {column row} {
    global trim_columns trim_rows left_rows right_rows
    set kind [lindex $trim_columns $column]
    if {$kind eq "dummy" || $row == 0 || $row == $trim_rows - 1} {
        return dummy
    }
    switch $kind {
        left {return [lindex $left_rows [expr {$row - 1}]]}
        right {return [lindex $right_rows [expr {$row - 1}]]}
        default {return $kind}
    }
}

# In a trim unit the top plate's metal 4 spans x -1.535 to 0.075 and y
# +-0.805, the contact strip x 1.43 to 1.91 and y +-1.14, the bottom plate
# x +-1.93 and y +-1.2. Positions below are of the top plate, the same for
# mirrored units; a mirrored unit's strip lies at x -3.37 to -2.89.
proc mirrored {column row} {
    global trim_columns trim_rows
    return [expr {[lindex $trim_columns $column] eq "right" && $row > 0 && $row < $trim_rows - 1}]
}

proc strip_left {column row} {
    set x [column_x $column]
    return [expr {[mirrored $column $row] ? $x - 3.37 : $x + 1.43}]
}

for {set column 0} {$column < $trim_count} {incr column} {
    set x [column_x $column]
    for {set row 0} {$row < $trim_rows} {incr row} {
        set y [row_y $row]
        set node [trim_node $column $row]
        set cell integrator_core_trim_[expr {$node eq "spare" ? "dummy" : $node}]
        if {[mirrored $column $row]} {
            place $cell [expr {$x - 1.46}] $y h
        } else {
            place $cell $x $y
        }

        # shorted dummy
        if {$node in {dummy spare}} {
            if {[mirrored $column $row]} {
                shape m4 [expr {$x - 2.89}] [expr {$y - 0.4}] [expr {$x - 1.535}] [expr {$y + 0.4}]
            } else {
                shape m4 [expr {$x + 0.075}] [expr {$y - 0.4}] [expr {$x + 1.43}] [expr {$y + 0.4}]
            }
        }

        if {$row == $trim_rows - 1} {
            continue
        }
        set next [trim_node $column [expr {$row + 1}]]

        # dummy column links on the bottom plates
        if {$node eq "dummy" && $next eq "dummy"} {
            shape m3 [expr {$x - 0.5}] [expr {$y + 1.2}] [expr {$x + 0.5}] [expr {$y + $trim_pitch_y - 1.2}]
        }

        # output link
        if {$node ne "dummy" && $next ne "dummy"} {
            set strip [strip_left $column $row]
            shape m4 $strip [expr {$y + 1.14}] [expr {$strip + 0.48}] [expr {$y + $trim_pitch_y - 1.14}]
        }

        # node link
        if {$node ni {dummy spare} && $next eq $node} {
            shape m4 [expr {$x - 1.0}] [expr {$y + 0.805}] [expr {$x - 0.46}] [expr {$y + $trim_pitch_y - 0.805}]
        }
    }
}

# dummy rows on the bottom plates
set trim_left [expr {[column_x 0] - 1.93}]
set trim_right [expr {[column_x [expr {$trim_count - 1}]] + 1.93}]
foreach row [list 0 [expr {$trim_rows - 1}]] {
    set y [row_y $row]
    shape m3 $trim_left [expr {$y - 0.3}] $trim_right [expr {$y + 0.3}]
}

# dummy ring down to the vss rail
set y [row_y 0]
set x [expr {$trim_left - 2.6}]
shape m3 [expr {$x - 0.1}] [expr {$y - 0.3}] $trim_left [expr {$y + 0.3}]
shape via2 [expr {$x + 0.1}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
shape m2 [expr {$x - 1.1}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
shape via1 [expr {$x - 1.0}] [expr {$y - 0.13}] [expr {$x - 0.74}] [expr {$y + 0.13}]
set vss_drop_x [expr {$x - 1.1}]
shape m1 $vss_drop_x 0.6 [expr {$x - 0.6}] [expr {$y + 0.2}]

# vss shields
# Between the B16 and A columns, where a column's top plates would face the
# other side's output strip. Of B16's two columns and of A's, one faces an
# output strip of its own side and the other a shield.
foreach column {2 4} {
    set x [expr {[column_x $column] + 4.44}]
    shape m4 $x [expr {[row_y 0] - 0.3}] [expr {$x + 0.5}] [expr {[row_y [expr {$trim_rows - 1}]] + 0.3}]
    foreach row [list 0 [expr {$trim_rows - 1}]] {
        set y [row_y $row]
        shape via3 [expr {$x + 0.05}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
    }
}

# outputs
# B's columns go down to out_b and A's up to out_a, each beside the dummy of
# its end row. No output of one side passes the other side's nodes. The right
# mixed column joins the B16 column beside it, so B16's bus crosses as many
# outputs of its own side as A's bus does.
set first_row_y [row_y 1]
set last_active_y [row_y [expr {$trim_rows - 2}]]
set out_b_top [expr {2 * $centre_y - $out_bus_low}]
for {set column 0} {$column < $trim_count} {incr column} {
    set kind [lindex $trim_columns $column]
    set x [column_x $column]
    switch $kind {
        right {
            shape m4 [expr {$x - 3.37}] [expr {$first_row_y - 1.62}] [expr {$x - 2.89}] [expr {$first_row_y - 1.14}]
            shape m4 [expr {$x - 6.75}] [expr {$first_row_y - 1.62}] [expr {$x - 2.89}] [expr {$first_row_y - 1.14}]
        }
        left - b16 {
            shape m4 [expr {$x + 1.43}] [expr {$first_row_y - 1.62}] [expr {$x + 1.91}] [expr {$first_row_y - 1.14}]
            shape m4 [expr {$x + 1.43}] [expr {$first_row_y - 1.62}] [expr {$x + 2.75}] [expr {$first_row_y - 1.14}]
            shape m4 [expr {$x + 2.25}] $out_b_top [expr {$x + 2.75}] [expr {$first_row_y - 1.14}]
        }
        a {
            shape m4 [expr {$x + 1.43}] [expr {$last_active_y + 1.14}] [expr {$x + 2.75}] [expr {$last_active_y + 1.62}]
            shape m4 [expr {$x + 2.25}] [expr {$last_active_y + 1.14}] [expr {$x + 2.75}] $out_bus_low
        }
    }
}

# NODE BUSES
# B16's bus runs over the bottom dummy row and A's over the top one, so each
# has vss plates under it and crosses only its own side's outputs. The mixed
# columns' nodes run down in node lines beside their columns, in the gap on
# the side of the top plates, to buses under the array. In each column the
# highest group has the outermost line, so no tap crosses another node's
# line. In the left column it also has the lowest bus, so no bus crosses a
# line of that column; the right column's lines cross the buses above their
# own.
# Two nodes never run side by side: vss lines part the node lines in each gap
# and the buses under the array, B16's included. An off bank's node beside
# another node would pass B's current from out_b into sum_b when that node is
# on, and a neighbour's step would be added to the bit's own.
set bus_height [dict create a [row_y [expr {$trim_rows - 1}]] b16 [row_y 0]]

# buses below B16's, the left column's groups from the lowest up
set bus_shields {}
set upper b16
foreach node {b4 b2 b1 b8} {
    set y [dict get $bus_height $upper]
    lappend bus_shields [list [expr {$y - 3.2}] $upper $node]
    dict set bus_height $node [expr {$y - 6.4}]
    set upper $node
}
set bus_start {}

proc bus_from {node x} {
    global bus_start
    if {![dict exists $bus_start $node] || $x < [dict get $bus_start $node]} {
        dict set bus_start $node $x
    }
}

# B16 and A taps, through the gap next to their dummy row
foreach column {2 3 4 5} {
    set x [column_x $column]
    set node [lindex $trim_columns $column]
    set bus [dict get $bus_height $node]
    if {$node eq "b16"} {
        set pad_high [expr {$first_row_y - 1.21}]
        shape m4 [expr {$x - 1.32}] $pad_high [expr {$x - 0.14}] [expr {$first_row_y - 0.805}]
        shape via4 [expr {$x - 1.32}] [expr {$pad_high - 1.18}] [expr {$x - 0.14}] $pad_high
        shape m5 [expr {$x - 1.53}] [expr {$bus - 0.8}] [expr {$x + 0.07}] [expr {$pad_high + 0.12}]
    } else {
        set pad_low [expr {$last_active_y + 1.21}]
        shape m4 [expr {$x - 1.32}] [expr {$last_active_y + 0.805}] [expr {$x - 0.14}] $pad_low
        shape via4 [expr {$x - 1.32}] $pad_low [expr {$x - 0.14}] [expr {$pad_low + 1.18}]
        shape m5 [expr {$x - 1.53}] [expr {$pad_low - 0.12}] [expr {$x + 0.07}] [expr {$bus + 0.8}]
    }
    bus_from $node [expr {$x - 1.53}]
}

# mixed columns' taps, node lines and their shields
# Each group taps from its lowest row. The left column's lines lie left of
# its top plates, the mirrored right column's right of them, 1.4 um apart
# with a vss line between each two. A shield runs from the lower of its two
# taps to above the pad of the line that ends first, and takes vss from the
# bottom dummy row.
foreach {column side rows} [list 1 -1 $left_rows 6 1 $right_rows] {
    set x [column_x $column]
    set groups {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set node [lindex $rows $index]
        if {$node ne "spare" && ![dict exists $groups $node]} {
            dict set groups $node [row_y [expr {$index + 1}]]
        }
    }
    # lowest group nearest the column
    set order [lsort -real -stride 2 -index 1 $groups]
    set line 0
    set previous {}
    foreach {node tap_y} $order {
        set bus [dict get $bus_height $node]
        if {$side < 0} {
            set line_x [expr {$x - 2.035 - 1.4 * $line}]
            set plate_x [expr {$x - 1.535}]
        } else {
            set line_x [expr {$x + 2.61 + 1.4 * $line}]
            set plate_x [expr {$x + 0.075}]
        }
        shape m4 [expr {min($line_x, $plate_x)}] [expr {$tap_y - 0.2}] [expr {max($line_x, $plate_x)}] [expr {$tap_y + 0.2}]
        shape m4 [expr {$line_x - 0.2}] [expr {$bus + 0.59}] [expr {$line_x + 0.2}] [expr {$tap_y + 0.2}]
        shape via4 [expr {$line_x - 0.59}] [expr {$bus - 0.59}] [expr {$line_x + 0.59}] [expr {$bus + 0.59}]
        bus_from $node [expr {$line_x - 0.8}]

        # shield between this line and the one nearer the column
        if {$previous ne ""} {
            lassign $previous previous_x previous_tap previous_bus
            set shield_x [expr {($line_x + $previous_x) / 2.0}]
            set low [expr {max($bus, $previous_bus) + 0.89}]
            shape m4 [expr {$shield_x - 0.15}] $low [expr {$shield_x + 0.15}] [expr {$previous_tap + 0.2}]
            shape via3 [expr {$shield_x - 0.16}] [expr {[row_y 0] - 0.16}] [expr {$shield_x + 0.16}] [expr {[row_y 0] + 0.16}]
        }
        set previous [list $line_x $tap_y $bus]
        incr line
    }
}

# TRIM SWITCHES
# One row to the right of the trim array. Each switch takes its node from the
# left on metal 2 and gives its summing node to the right on metal 3. The
# switches stand in the order of their buses' heights, lowest first, so no
# riser passes under another node's bus. A's comes last and its riser comes
# down from the top, clear of B's buses.
set switch_y 6.0
set switch_list {
    b8  2    trim3 b
    b1  0.42 trim0 b
    b2  0.5  trim1 b
    b4  1    trim2 b
    b16 4    trim4 b
    a   4    vdd   a
}
set switch_x [expr {$trim_right + 12.0}]
set switch_at {}
set rail_low 0.6
set rail_high 1.4

foreach {node width gate side} $switch_list {
    set x $switch_x
    set y $switch_y
    set half [expr {$width / 2.0}]
    place integrator_core_switch_[string map {. p} $width] $x $y

    # node, from its bus
    set node_y [dict get $bus_height $node]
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

    dict set switch_at $node $x
    set switch_x [expr {$switch_x + 9.0}]
}
set switch_right [expr {$switch_x - 9.0 + 3.6}]

# bus shields
# Each runs beside the lower of its two buses, from the upper one's start to
# the lower one's switch, and goes down to the vss rail there.
foreach shield $bus_shields {
    lassign $shield y upper lower
    set left [expr {[dict get $bus_start $upper] - 0.5}]
    set right [expr {[dict get $switch_at $lower] - 4.6}]
    shape m5 $left [expr {$y - 0.8}] $right [expr {$y + 0.8}]
    shape via4 [expr {$right - 1.3}] [expr {$y - 0.59}] [expr {$right - 0.12}] [expr {$y + 0.59}]
    shape via3 [expr {$right - 1.0}] [expr {$y - 0.2}] [expr {$right - 0.6}] [expr {$y + 0.2}]
    shape m3 [expr {$right - 1.45}] [expr {$y - 0.25}] [expr {$right - 0.55}] [expr {$y + 0.25}]
    shape via2 [expr {$right - 1.4}] [expr {$y - 0.15}] [expr {$right - 1.1}] [expr {$y + 0.15}]
    shape m2 [expr {$right - 1.95}] [expr {$y - 0.2}] [expr {$right - 1.05}] [expr {$y + 0.2}]
    shape via1 [expr {$right - 1.9}] [expr {$y - 0.13}] [expr {$right - 1.64}] [expr {$y + 0.13}]
    shape m1 [expr {$right - 1.95}] $rail_low [expr {$right - 1.59}] [expr {$y + 0.2}]
}

# SUMMING AND OUTPUT BUSES
# Past the main array each summing bus steps over its output bus, so the trim
# columns' output strips reach their bus without crossing it.
set bus_left 13.0
set jog_x [expr {$ring_right + 2.5}]
set pin_x -17.0
shape m5 $pin_x $sum_bus_low [expr {$jog_x + 2.0}] $sum_bus_high
shape m5 $jog_x $sum_bus_low [expr {$jog_x + 2.0}] [expr {$far_bus_low + 2.0}]
shape m5 $jog_x $far_bus_low $switch_right [expr {$far_bus_low + 2.0}]
shape m5 $pin_x [expr {2 * $centre_y - $sum_bus_high}] [expr {$jog_x + 2.0}] [expr {2 * $centre_y - $sum_bus_low}]
shape m5 $jog_x [expr {2 * $centre_y - $far_bus_low - 2.0}] [expr {$jog_x + 2.0}] [expr {2 * $centre_y - $sum_bus_low}]
shape m5 $jog_x [expr {2 * $centre_y - $far_bus_low - 2.0}] $switch_right [expr {2 * $centre_y - $far_bus_low}]
shape m4 $bus_left $out_bus_low $trim_right $out_bus_high
shape m4 $bus_left [expr {2 * $centre_y - $out_bus_high}] $trim_right [expr {2 * $centre_y - $out_bus_low}]

# summing pins
# Both summing buses come down the left edge to pins at mirror places about
# the array's middle row, so the routes to the two amplifiers are equal.
shape m5 $pin_x [expr {$centre_y + 0.8}] [expr {$pin_x + 2.0}] $sum_bus_high
shape m5 $pin_x [expr {2 * $centre_y - $sum_bus_high}] [expr {$pin_x + 2.0}] [expr {$centre_y - 0.8}]

# INPUT RESISTORS
# Six strips below the array: dummy, A, B, B, A, dummy. Each resistor is its
# two strips in series, so both have their centroid at the middle strip gap.
# Strip centres are 6.21 um apart, heads' metal spans y +-3.755 to +-5.8.
set resistor_x 40.0
set resistor_y -28.0
set strip_pitch 6.21
set strip_roles {dummy a b b a dummy}
place integrator_core_res_ring $resistor_x $resistor_y
for {set index 0} {$index < 6} {incr index} {
    set x [expr {$resistor_x + ($index - 2.5) * $strip_pitch}]
    place integrator_core_res_[lindex $strip_roles $index] $x $resistor_y
}
set head_low [expr {$resistor_y - 5.8}]
set head_high [expr {$resistor_y - 3.755}]

# dummy strips, both heads on the guard ring
foreach side {-1 1} {
    set inner [expr {$resistor_x + $side * 18.31}]
    set outer [expr {$resistor_x + $side * 19.10}]
    shape m1 [expr {min($inner, $outer)}] -46.0 [expr {max($inner, $outer)}] [expr {$resistor_y + 5.86}]
    set ring [expr {$resistor_x + $side * 18.955}]
    shape mcon [expr {$ring - 0.085}] [expr {$resistor_y - 4.0}] [expr {$ring + 0.085}] [expr {$resistor_y + 4.0}]
}

# series links
# B's two strips are neighbours and join across their bottom heads. A's join
# under them through a bar of metal 1 and metal 2 in parallel, so that its
# wire resistance stays near that of B's path through the heads, about
# 0.3 Ohm each by hand; the capacitance-only extraction sees neither.
shape m1 [expr {$resistor_x - 0.3}] $head_low [expr {$resistor_x + 0.3}] $head_high
foreach side {-1 1} {
    set inner [expr {$resistor_x + $side * 6.47}]
    set outer [expr {$resistor_x + $side * 12.16}]
    shape m1 [expr {min($inner, $outer)}] [expr {$resistor_y - 10.0}] [expr {max($inner, $outer)}] $head_high
    set inner [expr {$resistor_x + $side * 6.7}]
    set outer [expr {$resistor_x + $side * 11.9}]
    shape via1 [expr {min($inner, $outer)}] [expr {$resistor_y - 9.8}] [expr {max($inner, $outer)}] [expr {$resistor_y - 6.4}]
}
shape m1 [expr {$resistor_x - 12.16}] [expr {$resistor_y - 10.0}] [expr {$resistor_x + 12.16}] [expr {$resistor_y - 6.1}]
shape m2 [expr {$resistor_x - 12.16}] [expr {$resistor_y - 10.0}] [expr {$resistor_x + 12.16}] [expr {$resistor_y - 6.1}]

# The input joins the top heads of A's left strip and B's left strip at the
# middle of the gap between them, so both take the same path from the pin.
set in_x [expr {$resistor_x - 6.21}]
port in m1 [expr {$in_x - 0.8}] [expr {$resistor_y + 3.9}] [expr {$in_x + 0.8}] [expr {$resistor_y + 5.6}]
set x_b [expr {$resistor_x + 3.105}]
port x_b m1 [expr {$x_b - 0.8}] [expr {$resistor_y + 3.9}] [expr {$x_b + 0.8}] [expr {$resistor_y + 5.6}]
set x_a [expr {$resistor_x + 9.315}]
port x_a m1 [expr {$x_a - 0.8}] [expr {$resistor_y + 3.9}] [expr {$x_a + 0.8}] [expr {$resistor_y + 5.6}]

# VSS
# One metal 1 rail under the resistors joins their guard ring, the dummy ring
# of the main array, and a second rail under the trim array and its switches
# that takes the trim array's dummies and the switches' guard rings.
port vss m1 -12.6 -46.0 [expr {$switch_right + 2.0}] -44.5
shape m1 $vss_drop_x $rail_low [expr {$switch_right + 2.0}] $rail_high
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
port sum_a m5 $pin_x [expr {$centre_y + 0.8}] [expr {$pin_x + 2.0}] [expr {$centre_y + 2.8}]
port sum_b m5 $pin_x [expr {$centre_y - 2.8}] [expr {$pin_x + 2.0}] [expr {$centre_y - 0.8}]
port out_a m4 $bus_left $out_bus_low [expr {$bus_left + 2.0}] $out_bus_high
port out_b m4 $bus_left [expr {2 * $centre_y - $out_bus_high}] [expr {$bus_left + 2.0}] [expr {2 * $centre_y - $out_bus_low}]

# SAVE
select top cell
puts "integrator_core bounding box [box values]"
set cells [list integrator_core integrator_core_res_ring]
foreach role {a b dummy} {
    lappend cells integrator_core_cap_$role integrator_core_res_$role
}
foreach role $trim_roles {
    lappend cells integrator_core_trim_$role
}
foreach width $switch_widths {
    lappend cells integrator_core_switch_[string map {. p} $width]
}
writeall force {*}$cells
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
