# Each device row is one generator cell placed by its centre. The generator
# leaves gates and strips unwired, so the metal below joins them.

# FRESH START
# Only this cell's files go, because other cells share build/mag.
foreach old [glob -nocomplain build/mag/ota.mag build/mag/ota_*.mag] {
    file delete $old
}
load ota
box values 0 0 0 0

# DRAWING HELPERS
# Coordinates are in um and stay on the 5 nm grid.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc via1 {x y} { via via1 $x $y 0.13 }
proc via2 {x y} { via via2 $x $y 0.14 }
proc via3 {x y} { via via3 $x $y 0.16 }

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# DEVICE ROWS
# A row is one generator cell of nf fingers on a shared diffusion. Strip k
# (0 to nf) and gate j (0 to nf - 1) sit at a fixed pitch of l + 0.29 um.
# Gate contacts sit w/2 + 0.32 um (PMOS) or w/2 + 0.275 um (NMOS) from the
# centre, above and below; at l = 0.25 they alternate, odd gates on top.
proc mos_cell {name device w l nf} {
    set made [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0]
    cellname rename $made $name
    return $name
}

proc place {instance cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}

proc row {instance cell xc yc nf w l contact} {
    place $instance $cell $xc $yc
    set ::rows($instance) [dict create xc $xc yc $yc nf $nf w $w l $l \
        pitch [expr {$l + 0.29}] contact [expr {$w / 2.0 + $contact}]]
}

proc field {instance key} {
    return [dict get $::rows($instance) $key]
}

proc strip_x {instance k} {
    expr {[field $instance xc] + ($k - [field $instance nf] / 2.0) * [field $instance pitch]}
}

proc gate_x {instance j} {
    expr {[field $instance xc] + ($j + 0.5 - [field $instance nf] / 2.0) * [field $instance pitch]}
}

# y of the top (1) or bottom (-1) gate contacts
proc contact_y {instance side} {
    expr {[field $instance yc] + $side * [field $instance contact]}
}

# half width of a gate contact's metal
proc contact_half {instance} {
    set l [field $instance l]
    expr {$l < 0.26 ? 0.145 : ($l - 0.16) / 2.0 + 0.06}
}

# A strap is an m2 bus across a row with a via on each listed strip.
proc strap {instance offset strips x1 x2 {width 0.4}} {
    set y [expr {[field $instance yc] + $offset}]
    hwire m2 $y $x1 $x2 $width
    foreach k $strips {
        via1 [strip_x $instance $k] $y
    }
    return $y
}

# m1 joining the gate contacts from gate first to gate last on one side
proc gate_line {instance side first last {x1 {}} {x2 {}}} {
    set half [contact_half $instance]
    set y [contact_y $instance $side]
    if {$x1 eq {}} { set x1 [expr {[gate_x $instance $first] - $half}] }
    if {$x2 eq {}} { set x2 [expr {[gate_x $instance $last] + $half}] }
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# m1 from strip k up (side 1) or down (-1) into gate j's contact
proc tie {instance k j side} {
    set half [contact_half $instance]
    set x [strip_x $instance $k]
    set gx [gate_x $instance $j]
    set edge [expr {[field $instance yc] + $side * [field $instance w] / 2.0}]
    set y [contact_y $instance $side]
    rect m1 [expr {$x - 0.115}] [expr {min($edge, $y) - 0.115}] \
        [expr {$x + 0.115}] [expr {max($edge, $y) + 0.115}]
    rect m1 [expr {min($x, $gx - $half)}] [expr {$y - 0.115}] \
        [expr {max($x, $gx + $half)}] [expr {$y + 0.115}]
}

# Body rings: the kit's guard-ring drawers take the ring's centre line.
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::${kind}_draw
}

# metal contact along one stretch of a ring's local interconnect
proc ring_contact {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

proc ring_side {side x1 y1 x2 y2} {
    switch $side {
        left   { ring_contact [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}] }
        right  { ring_contact [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}] }
        bottom { ring_contact [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}] }
        top    { ring_contact [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}] }
    }
}

# GENERATOR CELLS
# The finger widths are the schematic's; every row adds a dummy finger at
# each end where the pattern needs one.
mos_cell ota_mirror_row  sky130_fd_pr__pfet_01v8_lvt 4 1 26
mos_cell ota_mirror_odd  sky130_fd_pr__pfet_01v8_lvt 4 1 25
mos_cell ota_bias_row    sky130_fd_pr__pfet_01v8_lvt 4 1 18
mos_cell ota_pair_row    sky130_fd_pr__pfet_01v8_lvt 8 1 22
mos_cell ota_load_row    sky130_fd_pr__nfet_01v8_lvt 3 1 10
mos_cell ota_gain_row    sky130_fd_pr__nfet_01v8_lvt 8 0.25 14
mos_cell ota_cascode_row sky130_fd_pr__nfet_01v8_lvt 6 0.5 14
mos_cell ota_bias_diode  sky130_fd_pr__nfet_01v8_lvt 0.7 1 1
set made [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 8]
cellname rename $made ota_zero_resistor
set made [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
cellname rename $made ota_compensation_cap
load ota
box values 0 0 0 0

# PMOS MIRROR
# XM7 in four rows, with XM5, XM9 and XM8 in the fifth row nearest the
# pair. XM7's 95 fingers leave one row with a drain at its end, so the
# dummy there is tied to out.
set pmos_contact 0.32
set nmos_contact 0.275
row R1 ota_mirror_row 0 0     26 4 1 $pmos_contact
row R2 ota_mirror_row 0 -5.6  26 4 1 $pmos_contact
row R3 ota_mirror_row 0 -11.2 26 4 1 $pmos_contact
row R4 ota_mirror_odd 0 -16.8 25 4 1 $pmos_contact
row RB ota_bias_row   0 -22.4 18 4 1 $pmos_contact

set ibias_x -17.4
set out_x 17.2
set vdd_ring {-18.2 -25.9 18.2 3.6}

# XM7 rows
foreach r {R1 R2 R3 R4} {
    set nf [field $r nf]
    set sources {0}
    set drains {}
    for {set k 1} {$k < $nf} {incr k} {
        if {$k % 2} { lappend sources $k } else { lappend drains $k }
    }
    if {$nf % 2} {
        lappend drains $nf
    } else {
        lappend sources $nf
    }
    strap $r -1 $sources [expr {[strip_x $r 0] - 0.2}] [lindex $vdd_ring 2]
    via1 [lindex $vdd_ring 2] [expr {[field $r yc] - 1}]
    set y [strap $r 1 $drains [expr {[strip_x $r 2] - 0.2}] [expr {$out_x + 0.2}]]
    via2 $out_x $y

    # ibias gates, joined to the trunk at the left
    gate_line $r 1 1 [expr {$nf - 2}]
    set y [contact_y $r 1]
    via1 [gate_x $r 1] $y
    hwire m2 $y [expr {$ibias_x - 0.2}] [expr {[gate_x $r 1] + 0.13}]

    # end dummies
    tie $r 0 0 1
    tie $r $nf [expr {$nf - 1}] 1
}

# XM5, XM9 and XM8: units of two fingers around a drain strip
set units {XM5 XM5 XM5 XM9 XM8 XM5 XM5 XM5}
set drain_net [dict create XM5 tail XM9 ibias XM8 bias_cascode]
set strips [dict create vdd {0 18} tail {} ibias {} bias_cascode {}]
for {set u 0} {$u < 8} {incr u} {
    dict lappend strips vdd [expr {1 + 2 * $u}]
    dict lappend strips [dict get $drain_net [lindex $units $u]] [expr {2 + 2 * $u}]
}
dict lappend strips vdd 17
set y_rb [field RB yc]
strap RB 1.5 [dict get $strips ibias] [expr {$ibias_x - 0.2}] [expr {[strip_x RB 8] + 0.2}]
set tail_y [strap RB 0.5 [dict get $strips tail] [expr {[strip_x RB 2] - 0.2}] [expr {[strip_x RB 16] + 0.2}]]
set cascode_bias_y [strap RB -0.5 [dict get $strips bias_cascode] [expr {[strip_x RB 10] - 0.2}] 20.7]
strap RB -1.5 [dict get $strips vdd] [expr {[strip_x RB 0] - 0.2}] [lindex $vdd_ring 2]
via1 [lindex $vdd_ring 2] [expr {$y_rb - 1.5}]
gate_line RB 1 1 16
# XM9 is the diode: its drain strip runs up into the gate line
tie RB 8 8 1
tie RB 0 0 1
tie RB 18 17 1

# ibias trunk and the out trunk down to the capacitor
vwire m2 $ibias_x [expr {$y_rb + 1.3}] [expr {[contact_y R1 1] + 0.2}]
vwire m3 $out_x -19.25 [expr {[field R1 yc] + 1.2}]
hwire m3 -19 $out_x 24.0 0.5

ring nwell {*}$vdd_ring
ring_side right {*}$vdd_ring
ring_side left {*}$vdd_ring

# INPUT PAIR
# Two rows of ten units each (a unit is two fingers around its drain),
# mirrored between rows so that both sides share one centroid. A is XM1
# (inn, d1), B is XM2 (inp, d2). The pair's well sits on the tail.
set pair_top {A B B A A B B A A B}
set pair_bottom {B A A B B A A B B A}
row P1 ota_pair_row 0 -33.6  22 8 1 $pmos_contact
row P2 ota_pair_row 0 -42.84 22 8 1 $pmos_contact
set tail_ring {-15.6 -48.44 15.6 -28.0}
set inn_x -14.7
set d1_x -11
set d2_x 11
set tail_x -6

foreach {r pattern a_side} [list P1 $pair_top 1 P2 $pair_bottom -1] {
    set strips [dict create tail {0 22} d1 {} d2 {}]
    for {set u 0} {$u < 10} {incr u} {
        set drain [expr {[lindex $pattern $u] eq "A" ? "d1" : "d2"}]
        dict lappend strips tail [expr {1 + 2 * $u}]
        dict lappend strips $drain [expr {2 + 2 * $u}]
        foreach j [list [expr {1 + 2 * $u}] [expr {2 + 2 * $u}]] {
            set side [expr {$drain eq "d1" ? $a_side : -$a_side}]
            via1 [gate_x $r $j] [contact_y $r $side]
        }
    }
    dict lappend strips tail 21
    set y [strap $r -2.5 [dict get $strips tail] [expr {[lindex $tail_ring 0] - 0.2}] [expr {[strip_x $r 22] + 0.2}] 0.6]
    via1 [lindex $tail_ring 0] $y
    via2 $tail_x $y
    set left [expr {min($d1_x, [strip_x $r 2]) - 0.2}]
    set right [expr {max($d2_x, [strip_x $r 20]) + 0.2}]
    set y [strap $r 0 [dict get $strips d1] $left $right 0.6]
    via2 $d1_x $y
    set y [strap $r 2.5 [dict get $strips d2] $left $right 0.6]
    via2 $d2_x $y
    tie $r 0 0 1
    tie $r 22 21 1
}

# gate buses: inn above P1 and below P2, inp between the rows
set inn_top [contact_y P1 1]
set inn_bottom [contact_y P2 -1]
hwire m2 $inn_top [expr {$inn_x - 0.2}] [expr {[gate_x P1 20] + 0.2}] 0.5
hwire m2 $inn_bottom [expr {$inn_x - 0.2}] [expr {[gate_x P2 20] + 0.2}] 0.5
via2 $inn_x $inn_top
via2 $inn_x $inn_bottom
vwire m3 $inn_x [expr {$inn_bottom - 0.25}] [expr {$inn_top + 0.25}]
set inp_low [expr {[contact_y P2 1] - 0.2}]
set inp_high [expr {[contact_y P1 -1] + 0.2}]
rect m2 [expr {[lindex $tail_ring 0] - 1.5}] $inp_low [expr {[gate_x P1 21] + 0.2}] $inp_high

# tail trunk from XM5's drains
vwire m3 $tail_x [expr {[field P2 yc] - 2.5 - 0.2}] [expr {$tail_y + 0.2}]
via2 $tail_x $tail_y

ring nwell {*}$tail_ring
ring_side left {*}$tail_ring
ring_side right {*}$tail_ring

# MIRROR LOAD
# ABBA in units of two fingers: XM3 (diode, d1) outside, XM4 (d2) inside,
# a dummy at each end, every gate on d1.
row RL ota_load_row 0 -53.2 10 3 1 $nmos_contact
set load_ring {-13 -56.2 13 -50.0}
set load_pattern {A B B A}
set strips [dict create vss {0 10} d1 {} d2 {}]
for {set u 0} {$u < 4} {incr u} {
    set drain [expr {[lindex $load_pattern $u] eq "A" ? "d1" : "d2"}]
    dict lappend strips vss [expr {1 + 2 * $u}]
    dict lappend strips $drain [expr {2 + 2 * $u}]
}
dict lappend strips vss 9
set y [strap RL 0.9 [dict get $strips d1] [expr {$d1_x - 0.2}] [expr {[strip_x RL 8] + 0.2}]]
via2 $d1_x $y
vwire m3 $d1_x [expr {$y - 0.2}] [expr {[field P1 yc] + 0.3}]
set d2_load_y [strap RL 0 [dict get $strips d2] [expr {[strip_x RL 4] - 0.2}] 21.0]
via2 $d2_x $d2_load_y
vwire m3 $d2_x [expr {$d2_load_y - 0.2}] [expr {[field P1 yc] + 2.5 + 0.3}]
set y [strap RL -0.9 [dict get $strips vss] [expr {[lindex $load_ring 0] - 0.2}] [expr {[strip_x RL 10] + 0.2}]]
via1 [lindex $load_ring 0] $y
gate_line RL 1 1 8
foreach {k j} {2 1 8 8} {
    tie RL $k $j 1
}
tie RL 0 0 1
tie RL 10 9 1

ring subconn_guard {*}$load_ring
ring_side left {*}$load_ring
ring_side bottom {*}$load_ring

# SECOND STAGE
# XM6 and its cascode XM6C stacked, XM10 beside XM6C; the nulling resistor
# and the Miller capacitor beside them.
row RG ota_gain_row    29 -50.5 14 8 0.25 $nmos_contact
row RC ota_cascode_row 31 -40.5 14 6 0.5 $nmos_contact
row RD ota_bias_diode  23.8 -40.5 1 0.7 1 $nmos_contact
set stage_ring {21.5 -56.2 42.0 -35.8}
set cascode_x 27
set out_stage_x 34

# XM6: even strips vss, odd strips cascode; gates d2, odd ones on top
set vss {}
set cascode {}
for {set k 0} {$k <= 14} {incr k} {
    if {$k % 2} { lappend cascode $k } else { lappend vss $k }
}
set y [strap RG -2 $vss [expr {[lindex $stage_ring 0] - 0.2}] [expr {[strip_x RG 14] + 0.2}]]
via1 [lindex $stage_ring 0] $y
set y [strap RG 2 $cascode [expr {[strip_x RG 1] - 0.2}] [expr {[strip_x RG 13] + 0.2}]]
via2 $cascode_x $y
set gate_join_x [expr {[strip_x RG 14] + 0.62}]
gate_line RG 1 1 13 {} [expr {$gate_join_x + 0.18}]
gate_line RG -1 0 12 22.12 [expr {$gate_join_x + 0.18}]
via1 $gate_join_x [contact_y RG 1]
via1 $gate_join_x [contact_y RG -1]
vwire m2 $gate_join_x [expr {[contact_y RG -1] - 0.18}] [expr {[contact_y RG 1] + 0.18}]

# d2 from the load row to XM6's bottom gate line
set d2_turn_x 20.8
vwire m2 $d2_turn_x [expr {[contact_y RG -1] - 0.2}] [expr {$d2_load_y + 0.2}]
hwire m2 [contact_y RG -1] [expr {$d2_turn_x - 0.2}] 22.43
via1 22.3 [contact_y RG -1]

# XM6C: even strips cascode, odd strips out; gates bias_cascode on top
set cascode {}
set out {}
for {set k 0} {$k <= 14} {incr k} {
    if {$k % 2} { lappend out $k } else { lappend cascode $k }
}
set y [strap RC -1.5 $cascode [expr {[strip_x RC 0] - 0.2}] [expr {[strip_x RC 14] + 0.2}]]
via2 $cascode_x $y
vwire m3 $cascode_x [expr {[field RG yc] + 2 - 0.2}] [expr {$y + 0.2}]
set y [strap RC 1.5 $out [expr {[strip_x RC 1] - 0.2}] [expr {[strip_x RC 13] + 0.2}]]
via2 $out_stage_x $y
vwire m3 $out_stage_x [expr {$y - 0.2}] -32.8
gate_line RC 1 0 13
set cascode_bias_line [contact_y RC 1]
via1 [gate_x RC 0] $cascode_bias_line

# XM10: diode on the right strip, source on the left strip to the ring
tie RD 1 0 1
via1 [gate_x RD 0] [contact_y RD 1]
vwire m2 [gate_x RD 0] [expr {[contact_y RD 1] - 0.18}] [expr {$cascode_bias_line + 0.2}]
rect m1 [lindex $stage_ring 0] [expr {[field RD yc] - 0.15}] [strip_x RD 0] [expr {[field RD yc] + 0.15}]

# bias_cascode from XM8 down to the cascode gates
set cascode_bias_x 20.5
via2 $cascode_bias_x $cascode_bias_y
vwire m3 $cascode_bias_x [expr {$cascode_bias_line - 0.2}] [expr {$cascode_bias_y + 0.2}]
via2 $cascode_bias_x $cascode_bias_line
hwire m2 $cascode_bias_line [expr {$cascode_bias_x - 0.2}] [expr {[gate_x RC 0] + 0.13}]

ring subconn_guard {*}$stage_ring
ring_side left {*}$stage_ring
ring_side bottom {*}$stage_ring

# vss between the two p-tap rings, over both rings' bottom contacts
hwire m1 [lindex $load_ring 1] [expr {[lindex $load_ring 2] - 1}] [expr {[lindex $stage_ring 0] + 1}] 0.23

# COMPENSATION
# The capacitor's bottom plate (m3) is out; its top plate (m4) is zero.
place XCC ota_compensation_cap 32 -25.5
place XRZ ota_zero_resistor 45.5 -45

# d2 to the resistor's lower head
hwire m2 -50.0 [expr {$gate_join_x - 0.2}] 45.65
via1 45.5 -50.0

# zero from the top plate to the resistor's upper head
vwire m4 37.5 -35.1 -32.0 0.6
hwire m4 -34.8 37.2 45.8 0.6
vwire m4 45.5 -40.16 -34.5 0.6
via3 45.5 -40.0
via2 45.5 -40.0
via1 45.5 -40.0
# the two via pads alone fall short of the metal3 area rule
rect m3 45.2 -40.3 45.8 -39.7

# PORTS
proc port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
port vdd m1 18.115 -10 18.285 -9
port vss m1 -8 -56.285 -7 -56.115
port ibias m2 -17.6 -12 -17.2 -11
port inp m2 -17.0 $inp_low -16.5 $inp_high
port inn m3 -14.9 -46 -14.5 -45
port out m3 17.0 -8 17.4 -7

# SAVE
cd build/mag
writeall force ota ota_mirror_row ota_mirror_odd ota_bias_row ota_pair_row \
    ota_load_row ota_gain_row ota_cascode_row ota_bias_diode \
    ota_zero_resistor ota_compensation_cap
cd ../..

# The GDS goes out before the DRC run, which would drop the resistor's
# RPM layer from it.
gds write build/gds/ota.gds

# DRC
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
quit -noprompt
