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
set vss_low   3.26
set vss_high  5.81
set vss_foot  1.04
set vss_top   6.90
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

# The VSS rail fills the height between the foot strap and the output pads.
proc draw_rails {} {
    global cell_width rail_vbn rail_vcn vss_low vss_high
    rect metal1 0 [expr {$rail_vbn - 0.115}] $cell_width [expr {$rail_vbn + 0.115}]
    rect metal1 0 [expr {$rail_vcn - 0.115}] $cell_width [expr {$rail_vcn + 0.115}]
    rect metal1 0 $vss_low $cell_width $vss_high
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

# Tap and source to VSS. Both source strips are contacted along their
# length through narrow metal1 fingers, because the li drop along a strip
# is larger than the rail's. Fingers stay narrow to add little data net
# capacitance, and stop short of the VDD rail that crosses the fill-in rows
# at the OUTP pad level. The foot strap keeps the inner one above the rail.
set source_outer [expr {$source_x - 1.89}]
set source_inner [expr {$source_x + 1.89}]
foreach {x bottom} [list $source_outer $vss_foot $source_inner $vss_low] {
    rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $vss_top
}
for {set k -7} {$k <= 6} {incr k} {
    set y [expr {$rail_vss + 0.4 * $k}]
    mcon $source_outer $y
    if {$k >= -2} {mcon $source_inner $y}
    if {$k >= -2 && $k <= 3} {mcon 0.205 $y}
}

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
set centre_y    [expr {4 * $cell_height}]
set ring_left   [expr {-1 * $cell_width}]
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
set fill_top {10 10 10 9 9 9 8 8}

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
    foreach {name level} [list VBN $rail_vbn VCN $rail_vcn] {
        set y [lindex [cell_point 8 $row 0 $level] 1]
        rail_to_strap $name $y
    }
}

# Cuts from a VSS rail to a metal2 strap or shield above it, three per row
set vss_cuts {3.55 4.30 5.05}

proc rail_cuts {} {
    global vss_cuts
    set levels {}
    for {set row -2} {$row <= 9} {incr row} {
        foreach y $vss_cuts {lappend levels [lindex [cell_point 0 $row 0 $y] 1]}
    }
    return $levels
}

# A cut pad on a line 0.4 um from a data line must keep clear of that line's
# via pads, so such levels are skipped.
proc near_data_via {x y} {
    global data_via_index
    set key [expr {round($x / 0.4)}]
    for {set k [expr {$key - 2}]} {$k <= $key + 2} {incr k} {
        if {![dict exists $data_via_index $k]} continue
        foreach spot [dict get $data_via_index $k] {
            lassign $spot xv yv
            if {abs($xv - $x) < 0.65 && abs($yv - $y) < 0.56} {return 1}
        }
    }
    return 0
}

# Core VSS straps at the quad edges
proc vss_strap {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    foreach y [rail_cuts] {
        if {$y > $y1 && $y < $y2 && ![near_data_via $x $y]} {via1 $x $y}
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
# Data tree plan
#-------------------------------------------------------------------------------

# Every data run is its segment's SWP and SWN side by side with a VSS shield
# outside each line, so that every line sees its partner on one side and a
# shield on the other, at one pitch per layer.
set pitch_m2 0.4
set pitch_m3 0.7

# Zones: strap x and the direction away from it, towards the quads the zone
# feeds. Track k of a zone is a shield where k is a multiple of 3, and slot j
# holds a pair on tracks 3j+1 and 3j+2.
set zones [dict create \
    c0L {0.0   1}   c0R {14.0 -1}   c1L {14.0  1}   ccL {28.0 -1} \
    ccR {28.0  1}   c2R {42.0 -1}   c3L {42.0  1}   c3R {56.0 -1}]

# Bar levels (lower line). They keep 1.1 um from the summation lines and
# clear of the quad node stacks.
set bar_levels [dict create \
    m  30.6   c1 35.6   c2 37.7   r  48.8   u1 53.8 \
    u2 55.9   t1 67.0   t2 69.1   t3 71.2   t4 73.3]

# Net number, trunk zone and slot, bar, spine zone and slot of the arm to the
# first quad (A) and to the second (B)
set trees {
    1   ccL 3   m    c1L 1   c2R 2
    2   ccL 2   c1   c2R 1   c1L 2
    3   ccL 1   c2   c0R 2   c3L 1
    4   ccL 0   r    c3L 1   c0R 1
    5   c3R 2   u1   c1L 1   c2R 0
    6   c3R 3   u2   c2R 1   c1L 0
    8   ccR 3   t1   c0R 1   c3L 0
    7   ccR 2   t2   c3L 1   c0R 0
    10  ccR 1   t3   c0L 1   c3R 1
    9   ccR 0   t4   c0L 0   c3R 0
}

# Trunks leave their tops away from the array centre
set peel_sides [dict create ccL left ccR right c3R right]

# Feeder levels in a quad (lower line), above and below the gates
set feeder_up   10.3
set feeder_down 7.9

# Fill-in feeder levels (lower line) in the ring row above the top fill-in row
set fill_levels [dict create 10 83.0 9 85.1 8 87.2]

# Trunks are equal, and the lowest trunk top clears the fill-in feeders
set trunk_top_lowest 90.0

proc track_x {zone k} {
    global zones pitch_m2
    lassign [dict get $zones $zone] strap sign
    return [expr {$strap + $sign * $pitch_m2 * $k}]
}

# The two data lines of a slot, lower x first
proc slot_lines {zone slot} {
    return [lsort -real [list [track_x $zone [expr {3 * $slot + 1}]] \
                             [track_x $zone [expr {3 * $slot + 2}]]]]
}

# The shields of a slot, the one nearer x first
proc slot_shields {zone slot near} {
    set a [track_x $zone [expr {3 * $slot}]]
    set b [track_x $zone [expr {3 * $slot + 3}]]
    if {abs($a - $near) <= abs($b - $near)} {return [list $a $b]}
    return [list $b $a]
}

# Whether a pair's two lines swap order at a corner, where a bar travelling
# left or right turns into a spine, or a spine travelling up or down turns
# into a feeder
proc bar_turn {travel spine} {
    if {$spine eq "through"} {set spine up}
    return [expr {($travel eq "left") == ($spine eq "up") ? 0 : 1}]
}

proc spine_turn {travel side} {
    return [expr {($travel eq "up") == ($side eq "right") ? 1 : 0}]
}

#-------------------------------------------------------------------------------
# Taps
#-------------------------------------------------------------------------------

# A tap is one feeder pair off a spine, with its lower line, the side it
# leaves towards, its kind and the gates of each pole by leaf column.
set taps [dict create]

proc add_gate {number arm key pole x y} {
    global taps
    dict set taps $number $arm $key gates $pole $x \
        [concat [expr {[dict exists $taps $number $arm $key gates $pole $x] ?
                       [dict get $taps $number $arm $key gates $pole $x] : {}}] $y]
}

proc spine_of {number arm} {
    global trees
    foreach {n tz ts bar az as bz bs} $trees {
        if {$n == $number} {
            return [expr {$arm eq "A" ? [list $az $as] : [list $bz $bs]}]
        }
    }
    error "no tree for $number"
}

# One quad, with the net of each cell (BL BR TL TR) and its leaf direction
proc quad_taps {qx qy arm cells down} {
    global feeder_up feeder_down gate_y quad_height taps
    lassign [quad_origin $qx $qy] x0 y0
    foreach corner {0 1 2 3} number $cells is_down $down {
        set right [expr {$corner % 2}]
        set y [expr {$corner / 2 ? $y0 + $quad_height - $gate_y : $y0 + $gate_y}]
        set key q$qx$qy
        set level [expr {$y0 + ($is_down ? $feeder_down : $feeder_up)}]
        lassign [slot_lines {*}[spine_of $number $arm]] spine
        dict set taps $number $arm $key level $level
        dict set taps $number $arm $key side [expr {$x0 + 7.0 > $spine ? "right" : "left"}]
        dict set taps $number $arm $key kind [expr {$is_down ? "down" : "up"}]
        foreach pole {P N} offset {5.435 6.465} {
            set x [expr {$right ? $x0 + 14.0 - $offset : $x0 + $offset}]
            add_gate $number $arm $key $pole $x $y
        }
    }
}

foreach {segment qx qy numbers} $segments {
    if {$segment eq "B"} {
        quad_taps $qx $qy A $binary_first $binary_down_first
        quad_taps [expr {3 - $qx}] [expr {3 - $qy}] B $binary_second $binary_down_second
    } else {
        set cells [lrepeat 4 [lindex $numbers 0]]
        quad_taps $qx $qy A $cells {0 0 0 0}
        quad_taps [expr {3 - $qx}] [expr {3 - $qy}] B $cells {0 0 0 0}
    }
}

# Fill-in rows: the top row hangs off arm A, its point image off arm B
foreach row {8 -1} arm {A B} {
    set cells [expr {$row > 0 ? $fill_top : [lreverse $fill_top]}]
    set y_gate [lindex [cell_point 0 $row 0 $gate_y] 1]
    foreach column {0 1 2 3 4 5 6 7} number $cells {
        set level [dict get $fill_levels $number]
        if {$row < 0} {set level [expr {2 * $centre_y - $level - $pitch_m3}]}
        dict set taps $number $arm fill level $level
        dict set taps $number $arm fill side [expr {$row > 0 ? "right" : "left"}]
        dict set taps $number $arm fill kind fill
        foreach pole {P N} offset {5.435 6.465} {
            set x [lindex [cell_point $column $row $offset 0] 0]
            add_gate $number $arm fill $pole $x $y_gate
        }
    }
}

#-------------------------------------------------------------------------------
# Tree geometry
#-------------------------------------------------------------------------------

# Drawn pieces are collected first, data wires as {net layer arm x1 y1 x2 y2}
# and shields as {layer x1 y1 x2 y2} along their centre lines.
set data_wires {}
set data_vias  {}
set shields    {}
set slot_use   [dict create]

proc data2 {net arm x y1 y2} {
    global data_wires
    lappend data_wires [list $net metal2 $arm $x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}]]
}

proc data3 {net arm y x1 x2} {
    global data_wires
    lappend data_wires [list $net metal3 $arm [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] $y]
}

proc shield2 {x y1 y2} {
    global shields
    lappend shields [list metal2 $x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}]]
}

proc shield3 {y x1 x2} {
    global shields
    lappend shields [list metal3 [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] $y]
}

proc use_slot {zone slot y1 y2} {
    global slot_use
    set key $zone,$slot
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    if {[dict exists $slot_use $key]} {
        lassign [dict get $slot_use $key] a b
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    dict set slot_use $key [list $low $high]
}

set tree_bars [dict create]
foreach {number trunk_zone trunk_slot bar zone_a slot_a zone_b slot_b} $trees {
    dict set tree_bars $number [dict get $bar_levels $bar]
}
set lowest_bar [tcl::mathfunc::min {*}[dict values $bar_levels]]
set trunk_length [expr {$trunk_top_lowest - $lowest_bar}]
set trunk_tops [dict create]

foreach {number trunk_zone trunk_slot bar zone_a slot_a zone_b slot_b} $trees {
    set y_bar [dict get $bar_levels $bar]
    set y_line [dict create P $y_bar N [expr {$y_bar + $pitch_m3}]]

    # Trunk lines land on the bar. The line on the outside of the turn at
    # the trunk top lands on the upper bar line, and P takes the lower one.
    set trunk_lines [slot_lines $trunk_zone $trunk_slot]
    set peel [dict get $peel_sides $trunk_zone]
    set upper_index [expr {$peel eq "left" ? 1 : 0}]
    set x_trunk [dict create]
    foreach index {0 1} x $trunk_lines {
        dict set x_trunk [expr {$index == $upper_index ? "N" : "P"}] $x
    }
    foreach pole {P N} {
        set net SW$pole$number
        set x [dict get $x_trunk $pole]
        set y [dict get $y_line $pole]
        data2 $net trunk $x $y [expr {$y + $trunk_length}]
        lappend data_vias [list $x $y]
    }
    set x_mid [expr {([dict get $x_trunk P] + [dict get $x_trunk N]) / 2.0}]
    dict set trunk_tops $number [list $trunk_zone $trunk_slot $peel \
        [dict get $x_trunk P] [expr {$y_bar + $trunk_length}] \
        [dict get $x_trunk N] [expr {$y_bar + $pitch_m3 + $trunk_length}]]
    use_slot $trunk_zone $trunk_slot $y_bar [expr {$y_bar + $trunk_length - 1.6}]

    # Spine lines per arm, joined to the bar lines as at a corner
    set x_spine [dict create]
    set ends [dict create]
    foreach arm {A B} zone [list $zone_a $zone_b] slot [list $slot_a $slot_b] {
        set spine_lines [slot_lines $zone $slot]
        set levels {}
        dict for {key tap} [dict get $taps $number $arm] {lappend levels [dict get $tap level]}
        set above [expr {[tcl::mathfunc::max {*}$levels] > $y_bar}]
        set below [expr {[tcl::mathfunc::min {*}$levels] < $y_bar}]
        set direction [expr {$above && $below ? "through" : ($above ? "up" : "down")}]
        set travel [expr {[lindex $spine_lines 0] < $x_mid ? "left" : "right"}]
        set swap [bar_turn $travel $direction]
        foreach pole {P N} index {0 1} {
            dict set x_spine $arm $pole [lindex $spine_lines [expr {$swap ? 1 - $index : $index}]]
        }
        dict set taps $number $arm spine [list $zone $slot $direction]
        dict lappend ends $travel [list [lindex $spine_lines 0] $arm $zone $slot $direction]
    }

    # The bar runs from the trunk to the farthest spine on each side
    foreach pole {P N} {
        set net SW$pole$number
        set y [dict get $y_line $pole]
        set x_from [dict get $x_trunk $pole]
        foreach side {left right} {
            if {![dict exists $ends $side]} continue
            set far {}
            foreach end [dict get $ends $side] {
                lassign $end x arm
                set x_to [dict get $x_spine $arm $pole]
                lappend data_vias [list $x_to $y]
                if {$far eq {} || abs($x_to - $x_from) > abs([lindex $far 0] - $x_from)} {
                    set far [list $x_to $arm]
                }
            }
            data3 $net [lindex $far 1] $y $x_from [lindex $far 0]
        }
    }

    # Bar shields. At each end the outer one reaches the far shield of the
    # slot there and the inner one stops at the near shield; a trunk at an
    # end counts as a spine going up.
    set extremes {}
    foreach side {left right} {
        if {[dict exists $ends $side]} {
            set sorted [lsort -real -index 0 [dict get $ends $side]]
            set end [expr {$side eq "left" ? [lindex $sorted 0] : [lindex $sorted end]}]
            lappend extremes [lrange $end 2 4]
        } else {
            lappend extremes [list $trunk_zone $trunk_slot up]
        }
    }
    set x_inside [expr {([lindex [slot_lines {*}[lrange [lindex $extremes 0] 0 1]] 0] +
                         [lindex [slot_lines {*}[lrange [lindex $extremes 1] 0 1]] 0]) / 2.0}]
    set shield_ends [dict create low {} high {}]
    foreach extreme $extremes {
        lassign $extreme zone slot direction
        lassign [slot_shields $zone $slot $x_inside] near far
        set outer [expr {$direction eq "down" ? "high" : "low"}]
        foreach which {low high} {
            dict lappend shield_ends $which \
                [expr {$which eq $outer && $direction ne "through" ? $far : $near}]
        }
    }
    shield3 [expr {$y_bar - $pitch_m3}] {*}[dict get $shield_ends low]
    shield3 [expr {$y_bar + 2 * $pitch_m3}] {*}[dict get $shield_ends high]

    # Spines, feeders and leaves
    foreach arm {A B} {
        lassign [dict get $taps $number $arm spine] zone slot direction
        set spine_lines [slot_lines $zone $slot]
        set low $y_bar
        set high [expr {$y_bar + $pitch_m3}]
        dict for {key tap} [dict get $taps $number $arm] {
            if {$key eq "spine"} continue
            set level [dict get $tap level]
            set side [dict get $tap side]
            set tap_lines [list $level [expr {$level + $pitch_m3}]]
            set swap [spine_turn [expr {$level > $y_bar ? "up" : "down"}] $side]
            set sign [expr {$side eq "right" ? 1 : -1}]
            foreach pole {P N} {
                set net SW$pole$number
                set x_s [dict get $x_spine $arm $pole]
                set y_f [lindex $tap_lines [expr {[lsearch $spine_lines $x_s] ^ $swap}]]
                set far $x_s
                dict for {x ys} [dict get $tap gates $pole] {
                    if {$sign * ($x - $far) > 0} {set far $x}
                    set y_low  [tcl::mathfunc::min $y_f {*}$ys]
                    set y_high [tcl::mathfunc::max $y_f {*}$ys]
                    lappend data_wires [list $net metal2 $arm $x $y_low $x $y_high 0.32]
                    lappend data_vias [list $x $y_f]
                }
                data3 $net $arm $y_f $x_s $far
                lappend data_vias [list $x_s $y_f]
                dict set taps $number $arm $key far $pole $far
                dict set taps $number $arm $key spine_end $pole $y_f
            }
            set low  [expr {min($low, $level)}]
            set high [expr {max($high, $level + $pitch_m3)}]
        }
        foreach pole {P N} {
            set net SW$pole$number
            set ys [list [dict get $y_line $pole]]
            dict for {key tap} [dict get $taps $number $arm] {
                if {$key eq "spine"} continue
                lappend ys [dict get [dict get $tap spine_end] $pole]
            }
            data2 $net $arm [dict get $x_spine $arm $pole] \
                [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
        use_slot $zone $slot $low $high
    }
}

# Feeder shields. At a corner the outer one reaches back to the spine's far
# shield, and off a through spine both start at the near one.
dict for {number arms} $taps {
    dict for {arm entries} $arms {
        lassign [dict get $entries spine] zone slot direction
        set y_bar [dict get $tree_bars $number]
        dict for {key tap} $entries {
            if {$key eq "spine"} continue
            set level [dict get $tap level]
            set sign [expr {[dict get $tap side] eq "right" ? 1 : -1}]
            set spine_x [lindex [slot_lines $zone $slot] 0]
            lassign [slot_shields $zone $slot [expr {$spine_x + $sign * 5.0}]] near far
            set far_x [expr {$sign > 0 ? max([dict get $tap far P], [dict get $tap far N])
                                       : min([dict get $tap far P], [dict get $tap far N])}]
            set end [expr {$far_x + $sign * 0.55}]
            set up [expr {$level > $y_bar}]
            set last 1
            dict for {other entry} $entries {
                if {$other eq "spine" || $other eq $key} continue
                set l2 [dict get $entry level]
                if {($up && $l2 > $level) || (!$up && $l2 < $level)} {set last 0}
            }
            set outer [expr {$up ? "high" : "low"}]
            foreach which {low high} y [list [expr {$level - $pitch_m3}] [expr {$level + 2 * $pitch_m3}]] {
                set start [expr {$last && $which eq $outer ? $far : $near}]
                set stop $end
                # A down feeder's lower shield stops short of the quad's P node
                # stack, which sits on the same level.
                if {$which eq "low" && [dict get $tap kind] eq "down"} {
                    set x0 [expr {14.0 * floor($far_x / 14.0)}]
                    set stop [expr {$sign > 0 ? min($end, $x0 + 4.65) : max($end, $x0 + 5.85)}]
                }
                shield3 $y $start $stop
            }
        }
    }
}

#-------------------------------------------------------------------------------
# Padding strip
#-------------------------------------------------------------------------------

# Pairs turn off the trunk bundles into their columns outermost first, so
# that no run crosses another. Neighbouring columns keep 0.8 um apart, so that
# their shields never meet.
#
# Net number, column edge next to the trunk, far edge, metal2 serpentine legs
set columns {
    4   27.0   18.6   7
    3   17.8    9.4   7
    2    8.6    0.2   7
    1   -0.6   -9.0   7
    9   28.0   32.8   1
    10  33.6   43.2   1
    7   44.0   52.4   7
    8   53.2   59.6   1
    6   60.4   71.2   9
    5   72.0   82.8   9
}

set column_of [dict create]
foreach {number near far legs_v} $columns {
    dict set column_of $number [list $near $far $legs_v]
}

# Slack over the longest net's own padding
set padding_slack_m2 1.0
set padding_slack_m3 1.0

# Line at an offset from a centre line of alternating vertical (metal2) and
# horizontal (metal3) runs, in pitches to the left of travel
proc offset_line {points offset} {
    global pitch_m2 pitch_m3
    set levels {}
    set count [expr {[llength $points] / 2 - 1}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {abs($xa - $xb) < 1e-6} {
            set sign [expr {$yb > $ya ? -1 : 1}]
            lappend levels v [expr {$xa + $sign * $offset * $pitch_m2}]
        } else {
            set sign [expr {$xb > $xa ? 1 : -1}]
            lappend levels h [expr {$ya + $sign * $offset * $pitch_m3}]
        }
    }
    lassign $points x0 y0
    lassign [lrange $points end-1 end] xn yn
    set line {}
    set previous {}
    foreach {kind value} $levels {
        if {$previous eq {}} {
            lappend line [expr {$kind eq "v" ? [list $value $y0] : [list $x0 $value]}]
        } else {
            lassign $previous pkind pvalue
            lappend line [expr {$kind eq "h" ? [list $pvalue $value] : [list $value $pvalue]}]
        }
        set previous [list $kind $value]
    }
    lassign $previous kind value
    lappend line [expr {$kind eq "v" ? [list $value $yn] : [list $xn $value]}]
    return $line
}

proc line_lengths {line} {
    set m2 0.0
    set m3 0.0
    foreach a [lrange $line 0 end-1] b [lrange $line 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        set m2 [expr {$m2 + abs($yb - $ya)}]
        set m3 [expr {$m3 + abs($xb - $xa)}]
    }
    return [list $m2 $m3]
}

# Centre line of a pair's padding. Metal3 legs span a width from the side
# where the metal2 serpentine ends, and a part leg closes the run.
proc padding_path {number height_v legs_h span part} {
    global column_of trunk_tops pitch_m3
    lassign [dict get $trunk_tops $number] zone slot peel x_p y_p x_n y_n
    lassign [dict get $column_of $number] near far legs_v
    set sign [expr {$far > $near ? 1 : -1}]
    set x_c [expr {($x_p + $x_n) / 2.0}]
    set y_c [expr {min($y_p, $y_n) + $pitch_m3 / 2.0}]
    set x [expr {$near + $sign * 0.6}]
    # A column straight above its trunk needs no turn off it
    if {abs($x - $x_c) < 0.01} {
        set points [list $x_c [expr {min($y_p, $y_n)}]]
    } else {
        set points [list $x_c [expr {min($y_p, $y_n)}] $x_c $y_c]
    }
    set y_high [expr {$y_c + $height_v}]
    for {set leg 0} {$leg < $legs_v} {incr leg} {
        set up [expr {$leg % 2 == 0}]
        lappend points $x [expr {$up ? $y_c : $y_high}] $x [expr {$up ? $y_high : $y_c}]
        if {$leg < $legs_v - 1} {set x [expr {$x + $sign * 1.2}]}
    }
    # One pitch more between the serpentines keeps their shield cuts apart
    set y [expr {$y_high + ($legs_v > 1 ? 5 : 3) * $pitch_m3}]
    set toward [expr {abs($x - $far) < abs($x - $near) ? -$sign : $sign}]
    set ends [list $x [expr {$x + $toward * $span}]]
    set at 0
    for {set leg 0} {$leg < $legs_h} {incr leg} {
        set to [expr {1 - $at}]
        lappend points [lindex $ends $at] $y [lindex $ends $to] $y
        set at $to
        set y [expr {$y + 3 * $pitch_m3}]
    }
    set step [expr {$at == 0 ? $toward : -$toward}]
    set x [lindex $ends $at]
    lappend points $x $y [expr {$x + $step * $part}] $y
    # Drop points that repeat and merge runs that go on in one direction
    set merged {}
    foreach {px py} $points {
        if {[llength $merged] >= 2} {
            lassign [lrange $merged end-1 end] bx by
            if {abs($bx - $px) < 1e-6 && abs($by - $py) < 1e-6} continue
        }
        if {[llength $merged] >= 4} {
            lassign [lrange $merged end-3 end] ax ay bx by
            if {(abs($ax - $bx) < 1e-6 && abs($bx - $px) < 1e-6) ||
                (abs($ay - $by) < 1e-6 && abs($by - $py) < 1e-6)} {
                set merged [lreplace $merged end-1 end $px $py]
                continue
            }
        }
        lappend merged $px $py
    }
    return $merged
}

# P sits on its trunk line's side of the centre line
proc pole_offsets {number} {
    global trunk_tops
    lassign [dict get $trunk_tops $number] zone slot peel x_p y_p x_n y_n
    set p_offset [expr {$x_p < $x_n ? 0.5 : -0.5}]
    return [list P $p_offset N [expr {-$p_offset}]]
}

proc pole_line {number pole points} {
    global trunk_tops
    lassign [dict get $trunk_tops $number] zone slot peel x_p y_p x_n y_n
    set line [offset_line $points [dict get [pole_offsets $number] $pole]]
    lset line 0 1 [expr {$pole eq "P" ? $y_p : $y_n}]
    return $line
}

# Base lengths of the trees before padding
proc wire_sums {} {
    global data_wires
    set sums [dict create]
    foreach wire $data_wires {
        lassign $wire net layer arm x1 y1 x2 y2
        set add [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        dict set sums $net $layer [expr {([dict exists $sums $net $layer] ?
                                         [dict get $sums $net $layer] : 0.0) + $add}]
    }
    return $sums
}
set base [wire_sums]

# What each line still lacks of the targets
proc remainders {number points} {
    global base target_m2 target_m3
    set result [dict create]
    foreach pole {P N} {
        lassign [line_lengths [pole_line $number $pole $points]] m2 m3
        set net SW$pole$number
        dict set result $pole [list [expr {$target_m2 - [dict get $base $net metal2] - $m2}] \
                                    [expr {$target_m3 - [dict get $base $net metal3] - $m3}]]
    }
    return $result
}

proc worst {result index} {
    return [expr {min([lindex [dict get $result P] $index], [lindex [dict get $result N] $index])}]
}

# Targets from the longest net with the shortest padding
set target_m2 0.0
set target_m3 0.0
foreach {number near far legs_v} $columns {
    set height [expr {$legs_v > 1 ? 1.4 : 0.0}]
    set points [padding_path $number $height 0 0.0 0.4]
    foreach pole {P N} {
        lassign [line_lengths [pole_line $number $pole $points]] m2 m3
        set net SW$pole$number
        set target_m2 [expr {max($target_m2, [dict get $base $net metal2] + $m2 + 0.4)}]
        set target_m3 [expr {max($target_m3, [dict get $base $net metal3] + $m3)}]
    }
}
set target_m2 [expr {$target_m2 + $padding_slack_m2}]
set target_m3 [expr {$target_m3 + $padding_slack_m3}]

# Serpentine sizes
set padding [dict create]
foreach {number near far legs_v} $columns {
    set height [expr {$legs_v > 1 ? 1.4 : 0.0}]
    set width [expr {abs($far - $near)}]
    set widest [expr {$legs_v > 1 ? 1.2 * ($legs_v - 1) : $width - 2.4}]
    set left [remainders $number [padding_path $number $height 0 0.0 0.0]]
    set need [expr {[worst $left 1] - 0.2}]
    set spread [expr {abs([lindex [dict get $left P] 1] - [lindex [dict get $left N] 1])}]

    # The fewest metal3 legs of at least 2.4 um that fit, with a part leg
    # that leaves room for the lines' own ends
    set choice {}
    if {$need + $spread <= $width - 2.0} {
        set choice [list 0 0.0 [expr {max(0.8, $need)}]]
    }
    for {set legs_h 1} {$legs_h <= 60 && $choice eq {}} {incr legs_h} {
        set limit [expr {$legs_v > 1 ? $widest : $width - 1.9}]
        set span [expr {min($limit, ($need + (0.6 + $spread) / 2.0) / ($legs_h + 0.5))}]
        set part [expr {$need - $legs_h * $span}]
        if {$span < 2.4 || $part < 0.8 || $part + $spread > $span - 0.6} continue
        set left [remainders $number [padding_path $number $height $legs_h $span $part]]
        if {[worst $left 0] < 0.6} continue
        set choice [list $legs_h $span $part]
    }
    if {$choice eq {}} {
        puts "padding does not fit column $number"
        set choice [list 0 0.0 [expr {max(0.8, min($need, $width - 2.0 - $spread))}]]
    }
    lassign $choice legs_h span part
    set left [remainders $number [padding_path $number $height $legs_h $span $part]]
    set height [expr {max($height, $height + ([worst $left 0] - 0.6) / $legs_v)}]
    dict set padding $number [list $height $legs_h $span $part]
}

# Draw a line along a centre line. Runs of a shield that would turn back on
# themselves at a tight inner corner, or are too short to draw, are left out.
proc draw_line {kind net line points} {
    global data_vias
    set index 0
    foreach a [lrange $line 0 end-1] b [lrange $line 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] pa qa pb qb
        set forward [expr {($xb - $xa) * ($pb - $pa) + ($yb - $ya) * ($qb - $qa)}]
        incr index
        if {$forward <= 1e-6} continue
        if {$kind ne "data" && abs($xb - $xa) + abs($yb - $ya) < 1.0} continue
        if {$kind eq "data"} {
            if {abs($xa - $xb) < 1e-6} {data2 $net pad $xa $ya $yb} else {data3 $net pad $ya $xa $xb}
        } elseif {abs($xa - $xb) < 1e-6} {
            shield2 $xa $ya $yb
        } else {
            shield3 $ya $xa $xb
        }
    }
    if {$kind eq "data"} {
        foreach corner [lrange $line 1 end-1] {lappend data_vias $corner}
    }
}

# Each line ends on its own. Its last metal3 run goes on by what it lacks of
# the metal3 target, and it rises by what it lacks of metal2. A line held back
# to keep the two rises 0.4 um apart makes up the rest in a tail of at least
# 0.8 um at its port, away from its partner.
set port_spots [dict create]
set last_runs [dict create]
dict for {number sizes} $padding {
    set points [padding_path $number {*}$sizes]
    lassign [dict get $trunk_tops $number] zone slot peel x_p y_p x_n y_n
    foreach offset {1.5 -1.5} {
        set line [offset_line $points $offset]
        lset line 0 1 [expr {min($y_p, $y_n) - $pitch_m3}]
        draw_line shield {} $line $points
    }
    set lines [dict create]
    set reach [dict create]
    lassign [lrange $points end-3 end] xa ya xb yb
    set step [expr {$xb > $xa ? 1 : -1}]
    set left [remainders $number $points]
    foreach pole {P N} {
        set line [pole_line $number $pole $points]
        dict set lines $pole $line
        lassign [lindex $line end] x y
        dict set reach $pole [expr {$step * ($x + $step * [lindex [dict get $left $pole] 1])}]
    }
    dict set last_runs $number [expr {max([lindex [dict get $lines P] end 1], [lindex [dict get $lines N] end 1])}]

    # Ends stay in the column; a pair that cannot fit comes out short, which
    # only a changed tree (a planted fault) can cause
    lassign [dict get $column_of $number] near far
    set low  [expr {min($step * ($near + $step * 0.4), $step * ($far - $step * 0.4))}]
    set high [expr {max($step * ($near + $step * 0.4), $step * ($far - $step * 0.4))}]
    foreach pole {P N} {
        set a [dict get $reach $pole]
        if {$a < $low || $a > $high} {
            puts [format "padding short SW%s%s by %.2f" $pole $number [expr {max($low - $a, $a - $high)}]]
            dict set reach $pole [expr {min($high, max($low, $a))}]
        }
    }
    set gap [expr {[dict get $reach P] - [dict get $reach N]}]
    set tails [dict create P 0.0 N 0.0]
    if {abs($gap) < 0.4} {
        set behind [expr {$gap < 0 ? "P" : "N"}]
        set tail [expr {max(0.8, 0.4 - abs($gap))}]
        dict set tails $behind $tail
        dict set reach $behind [expr {[dict get $reach $behind] - $tail}]
    }
    foreach pole {P N} {
        set net SW$pole$number
        set line [dict get $lines $pole]
        lassign [lindex $line end] x y
        set x_end [expr {$step * [dict get $reach $pole]}]
        lset line end [list $x_end $y]
        draw_line data $net $line $points
        lappend data_vias [list $x_end $y]
        set rise [lindex [dict get $left $pole] 0]
        data2 $net pad $x_end $y [expr {$y + $rise}]
        set y [expr {$y + $rise}]
        set tail [dict get $tails $pole]
        set layer metal2
        if {$tail > 0.001} {
            set away [expr {[dict get $reach $pole] < [dict get $reach [expr {$pole eq "P" ? "N" : "P"}]] ? -$step : $step}]
            lappend data_vias [list $x_end $y]
            data3 $net pad $y $x_end [expr {$x_end + $away * $tail}]
            set x_end [expr {$x_end + $away * $tail}]
            set layer metal3
        }
        dict set port_spots $net [list $x_end $y $layer]
        if {$rise < 0.399} {puts [format "padding short %s %.3f" $net $rise]}
    }
}
# Trim stubs, trimmed from the capacitance extraction (make array-caps)
# until the twenty data nets agree. Each stub steps 1.2 um sideways on
# metal3 above the shield of the pair's last run and rises on metal2 by the
# length given.
set trims [dict create \
    SWP1   39.1   SWN1   57.0   SWP2   63.6   SWN2   73.0   SWP3   66.5   SWN3   62.4 \
    SWP4   64.6   SWN4   54.6   SWP5   51.2   SWN5   60.3   SWP6   55.2   SWN6   55.2 \
    SWP7   55.5   SWN7   50.6   SWP8    0.0   SWN8    1.4   SWP9    1.0   SWN9   14.3 \
    SWP10  27.4   SWN10  26.2]

# A step goes away from its partner where the column leaves room. It keeps
# a pitch in height from its partner's port and step, and from its own port
# when it has to turn back over it.
set steps [dict create]
set sides [dict create]
dict for {net stub} $trims {
    if {$stub < 0.001} continue
    lassign [dict get $port_spots $net] x y
    set number [string range $net 3 end]
    set partner [expr {[string index $net 2] eq "P" ? "SWN" : "SWP"}]$number
    set away [expr {$x < [lindex [dict get $port_spots $partner] 0] ? -1 : 1}]
    lassign [dict get $column_of $number] near far
    set y_step [expr {max($y, [dict get $last_runs $number] + 2 * $pitch_m3)}]
    if {$x + $away * 1.2 < min($near, $far) + 0.6 || $x + $away * 1.2 > max($near, $far) - 0.6} {
        set away [expr {-$away}]
        set y_step [expr {max($y_step, $y + $pitch_m3)}]
    }
    dict set steps $net $y_step
    dict set sides $net $away
}
foreach net [lsort [dict keys $steps]] {
    set number [string range $net 3 end]
    set partner [expr {[string index $net 2] eq "P" ? "SWN" : "SWP"}]$number
    set others [list [lindex [dict get $port_spots $partner] 1]]
    if {[dict exists $steps $partner] && $net > $partner} {lappend others [dict get $steps $partner]}
    set y_step [dict get $steps $net]
    for {set tries 0} {$tries < 40} {incr tries} {
        set clash 0
        foreach other $others {
            if {abs($other - $y_step) < $pitch_m3 - 0.001} {set clash 1}
        }
        if {!$clash} break
        set y_step [expr {$y_step + 0.1}]
    }
    dict set steps $net $y_step
}

dict for {net y_step} $steps {
    lassign [dict get $port_spots $net] x y layer
    set number [string range $net 3 end]
    set partner [expr {[string index $net 2] eq "P" ? "SWN" : "SWP"}]$number
    set away [dict get $sides $net]
    if {$y_step > $y + 0.001} {
        if {$layer eq "metal3"} {lappend data_vias [list $x $y]}
        data2 $net trim $x $y $y_step
        set layer metal2
    }
    set x_stub [expr {$x + $away * 1.2}]
    if {$layer eq "metal2"} {lappend data_vias [list $x $y_step]}
    data3 $net trim $y_step $x $x_stub
    lappend data_vias [list $x_stub $y_step]
    data2 $net trim $x_stub $y_step [expr {$y_step + [dict get $trims $net]}]
}

dict for {number sizes} $padding {
    lassign $sizes height legs_h span part
    puts [format "padding %-3s height %.2f, %d legs of %.2f and %.2f" $number $height $legs_h $span $part]
}
puts [format "padding targets %.2f %.2f" $target_m2 $target_m3]

#-------------------------------------------------------------------------------
# Zone shields and core straps
#-------------------------------------------------------------------------------

# A zone shield spans the slots either side of it and reaches past their
# turns, where the bar and feeder shields meet it.
dict for {zone spec} $zones {
    set slots {}
    foreach key [dict keys $slot_use $zone,*] {lappend slots [lindex [split $key ,] 1]}
    if {$slots eq {}} continue
    for {set j 0} {$j <= [tcl::mathfunc::max {*}$slots] + 1} {incr j} {
        set spans {}
        foreach slot [list [expr {$j - 1}] $j] {
            if {[dict exists $slot_use $zone,$slot]} {
                lappend spans {*}[dict get $slot_use $zone,$slot]
            }
        }
        if {$spans eq {}} continue
        shield2 [track_x $zone [expr {3 * $j}]] \
            [expr {[tcl::mathfunc::min {*}$spans] - 0.9}] \
            [expr {[tcl::mathfunc::max {*}$spans] + 0.9}]
    }
}

# Data vias and quad node stacks, by metal2 track
set data_via_index [dict create]
set node_spots {}
for {set qx 0} {$qx < 4} {incr qx} {
    for {set qy 0} {$qy < 4} {incr qy} {
        lassign [quad_origin $qx $qy] x0 y0
        foreach node [list $node_p $node_n] {
            lappend node_spots [list [expr {$x0 + [lindex $node 0]}] [expr {$y0 + [lindex $node 1]}]]
        }
    }
}
foreach spot [concat $data_vias $node_spots] {
    dict lappend data_via_index [expr {round([lindex $spot 0] / 0.4)}] $spot
}

set core_straps {0 14 28 42 56}
foreach x $core_straps {
    vss_strap $x [expr {$ring_bottom + 0.2}] [expr {$ring_top - 0.2}]
}

#-------------------------------------------------------------------------------
# Draw the trees
#-------------------------------------------------------------------------------

proc point {x y} {return [list [grid $x] [grid $y]]}

foreach wire $data_wires {
    lassign $wire net layer arm x1 y1 x2 y2 width
    if {$layer eq "metal2"} {
        wire2 $net $arm $x1 $y1 $y2 $width
    } else {
        wire3 $net $arm $y1 $x1 $x2
    }
}
set drawn_vias {}
foreach spot $data_vias {lappend drawn_vias [point {*}$spot]}
foreach spot [lsort -unique $drawn_vias] {via2 {*}$spot}

# Shield ties and rail cuts
set rails [rail_cuts]
set verticals {}
foreach x $core_straps {
    lappend verticals [list $x [expr {$ring_bottom + 0.2}] [expr {$ring_top - 0.2}] strap]
}
foreach item $shields {
    lassign $item layer x1 y1 x2 y2
    if {$layer eq "metal2"} {lappend verticals [list $x1 $y1 $y2 shield]}
}

# Two cuts on one line keep 0.7 um apart, and a tie never lands on a strap's
# rail via.
proc near_cut {cuts x y} {
    if {![dict exists $cuts [grid $x]]} {return 0}
    foreach other [dict get $cuts [grid $x]] {
        if {abs($other - $y) < 0.7} {return 1}
    }
    return 0
}

set strap_cuts [dict create]
foreach x $core_straps {
    foreach y $rails {
        if {![near_data_via $x $y]} {dict lappend strap_cuts [grid $x] $y}
    }
}
set tie_cuts [dict create]
set tie_spots {}
foreach item $shields {
    lassign $item layer x1 y x2
    if {$layer ne "metal3"} continue
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach vertical $verticals {
        lassign $vertical x ya yb
        if {$x < $x1 - 0.001 || $x > $x2 + 0.001 || $y < $ya - 0.001 || $y > $yb + 0.001} continue
        if {[near_cut $strap_cuts $x $y] || [near_cut $tie_cuts $x $y]} continue
        set crowded 0
        foreach spot $tie_spots {
            lassign $spot xs ys
            if {abs($xs - $x) < 0.7 && abs($ys - $y) < 0.7} {set crowded 1}
        }
        if {$crowded} continue
        via2 $x $y
        dict lappend tie_cuts [grid $x] $y
        lappend tie_spots [list $x $y]
    }
}
foreach item $shields {
    lassign $item layer x y1 x2 y2
    if {$layer ne "metal2"} continue
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    foreach y $rails {
        if {$y < $y1 + 0.2 || $y > $y2 - 0.2} continue
        if {[near_cut $strap_cuts $x $y] || [near_cut $tie_cuts $x $y]} continue
        if {[near_data_via $x $y]} continue
        via1 $x $y
        dict lappend strap_cuts [grid $x] $y
    }
}

set nets {}
for {set number 1} {$number <= 10} {incr number} {
    lappend nets SWP$number SWN$number
}

# Ports at the trunk tops. The padding and trim stubs hang beyond them as
# dead ends, so they load every net alike without adding series resistance
# ahead of the tree.
dict for {number top} $trunk_tops {
    lassign $top zone slot peel x_p y_p x_n y_n
    pin SWP$number metal2 $x_p [expr {$y_p - 0.3}]
    pin SWN$number metal2 $x_n [expr {$y_n - 0.3}]
}
#-------------------------------------------------------------------------------
# Shield check
#-------------------------------------------------------------------------------

# Every shield piece must reach a rail or a strap. A floating one couples to
# the data lines beside it as a net of its own and hides in their totals.
set pieces {}
foreach item $verticals {
    lassign $item x y1 y2 kind
    lappend pieces [list v $x $y1 $y2 [expr {$kind eq "strap"}]]
}
foreach item $shields {
    lassign $item layer x1 y x2
    if {$layer eq "metal3"} {lappend pieces [list h $y $x1 $x2 0]}
}
set parent {}
for {set i 0} {$i < [llength $pieces]} {incr i} {lappend parent $i}

proc root {i} {
    global parent
    while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
    return $i
}

proc unite {a b} {
    global parent
    lset parent [root $a] [root $b]
}

proc touches {piece x y} {
    lassign $piece kind c a b
    if {$kind eq "v"} {return [expr {abs($x - $c) < 0.001 && $y > $a - 0.001 && $y < $b + 0.001}]}
    return [expr {abs($y - $c) < 0.001 && $x > $a - 0.001 && $x < $b + 0.001}]
}

for {set i 0} {$i < [llength $pieces]} {incr i} {
    lassign [lindex $pieces $i] kind c a b
    for {set j [expr {$i + 1}]} {$j < [llength $pieces]} {incr j} {
        lassign [lindex $pieces $j] kind_j c_j a_j b_j
        set reach [expr {$kind eq "v" ? 0.2 : 0.3}]
        if {$kind eq $kind_j && abs($c - $c_j) < $reach + 0.001 && $a < $b_j + 0.001 && $a_j < $b + 0.001} {
            unite $i $j
        }
    }
}
foreach spot $tie_spots {
    set hits {}
    for {set i 0} {$i < [llength $pieces]} {incr i} {
        if {[touches [lindex $pieces $i] {*}$spot]} {lappend hits $i}
    }
    foreach i [lrange $hits 1 end] {unite [lindex $hits 0] $i}
}
set grounded [dict create]
for {set i 0} {$i < [llength $pieces]} {incr i} {
    lassign [lindex $pieces $i] kind c a b strap
    set tied $strap
    if {$kind eq "v" && [dict exists $strap_cuts [grid $c]]} {
        foreach y [dict get $strap_cuts [grid $c]] {
            if {$y > $a && $y < $b} {set tied 1}
        }
    }
    if {$tied} {dict set grounded [root $i] 1}
}
for {set i 0} {$i < [llength $pieces]} {incr i} {
    if {![dict exists $grounded [root $i]]} {
        lassign [lindex $pieces $i] kind c a b
        puts [format "floating shield %s %.2f %.2f %.2f" $kind $c $a $b]
    }
}

#-------------------------------------------------------------------------------
# Metal5 supply straps
#-------------------------------------------------------------------------------

# VSS runs over its metal2 strap and VDD beyond the bias straps, on the open
# side. Each is tied down between the rail cuts and clear of the outputs.
set strap5_x [dict create VSS 64.5 VDD 71.0]
set strap5_ties {-9.0 13.0 45.5 77.0}
dict for {name x} $strap5_x {
    rect metal5 [expr {$x - 0.8}] $strap_bottom [expr {$x + 0.8}] $strap_top
    set x_strap [dict get $strap_x $name]
    foreach y $strap5_ties {
        via2 $x_strap $y
        rect metal3 [expr {min($x_strap, $x) - 0.3}] [expr {$y - 0.2}] \
            [expr {max($x_strap, $x) + 0.3}] [expr {$y + 0.2}]
        square via3 $x $y 0.32
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 1.4}]
        via4 $x [expr {$y + 1.2}]
    }
}

#-------------------------------------------------------------------------------
# VSS mesh
#-------------------------------------------------------------------------------

proc rail_band {row} {
    global vss_low vss_high
    set a [lindex [cell_point 0 $row 0 $vss_low] 1]
    set b [lindex [cell_point 0 $row 0 $vss_high] 1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Magic fills a via area with a cut array. The metal on either side reaches
# past the area because the kit's deck wants more enclosure than Magic's own
# border, and metal5 needs 0.31 um round a via4 cut.
set via_layers [dict create \
    via1 {metal1 metal2 0.06} via2 {metal2 metal3 0.06} \
    via3 {metal3 metal4 0.06} via4 {metal4 metal5 0.15}]

proc via_array {via x1 y1 x2 y2} {
    global via_layers
    lassign [dict get $via_layers $via] lower upper margin
    rect $lower [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $upper [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $via $x1 $y1 $x2 $y2
}

proc via_stack {from to x1 y1 x2 y2} {
    foreach via {via1 via2 via3 via4} level {1 2 3 4} {
        if {$level >= $from && $level < $to} {via_array $via $x1 $y1 $x2 $y2}
    }
}

# Metal5 bands between the summation lines, joined by plates below and above
# them, with 1.6 um to every summation line.
set vss5_bands {{-7.0 9.85} {18.15 23.85} {32.15 37.85} {46.15 68.6}}
set vss5_plates [list [list $strap_bottom 2.8] [list 64.2 $strap_top]]
foreach band $vss5_bands {
    rect metal5 [lindex $band 0] $strap_bottom [lindex $band 1] $strap_top
}
foreach plate $vss5_plates {
    rect metal5 -7.0 [lindex $plate 0] 68.6 [lindex $plate 1]
}

# Every rail rises to metal5 in both ring columns, except where the output
# roots cross the right one on metal4.
set edge_stacks {{-6.4 -0.6} {56.6 62.4}}
set root_keepout {31.8 35.2}
for {set row -2} {$row <= 9} {incr row} {
    lassign [rail_band $row] low high
    set y1 [expr {$low + 0.15}]
    set y2 [expr {$high - 0.15}]
    foreach span $edge_stacks {
        lassign $span x1 x2
        lassign $root_keepout k1 k2
        if {$x1 > 0 && $y2 + 0.06 > $k1 && $y1 - 0.06 < $k2} continue
        via_stack 1 5 $x1 $y1 $x2 $y2
    }
}

# Rails to the metal2 strap on the open side
set x_vss [dict get $strap_x VSS]
for {set row -2} {$row <= 9} {incr row} {
    lassign [rail_band $row] low high
    rect metal1 63.0 $low [expr {$x_vss + 0.5}] $high
    via_array via1 [expr {$x_vss - 0.35}] [expr {$low + 0.15}] [expr {$x_vss + 0.35}] [expr {$high - 0.15}]
}

# Top of the metal2 strap to the top plate
via_stack 2 5 [expr {$x_vss - 0.59}] [expr {$strap_top - 2.8}] \
    [expr {$x_vss + 0.59}] [expr {$strap_top - 0.6}]

#-------------------------------------------------------------------------------
# Supply pins and output
#-------------------------------------------------------------------------------

# VSS is labelled on metal5 only. Magic's resistance extraction puts the
# port on the tile under a label, and a label on the metal2 strap left
# 3.6 mV between the port and every cell.
dict for {name x} $strap_x {
    if {$name ne "VSS"} {pin $name metal2 $x [expr {$strap_top - 0.3}]}
}
foreach y {88.0 65.0 40.0 15.0 -10.0} {
    pin VSS metal5 $x_vss $y
}

# Tree lengths per layer, with the trim stubs apart
foreach net [concat $nets IOUTP IOUTN] {
    foreach layer {metal2 metal3 metal4 metal5} {
        if {![dict exists $lengths $net $layer]} continue
        set total 0.0
        set parts {}
        set trim {}
        foreach arm {trunk A B pad tree trim} {
            if {![dict exists $lengths $net $layer $arm]} continue
            set value [dict get $lengths $net $layer $arm]
            if {$arm eq "trim"} {
                set trim [format ", trim %.2f" $value]
                continue
            }
            set total [expr {$total + $value}]
            lappend parts "$arm [format %.2f $value]"
        }
        puts [format "length %-6s %-6s %8.2f um  (%s)%s" $net $layer $total [join $parts ", "] $trim]
    }
}

select top cell
set bbox [box values]
puts "array bbox $bbox"

gds write $out_dir/khavo_array.gds
quit -noprompt
