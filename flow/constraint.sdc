#==============================================================================
# constraint.sdc  Decoder clock, derate and port timing
#==============================================================================

current_design khavo_decoder

#------------------------------------------------------------------------------
# Figures, ns and pF
#------------------------------------------------------------------------------

# Transistor figures are from the latch_timing bench (schematic with
# estimated wire loads), ss_cold for the slow Liberty corner and ff_hot for
# the fast one.
set clk_period      2.0     ;# 500 MHz sample clock
set window_setup    0.30    ;# D stable before the CLK pin's rising edge, datasheet window
set window_hold     0.50    ;# D stable after it, datasheet window
set data_slew       0.03    ;# the board's 50 ps edges, 20% to 80%
set output_slew     0.15    ;# slowest T edge the setup search used, 20% to 80%
set output_load     0.0124  ;# buf_4 A pin (0.0024, tt Liberty) and 10 fF of wire, as the core estimates

#                           slow    fast
set tap_delay       [list   0.371   0.219 ]  ;# CLK pin to CKL, rising
set tap_slew        [list   0.166   0.099 ]  ;# CKL, 20% to 80%
set latch_skew      [list   0.000   0.004 ]  ;# CK after CKL
set latch_setup     [list   0.728   0.437 ]  ;# buffer and master setup, T edge before CK, worse edge
set latch_hold      [list  -0.081  -0.063 ]  ;# buffer against master hold, T edge after CK, worse edge

# One SDC serves both corners of a session, so it takes the figures of one
# corner, the slow one unless ::timing_corner is set. The flow repairs with
# the slow corner's, where setup and hold bind. The fast corner's input
# setup is then timed 0.15 ns too loosely, so every corner is judged alone
# with its own figures after routing.
set sdc_corner slow
if {[info exists ::timing_corner]} {
    set sdc_corner $::timing_corner
}
set column [lsearch -exact {slow fast} $sdc_corner]
if {$column < 0} {
    error "constraint.sdc: timing_corner must be slow or fast, not $sdc_corner"
}
foreach name {tap_delay tap_slew latch_skew latch_setup latch_hold} {
    set $name [lindex [set $name] $column]
}

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition $tap_slew [get_ports clk]

# Derate of the timing budget, 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

# The window is fixed at the CLK pin, and the decoder's clk pin follows it
# by the tap's insertion delay. Reset is held to the same window as D.
set data_inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -max [expr {$clk_period - $window_setup - $tap_delay}] $data_inputs
set_input_delay -clock clk -min [expr {$window_hold - $tap_delay}] $data_inputs
set_input_transition $data_slew $data_inputs

#------------------------------------------------------------------------------
# Outputs
#------------------------------------------------------------------------------

# Each output drives a segment buffer into a master latch, which closes at
# the rising edge of CK.
set segments [get_ports {t[*] b[*]}]
set_output_delay -clock clk -max [expr {$latch_setup - $latch_skew}] $segments
set_output_delay -clock clk -min [expr {-($latch_hold + $latch_skew)}] $segments
set_load $output_load $segments
set_max_transition $output_slew $segments
