#===============================================================================
# khavo_array.tcl  Unit-cell array with data and summation trees
#===============================================================================

set out_dir build/layout
if {[info exists env(KHAVO_LAYOUT_DIR)]} {set out_dir $env(KHAVO_LAYOUT_DIR)}
file mkdir $out_dir

snap internal
drc off

#-------------------------------------------------------------------------------
# Drawing helpers
#-------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# Wires of the trees are counted per net, layer and arm as they are drawn.
set lengths [dict create]

proc count {net layer arm length} {
    global lengths
    dict set lengths $net $layer $arm \
        [expr {[dict_value $net $layer $arm] + abs($length)}]
}

proc dict_value {net layer arm} {
    global lengths
    if {[dict exists $lengths $net $layer $arm]} {
        return [dict get $lengths $net $layer $arm]
    }
    return 0.0
}

set width_m2 0.20
set width_m3 0.30

proc wire2 {net arm x y1 y2 {width {}}} {
    global width_m2
    if {$width eq {}} {set width $width_m2}
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    count $net metal2 $arm [expr {$y2 - $y1}]
}

proc wire3 {net arm y x1 x2} {
    global width_m3
    set half [expr {$width_m3 / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    count $net metal3 $arm [expr {$x2 - $x1}]
}

# The kit's deck wants 0.085 um of metal past a cut on two adjacent edges,
# more than Magic's own via outline gives, so every via carries its own pads.
proc via1 {x y} {
    square via1 $x $y 0.26
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    square metal3 $x $y 0.37
}

#-------------------------------------------------------------------------------
# Devices from the kit's generators
#-------------------------------------------------------------------------------

# Width per finger. Guard rings are off because every cell has its own tap.
set plain {guard 0 viasrc 0 viadrn 0 viagate 0}
set device_source [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 8 l 1.6 nf 2 topc 0 botc 1 {*}$plain]
set device_cascode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.35 nf 2 topc 0 botc 1 {*}$plain]
set device_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 3 l 0.15 nf 1 topc 1 botc 0 {*}$plain]

#-------------------------------------------------------------------------------
# Unit cell geometry
#-------------------------------------------------------------------------------

# Drawn with the tap on the left and the switch pair at the top right, which
# is the corner that faces the quad centre.
set cell_width  7.0
set cell_height 9.1

set source_x  2.735
set source_y  4.42
set cascode_x 5.95
set cascode_y 2.9
set switch_p  5.435
set switch_n  6.465
set switch_y  7.2

set rail_vbn  0.30
set rail_vcn  0.78
set rail_foot 3.0
set rail_vss  4.30
set gate_y    8.82
set outp_x    5.215
set outp_y    7.2
set outn_x    6.685
set outn_y    6.155

proc mcon {x y} {square mcon $x $y 0.17}

proc draw_tap {} {
    global cell_height
    rect psubdiff 0 0 0.41 $cell_height
    for {set k 0} {$k < 17} {incr k} {
        set y [expr {0.3 + 0.5 * $k}]
        rect psubdiffcont 0.12 $y 0.29 [expr {$y + 0.17}]
    }
    rect locali 0.12 0.22 0.29 [expr {$cell_height - 0.55}]
}

proc draw_rails {} {
    global cell_width rail_vbn rail_vcn rail_vss
    rect metal1 0 [expr {$rail_vbn - 0.115}] $cell_width [expr {$rail_vbn + 0.115}]
    rect metal1 0 [expr {$rail_vcn - 0.115}] $cell_width [expr {$rail_vcn + 0.115}]
    rect metal1 0 [expr {$rail_vss - 0.15}]  $cell_width [expr {$rail_vss + 0.15}]
}

proc draw_current_source {} {
    global device_source device_cascode source_x source_y cascode_x cascode_y
    place $device_source $source_x $source_y
    place $device_cascode $cascode_x $cascode_y
}

#-------------------------------------------------------------------------------
# Unit cell
#-------------------------------------------------------------------------------

load khavo_cell
draw_tap
draw_current_source
place $device_switch $switch_p $switch_y
place $device_switch $switch_n $switch_y
draw_rails

# Gates on the rails
mcon [expr {$source_x - 0.945}] $rail_vbn
mcon [expr {$source_x + 0.945}] $rail_vbn
mcon [expr {$cascode_x - 0.32}] $rail_vcn
mcon [expr {$cascode_x + 0.32}] $rail_vcn

# Tap and source to VSS
mcon 0.205 $rail_vss
mcon [expr {$source_x - 1.89}] $rail_vss
mcon [expr {$source_x + 1.89}] $rail_vss

# Foot strap
rect metal1 [expr {$source_x - 0.145}] [expr {$rail_foot - 0.115}] \
    [expr {$cascode_x + 0.785}] [expr {$rail_foot + 0.115}]
mcon $source_x $rail_foot
mcon [expr {$cascode_x - 0.64}] $rail_foot
mcon [expr {$cascode_x + 0.64}] $rail_foot

# Tail from the cascode drain to both switch sources
rect locali [expr {$cascode_x - 0.085}] 5.0 [expr {$cascode_x + 0.085}] 5.4
rect locali [expr {$cascode_x - 0.38}] 5.355 [expr {$cascode_x + 0.38}] 5.525

# Switch gates up to metal2
foreach x [list $switch_p $switch_n] {
    mcon $x $gate_y
    rect metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.17}] \
        [expr {$x + 0.16}] [expr {$gate_y + 0.17}]
    via1 $x $gate_y
}

# Output pads
mcon $outp_x $outp_y
rect metal1 [expr {$outp_x - 0.2}] [expr {$outp_y - 0.115}] \
    [expr {$outp_x + 0.2}] [expr {$outp_y + 0.115}]
mcon $outn_x $outn_y
rect metal1 [expr {$outn_x - 0.115}] [expr {$outn_y - 0.2}] \
    [expr {$outn_x + 0.115}] [expr {$outn_y + 0.2}]

property FIXED_BBOX "0 0 [expr {round($cell_width * 200)}] [expr {round($cell_height * 200)}]"

#-------------------------------------------------------------------------------
# Dummy cell
#-------------------------------------------------------------------------------

# Source and cascode only, every terminal on VSS. The bias rails pass over it
# unconnected so that the rows stay continuous through the ring.
load khavo_dummy
draw_tap
draw_current_source
draw_rails

rect locali 0.12 0.215 [expr {$source_x + 1.745}] 0.385
rect locali [expr {$cascode_x - 0.725}] 0.695 [expr {$cascode_x + 0.495}] 0.865
rect locali [expr {$cascode_x - 0.725}] 0.695 [expr {$cascode_x - 0.555}] 1.1
foreach x [list 0.205 [expr {$source_x - 1.89}] $source_x [expr {$source_x + 1.89}] \
               [expr {$cascode_x - 0.64}] $cascode_x [expr {$cascode_x + 0.64}]] {
    mcon $x $rail_vss
}

property FIXED_BBOX "0 0 [expr {round($cell_width * 200)}] [expr {round($cell_height * 200)}]"

#-------------------------------------------------------------------------------
# Floorplan
#-------------------------------------------------------------------------------

# Core columns 0 to 7 and rows 0 to 7 hold sixteen quads. Rows -1 and 8 are
# the fill-in rows, and the ring takes column -1, column 8, row -2 and row 9.
# Odd columns are mirrored left to right and odd rows top to bottom, so every
# quad is mirrored about its own centre.
set quad_width  [expr {2 * $cell_width}]
set quad_height [expr {2 * $cell_height}]
set centre_x    [expr {4 * $cell_width}]
set centre_y    [expr {4 * $cell_height}]
set ring_left   [expr {-1 * $cell_width}]
set ring_right  [expr {9 * $cell_width}]
set ring_bottom [expr {-2 * $cell_height}]
set ring_top    [expr {10 * $cell_height}]

# Segment, first quad (the second is its point image), data net numbers
set segments {
    T1  1 2  {1}
    T2  2 2  {2}
    T3  0 2  {3}
    T4  3 2  {4}
    T5  1 3  {5}
    T6  2 3  {6}
    T7  3 3  {7}
    B   0 3  {8 9 10}
}

# Binary quads by cell (BL BR TL TR), with the leaf direction of each cell.
# A cell shares its leaf column with the cell above or below it, so where the
# two differ one leaf runs down to its own feeder under the quad's mid-line.
set binary_first  {9 8 10 8}
set binary_second {8 10 8 9}
set binary_down_first  {1 0 0 0}
set binary_down_second {0 1 0 0}

# Fill-in row above the core, columns 0 to 7; the row below is its point image
set fill_top {9 9 9 8 8 10 10 10}

proc cell_orient {column row} {
    set flip_x [expr {$column % 2 != 0}]
    set flip_y [expr {$row % 2 != 0}]
    if {$flip_x && $flip_y} {return 180}
    if {$flip_x} {return h}
    if {$flip_y} {return v}
    return 0
}

# A point of the cell as drawn, at its place in the array
proc cell_point {column row x y} {
    global cell_width cell_height
    if {$column % 2 != 0} {set x [expr {$cell_width - $x}]}
    if {$row % 2 != 0} {set y [expr {$cell_height - $y}]}
    return [list [expr {$column * $cell_width + $x}] [expr {$row * $cell_height + $y}]]
}

load khavo_array

for {set row -2} {$row <= 9} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set orient [cell_orient $column $row]
        set x [expr {$column * $cell_width}]
        set y [expr {$row * $cell_height}]
        if {$column % 2 != 0} {set x [expr {$x + $cell_width}]}
        if {$row % 2 != 0} {set y [expr {$y + $cell_height}]}
        set ring [expr {$row < -1 || $row > 8 || $column < 0 || $column > 7}]
        place [expr {$ring ? "khavo_dummy" : "khavo_cell"}] $x $y $orient
    }
}

#-------------------------------------------------------------------------------
# Supply straps on the open side
#-------------------------------------------------------------------------------

set strap_x [dict create VSS 64.5 VDD 66.0 VBN 67.5 VCN 69.0]
set strap_bottom [expr {$ring_bottom - 0.5}]
set strap_top    [expr {$ring_top + 0.5}]
dict for {name x} $strap_x {
    rect metal2 [expr {$x - 0.5}] $strap_bottom [expr {$x + 0.5}] $strap_top
}

proc rail_to_strap {name y {from 63.0}} {
    global strap_x
    set x [dict get $strap_x $name]
    rect metal1 $from [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    via1 $x $y
}

for {set row -2} {$row <= 9} {incr row} {
    foreach {name level} [list VBN $rail_vbn VCN $rail_vcn VSS $rail_vss] {
        set y [lindex [cell_point 8 $row 0 $level] 1]
        rail_to_strap $name $y
    }
}

# Core straps at the quad edges; the centre one stops under the trunks
set core_straps {0 14 42 56}
proc vss_strap {x y1 y2} {
    global rail_vss
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    for {set row -2} {$row <= 9} {incr row} {
        set y [lindex [cell_point 0 $row 0 $rail_vss] 1]
        if {$y > $y1 && $y < $y2} {via1 $x $y}
    }
}

#-------------------------------------------------------------------------------
# Quad output joins
#-------------------------------------------------------------------------------

# The P node sits on the lower OUTP bar and the N node on a branch of the
# OUTN riser, 3.5 um right and 2 um down, so that IOUTN's tree above is a
# translated copy of IOUTP's.
set node_p {5.25 7.2}
set node_n {8.75 5.2}

proc quad_origin {qx qy} {
    global quad_width quad_height
    return [list [expr {$qx * $quad_width}] [expr {$qy * $quad_height}]]
}

proc stack {x y from} {
    if {$from eq "metal1"} {via1 $x $y}
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    square via3 $x $y 0.32
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}

# fill_cell is the quad corner (0 BL, 1 BR) whose outputs go to VDD, or -1
proc quad_outputs {qx qy {fill_cell -1}} {
    global node_p node_n outn_y outp_y quad_height
    lassign [quad_origin $qx $qy] x0 y0
    set top [expr {$quad_height}]

    # OUTN, one via per cell and a riser through the quad centre
    set cells_n {6.685 7.315}
    if {$fill_cell == 1} {set cells_n {6.685}}
    foreach x $cells_n {via1 [expr {$x0 + $x}] [expr {$y0 + $outn_y}]}
    foreach x {6.685 7.315} {via1 [expr {$x0 + $x}] [expr {$y0 + $top - $outn_y}]}
    set right [expr {$fill_cell == 1 ? 7.1 : 7.475}]
    rect metal2 [expr {$x0 + 6.525}] [expr {$y0 + $outn_y - 0.16}] \
        [expr {$x0 + $right}] [expr {$y0 + $outn_y + 0.16}]
    rect metal2 [expr {$x0 + 6.525}] [expr {$y0 + $top - $outn_y - 0.16}] \
        [expr {$x0 + 7.475}] [expr {$y0 + $top - $outn_y + 0.16}]
    rect metal2 [expr {$x0 + 6.9}] [expr {$y0 + 5.1}] \
        [expr {$x0 + 7.1}] [expr {$y0 + $top - $outn_y + 0.1}]
    rect metal2 [expr {$x0 + 6.9}] [expr {$y0 + 5.1}] \
        [expr {$x0 + 8.89}] [expr {$y0 + 5.3}]
    stack [expr {$x0 + [lindex $node_n 0]}] [expr {$y0 + [lindex $node_n 1]}] metal2

    # OUTP, metal1 bars joined by two metal2 risers
    set right [expr {$fill_cell == 1 ? 6.08 : 8.93}]
    rect metal1 [expr {$x0 + 5.07}] [expr {$y0 + $outp_y - 0.115}] \
        [expr {$x0 + $right}] [expr {$y0 + $outp_y + 0.115}]
    rect metal1 [expr {$x0 + 5.07}] [expr {$y0 + $top - $outp_y - 0.115}] \
        [expr {$x0 + 8.93}] [expr {$y0 + $top - $outp_y + 0.115}]
    set risers {5.95 8.05}
    if {$fill_cell == 1} {set risers {5.95}}
    foreach x $risers {
        via1 [expr {$x0 + $x}] [expr {$y0 + $outp_y}]
        via1 [expr {$x0 + $x}] [expr {$y0 + $top - $outp_y}]
        rect metal2 [expr {$x0 + $x - 0.1}] [expr {$y0 + $outp_y}] \
            [expr {$x0 + $x + 0.1}] [expr {$y0 + $top - $outp_y}]
    }
    stack [expr {$x0 + [lindex $node_p 0]}] [expr {$y0 + [lindex $node_p 1]}] metal1

    # The fill-in cell's outputs join and leave to the right on metal1
    if {$fill_cell == 1} {
        rect metal1 [expr {$x0 + 7.2}] [expr {$y0 + $outn_y - 0.145}] \
            [expr {$x0 + 8.93}] [expr {$y0 + $outn_y + 0.145}]
        rect metal1 [expr {$x0 + 8.64}] [expr {$y0 + $outn_y - 0.145}] \
            [expr {$x0 + 8.93}] [expr {$y0 + $outp_y + 0.115}]
        rail_to_strap VDD [expr {$y0 + $outp_y}] [expr {$x0 + 8.64}]
    }
}

for {set qx 0} {$qx < 4} {incr qx} {
    for {set qy 0} {$qy < 4} {incr qy} {
        if {$qx == 3 && $qy == 0} {
            quad_outputs $qx $qy 1
        } else {
            quad_outputs $qx $qy
        }
    }
}

# Fill-in rows: both outputs of every cell on a VDD rail
foreach row {-1 8} {
    set rail [lindex [cell_point 0 $row 0 $outp_y] 1]
    rect metal1 $ring_left [expr {$rail - 0.115}] 63.0 [expr {$rail + 0.115}]
    rail_to_strap VDD $rail
    for {set column 0} {$column < 8} {incr column} {
        lassign [cell_point $column $row $outn_x $outn_y] x y
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $rail
    }
}

#-------------------------------------------------------------------------------
# Summation tree
#-------------------------------------------------------------------------------

proc via4 {x y} {square via4 $x $y 1.18}

proc sum4 {net x1 x2 y} {
    rect metal4 [expr {$x1 - 0.6}] [expr {$y - 0.4}] [expr {$x2 + 0.6}] [expr {$y + 0.4}]
    count $net metal4 tree [expr {$x2 - $x1}]
}

# Metal5 runs 0.8 um past the via centres at its ends to enclose them
proc sum5 {net x y1 y2} {
    rect metal5 [expr {$x - 0.8}] [expr {$y1 - 0.8}] [expr {$x + 0.8}] [expr {$y2 + 0.8}]
    count $net metal5 tree [expr {$y2 - $y1}]
}

# Two levels of H over the sixteen quad nodes, then out to the right edge
set output_end 72.0
foreach {net node} [list IOUTP $node_p IOUTN $node_n] {
    lassign $node dx dy
    for {set gx 0} {$gx < 2} {incr gx} {
        for {set gy 0} {$gy < 2} {incr gy} {
            set x_left [expr {2 * $gx * $quad_width + $dx}]
            set x_mid  [expr {$x_left + $quad_width / 2.0}]
            set y_low  [expr {2 * $gy * $quad_height + $dy}]
            set y_high [expr {$y_low + $quad_height}]
            foreach y [list $y_low $y_high] {
                sum4 $net $x_left [expr {$x_left + $quad_width}] $y
                via4 $x_mid $y
            }
            sum5 $net $x_mid $y_low $y_high
        }
    }
    set x_left [expr {$quad_width / 2.0 + $dx}]
    set x_root [expr {$x_left + $quad_width}]
    set y_low  [expr {$quad_height / 2.0 + $dy}]
    set y_high [expr {$y_low + 2 * $quad_height}]
    set y_root [expr {$y_low + $quad_height}]
    foreach y [list $y_low $y_high] {
        sum4 $net $x_left [expr {$x_left + 2 * $quad_width}] $y
        via4 $x_left $y
        via4 [expr {$x_left + 2 * $quad_width}] $y
        via4 $x_root $y
    }
    sum5 $net $x_root $y_low $y_high
    via4 $x_root $y_root
    set x_end [expr {$output_end + $dx - [lindex $node_p 0]}]
    sum4 $net $x_root $x_end $y_root
    pin $net metal4 [expr {$x_end - 0.3}] $y_root
}

#-------------------------------------------------------------------------------
# Data trees
#-------------------------------------------------------------------------------

# Each net's trunk comes down from the top on its own metal2 track in the
# centre zone to its own metal3 split bar. The bar carries the net to metal2
# spines in the zones beside its two quads (and beside its fill-in cells), and
# each spine meets a metal3 feeder that ties the leaves of one quad or row.
set track_pitch 0.45
set zone_used [dict create]

proc zone_track {zone} {
    global zone_used track_pitch
    set taken [expr {[dict exists $zone_used $zone] ? [dict get $zone_used $zone] : 0}]
    dict set zone_used $zone [expr {$taken + 1}]
    # Alternate outward from the zone centre, keeping clear of the VSS strap
    # and its vias
    set step [expr {$taken / 2 + 2}]
    set sign [expr {$taken % 2 == 0 ? 1 : -1}]
    return [expr {$zone + $sign * $step * $track_pitch}]
}

# Split bars on free metal3 tracks either side of the array centre
set split_tracks {}
foreach offset {0.4 1.1 1.8 2.5 3.2 3.9 6.2 7.9 8.6 11.1} {
    lappend split_tracks [expr {$centre_y + $offset}]
}
foreach offset {17.4 16.7 16.0 15.3 14.6 13.9 13.2 12.5 11.8 11.1} {
    lappend split_tracks [expr {$centre_y - $quad_height + $offset}]
}

# Feeder tracks above a quad's mid-line, and below it for a downward leaf
set feeder_up   {9.7 10.4 11.1 11.8}
set feeder_down {8.55 7.85}

# Per net: taps {spine y_feeder x} and leaves {spine x y_gate y_feeder}
set taps   [dict create]
set leaves [dict create]

proc add_leaf {net spine x y_gate y_feeder} {
    global taps leaves
    dict lappend taps $net [list $spine $y_feeder $x]
    dict lappend leaves $net [list $spine $x $y_gate $y_feeder]
}

# One quad. cells: data net number of BL BR TL TR; down: leaf directions;
# spines: pole and number -> spine x.
proc quad_leaves {qx qy cells down spines} {
    global feeder_up feeder_down gate_y quad_height
    lassign [quad_origin $qx $qy] x0 y0
    set nets_up {}
    set nets_down {}
    foreach net $cells is_down $down {
        if {$is_down} {
            if {$net ni $nets_down} {lappend nets_down $net}
        } elseif {$net ni $nets_up} {lappend nets_up $net}
    }
    # OUTN leaves the top cells at 12.045 um, so the N leaves take the lower
    # feeders and stop short of its vias.
    set slot 0
    foreach pole {N P} {
        foreach net $nets_up {
            set feeder($pole$net,0) [expr {$y0 + [lindex $feeder_up $slot]}]
            incr slot
        }
    }
    set slot 0
    foreach net $nets_down {
        foreach pole {P N} {
            set feeder($pole$net,1) [expr {$y0 + [lindex $feeder_down $slot]}]
            incr slot
        }
    }
    foreach corner {0 1 2 3} net $cells is_down $down {
        set right [expr {$corner % 2}]
        set y [expr {$corner / 2 ? $y0 + $quad_height - $gate_y : $y0 + $gate_y}]
        foreach pole {P N} offset {5.435 6.465} {
            set x [expr {$right ? $x0 + 14.0 - $offset : $x0 + $offset}]
            add_leaf SW$pole$net [dict get $spines $pole$net] $x $y $feeder($pole$net,$is_down)
        }
    }
}

# Zones by quad column: the spine zone of a quad in column 0 is the array's
# left edge, and so on; the second quad's zone is the point image.
proc quad_zone {qx} {return [lindex {0 14 42 56} $qx]}

set nets {}
set split_y [dict create]
set trunk_x [dict create]
set slot 0
foreach {segment qx qy numbers} $segments {
    set spine_a [dict create]
    set spine_b [dict create]
    foreach number $numbers {
        foreach pole {P N} {
            set net SW$pole$number
            lappend nets $net
            dict set split_y $net [lindex $split_tracks $slot]
            dict set trunk_x $net [expr {$centre_x - 4.275 + $track_pitch * $slot}]
            dict set spine_a $pole$number [zone_track [quad_zone $qx]]
            dict set spine_b $pole$number [zone_track [quad_zone [expr {3 - $qx}]]]
            incr slot
        }
    }
    if {$segment eq "B"} {
        quad_leaves $qx $qy $binary_first $binary_down_first $spine_a
        quad_leaves [expr {3 - $qx}] [expr {3 - $qy}] $binary_second $binary_down_second $spine_b
    } else {
        set cells [lrepeat 4 [lindex $numbers 0]]
        quad_leaves $qx $qy $cells {0 0 0 0} $spine_a
        quad_leaves [expr {3 - $qx}] [expr {3 - $qy}] $cells {0 0 0 0} $spine_b
    }
}

# Binary fill-in spines sit in the zones next to their cells
set fill_zone_top [dict create 9 14 8 42 10 42]
foreach row {8 -1} {
    set cells [expr {$row > 0 ? $fill_top : [lreverse $fill_top]}]
    set spines [dict create]
    foreach number {8 9 10} {
        set zone [dict get $fill_zone_top $number]
        if {$row < 0} {set zone [expr {56 - $zone}]}
        foreach pole {P N} {dict set spines $pole$number [zone_track $zone]}
    }
    set outward [expr {$row > 0 ? 1 : -1}]
    set y_gate [lindex [cell_point 0 $row 0 $gate_y] 1]
    set slot 0
    foreach number [lsort -unique $cells] {
        foreach pole {P N} {
            set feeder($pole$number) [expr {$y_gate + $outward * (0.88 + 0.7 * $slot)}]
            incr slot
        }
    }
    foreach column {0 1 2 3 4 5 6 7} number $cells {
        foreach pole {P N} offset {5.435 6.465} {
            set x [lindex [cell_point $column $row $offset 0] 0]
            add_leaf SW$pole$number [dict get $spines $pole$number] $x $y_gate $feeder($pole$number)
        }
    }
}

#-------------------------------------------------------------------------------
# Draw the trees
#-------------------------------------------------------------------------------

# Arms are named by the side of the trunk that feeds them
proc arm_of {net x} {
    global trunk_x
    return [expr {$x < [dict get $trunk_x $net] ? "L" : "R"}]
}

set spine_ends [dict create]
foreach net $nets {
    set y_split [dict get $split_y $net]
    set x_trunk [dict get $trunk_x $net]

    # Group taps by spine: spine -> list of {y_feeder x}
    set by_spine [dict create]
    foreach tap [dict get $taps $net] {
        lassign $tap spine y x
        dict lappend by_spine $spine [list $y $x]
    }

    # Split bar from the farthest spine on one side to the other
    set spines [dict keys $by_spine]
    set left  [tcl::mathfunc::min $x_trunk {*}$spines]
    set right [tcl::mathfunc::max $x_trunk {*}$spines]
    wire3 $net L $y_split $left $x_trunk
    wire3 $net R $y_split $x_trunk $right
    via2 $x_trunk $y_split

    dict for {spine list} $by_spine {
        set arm [arm_of $net $spine]
        via2 $spine $y_split

        # Feeders, one per distinct track on this spine
        set feeders [dict create]
        foreach item $list {
            lassign $item y x
            dict lappend feeders $y $x
        }
        set y_far $y_split
        dict for {y xs} $feeders {
            set low  [tcl::mathfunc::min $spine {*}$xs]
            set high [tcl::mathfunc::max $spine {*}$xs]
            wire3 $net $arm $y $low $high
            via2 $spine $y
            foreach x $xs {via2 $x $y}
            if {abs($y - $y_split) > abs($y_far - $y_split)} {set y_far $y}
        }
        wire2 $net $arm $spine [expr {min($y_split, $y_far)}] [expr {max($y_split, $y_far)}]
        dict set spine_ends $net $spine $y_far
    }

    # Leaves from the gates to their feeders
    foreach leaf [dict get $leaves $net] {
        lassign $leaf spine x y_gate y_feeder
        set arm [arm_of $net $spine]
        set low  [expr {min($y_gate, $y_feeder)}]
        set high [expr {max($y_gate, $y_feeder)}]
        # Leaves that pass a second gate of the same net are drawn once
        if {[info exists drawn($net,$x,$y_feeder)]} {
            set old $drawn($net,$x,$y_feeder)
            set low  [expr {min($low, [lindex $old 0])}]
            set high [expr {max($high, [lindex $old 1])}]
        }
        set drawn($net,$x,$y_feeder) [list $low $high $arm]
    }
}
foreach key [array names drawn] {
    lassign [split $key ,] net x y_feeder
    lassign $drawn($key) low high arm
    # As wide as the via pads, so that no notch is left between them
    wire2 $net $arm $x $low $high 0.32
}

#-------------------------------------------------------------------------------
# Padding
#-------------------------------------------------------------------------------

# Within a net, the shorter arm's split bar runs on past its last spine until
# both arms match on metal3, and both then run on together towards the ring
# edge. Whatever is still short of the longest net is a metal3 stub at the
# trunk top. On metal2 every arm's outermost spine runs on past its far end,
# and past the split bar where the ring edge is reached, to the longest arm.
set most_m2 0.0
set most_m3 0.0
foreach net $nets {
    foreach arm {L R} {
        set most_m2 [expr {max($most_m2, [dict_value $net metal2 $arm])}]
        set most_m3 [expr {max($most_m3, [dict_value $net metal3 $arm])}]
    }
}

proc arm_end {net arm} {
    global trunk_x spine_ends
    set x_trunk [dict get $trunk_x $net]
    set end $x_trunk
    foreach spine [dict keys [dict get $spine_ends $net]] {
        if {[arm_of $net $spine] ne $arm} continue
        if {abs($spine - $x_trunk) > abs($end - $x_trunk)} {set end $spine}
    }
    return $end
}

foreach net $nets {
    set y_split [dict get $split_y $net]
    set long [expr {max([dict_value $net metal3 L], [dict_value $net metal3 R])}]
    set room_l [expr {[arm_end $net L] - $ring_left - 0.5}]
    set room_r [expr {$ring_right - 0.5 - [arm_end $net R]}]
    set common [expr {max(0.0, min($most_m3 - $long, $room_l - ($long - [dict_value $net metal3 L]),
                                    $room_r - ($long - [dict_value $net metal3 R])))}]
    foreach arm {L R} {
        set short [expr {$long - [dict_value $net metal3 $arm] + $common}]
        if {$short < 0.001} continue
        set end [arm_end $net $arm]
        if {$arm eq "L"} {
            wire3 $net L $y_split [expr {$end - $short}] $end
        } else {
            wire3 $net R $y_split $end [expr {$end + $short}]
        }
    }

    foreach arm {L R} {
        set short [expr {$most_m2 - [dict_value $net metal2 $arm]}]
        if {$short < 0.001} continue
        set spine [arm_end $net $arm]
        set y_far [dict get $spine_ends $net $spine]
        if {$y_far >= $y_split} {
            set reach [expr {min($short, $ring_top - 0.5 - $y_far)}]
            wire2 $net $arm $spine $y_far [expr {$y_far + $reach}]
            set rest [expr {$short - $reach}]
            if {$rest > 0.001} {wire2 $net $arm $spine [expr {$y_split - $rest}] $y_split}
        } else {
            set reach [expr {min($short, $y_far - $ring_bottom - 0.5)}]
            wire2 $net $arm $spine [expr {$y_far - $reach}] $y_far
            set rest [expr {$short - $reach}]
            if {$rest > 0.001} {wire2 $net $arm $spine $y_split [expr {$y_split + $rest}]}
        }
    }
}

set most_net 0.0
foreach net $nets {
    set most_net [expr {max($most_net, [dict_value $net metal3 L] + [dict_value $net metal3 R])}]
}

# Trunks of equal length, ports at their tops
set lowest_split [tcl::mathfunc::min {*}[dict values $split_y]]
set trunk_length [expr {$ring_top + 1.0 - $lowest_split}]
foreach net $nets {
    set x [dict get $trunk_x $net]
    set y [dict get $split_y $net]
    set top [expr {$y + $trunk_length}]
    wire2 $net trunk $x $y $top
    set short [expr {$most_net - [dict_value $net metal3 L] - [dict_value $net metal3 R]}]
    if {$short > 0.001} {
        via2 $x $top
        if {$x < $centre_x} {
            wire3 $net trunk $top [expr {$x - $short}] $x
        } else {
            wire3 $net trunk $top $x [expr {$x + $short}]
        }
    }
    pin $net metal2 $x [expr {$top - 0.6}]
}

foreach x $core_straps {
    vss_strap $x [expr {$ring_bottom + 0.2}] [expr {$ring_top - 0.2}]
}
vss_strap $centre_x [expr {$ring_bottom + 0.2}] [expr {$lowest_split - 1.0}]

#-------------------------------------------------------------------------------
# Supply pins and output
#-------------------------------------------------------------------------------

dict for {name x} $strap_x {
    pin $name metal2 $x [expr {$strap_top - 0.3}]
}

foreach net [concat $nets IOUTP IOUTN] {
    foreach layer {metal2 metal3 metal4 metal5} {
        if {![dict exists $lengths $net $layer]} continue
        set total 0.0
        set parts {}
        dict for {arm value} [dict get $lengths $net $layer] {
            set total [expr {$total + $value}]
            lappend parts "$arm [format %.2f $value]"
        }
        puts [format "length %-6s %-6s %8.2f um  (%s)" $net $layer $total [join $parts ", "]]
    }
}

select top cell
set bbox [box values]
puts "array bbox $bbox"

gds write $out_dir/khavo_array.gds
quit -noprompt
