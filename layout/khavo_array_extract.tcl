#===============================================================================
# khavo_array_extract.tcl  Capacitance extraction of the drawn array
#===============================================================================

set out_dir build/layout
if {[info exists env(KHAVO_LAYOUT_DIR)]} {set out_dir $env(KHAVO_LAYOUT_DIR)}

set ports {
    SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
    SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
    VBN VCN IOUTP IOUTN VDD VSS
}

crashbackups stop
drc off

#-------------------------------------------------------------------------------
# Layout and ports
#-------------------------------------------------------------------------------

cd $out_dir
gds read khavo_array.gds
load khavo_array
select top cell
expand

# The GDS keeps the labels but not their order, so the ports are numbered
# again in the schematic's order.
set index 0
foreach name $ports {
    incr index
    findlabel $name
    port make $index
}

# The array is flattened, as for LVS, so every coupling is seen in one cell.
select top cell
flatten khavo_array_flat
load khavo_array_flat

#-------------------------------------------------------------------------------
# Extraction
#-------------------------------------------------------------------------------

# Fingers of one device are merged into one instance with a multiplier. The
# kit's mismatch term divides by sqrt(w * l * mult), so mult is given the
# same value as m, and the merged device draws the spread of the fingers
# together.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o khavo_array.raw.spice

set source [open khavo_array.raw.spice r]
set text [read $source]
close $source
regsub -all -line { M=([0-9]+)$} $text { m=\1 mult=\1} text
regsub -all -line {^(\.subckt|\.ends) khavo_array_flat} $text {\1 khavo_array} text

# Magic lists the coupling capacitors in a different order from one build to
# the next, which moved the SFDR by up to 0.06 dB through the solver's
# ordering alone. They are sorted by their nodes and numbered again.
set lines {}
set capacitors {}
set first -1
foreach line [split $text "\n"] {
    if {[string match {C*} $line]} {
        if {$first < 0} {set first [llength $lines]}
        lappend capacitors [lrange $line 1 end]
    } else {
        lappend lines $line
    }
}
set numbered {}
set index 0
foreach capacitor [lsort -dictionary $capacitors] {
    lappend numbered "C$index [join $capacitor]"
    incr index
}
if {$first >= 0} {set lines [linsert $lines $first {*}$numbered]}

set netlist [open khavo_array.spice w]
puts -nonewline $netlist [join $lines "\n"]
close $netlist

quit -noprompt
