#==============================================================================
# clock_tree.tcl  One clock buffer for the decoder's ten registers
#==============================================================================

# The stock tree puts a level of leaf buffers under its root buffer, which
# costs about 0.2 ns at the slow corner on the register-to-latch path. The
# root alone drives ten registers, so each leaf's sinks move to the root's
# net and the leaves go. Timing is then repaired here, because the stock
# repair after the tree is skipped.
set block [ord::get_db_block]
set port_net [[$block findBTerm clk] getNet]

# Root buffer at the clock port
set roots {}
foreach iterm [$port_net getITerms] {
    if {[$iterm isInputSignal]} {
        lappend roots [$iterm getInst]
    }
}
if {[llength $roots] != 1} {
    error "clock_tree.tcl: expected one root buffer on clk, found [llength $roots]"
}
set root [lindex $roots 0]
set root_net {}
foreach iterm [$root getITerms] {
    if {[$iterm isOutputSignal]} {
        set root_net [$iterm getNet]
    }
}

# Leaf buffers: move their sinks, then remove them
set leaves 0
foreach iterm [$root_net getITerms] {
    set leaf [$iterm getInst]
    set master [[$leaf getMaster] getName]
    if {$leaf eq $root || ![$iterm isInputSignal] || ![string match {*__clkbuf_*} $master]} {
        continue
    }
    foreach leaf_iterm [$leaf getITerms] {
        if {![$leaf_iterm isOutputSignal]} {
            continue
        }
        set leaf_net [$leaf_iterm getNet]
        foreach sink [$leaf_net getITerms] {
            if {[$sink isInputSignal]} {
                $sink disconnect
                $sink connect $root_net
            }
        }
    }
    odb::dbInst_destroy $leaf
    odb::dbNet_destroy $leaf_net
    incr leaves
}
puts "clock_tree.tcl: removed $leaves leaf buffers under [$root getName]"

# Repair on the final tree
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
