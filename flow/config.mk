#==============================================================================
# config.mk  Stock flow settings for the decoder
#==============================================================================

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECODER_ROOT := $(patsubst %/,%,$(dir $(DECODER_FLOW)))
LIBERTY      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME        = khavo_decoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(DECODER_ROOT)/rtl/khavo_decoder.sv
export SDC_FILE           = $(DECODER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Timing corners
#------------------------------------------------------------------------------

# The slow Liberty is slower than ss_cold, and the fast one is the kit's
# fastest, so hold is repaired against a corner beyond ff_hot.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The last repair sees estimated wires, so routed slack can fall a little
# below it.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The ports meet the DAC's D pins and the core's own segment buffers, so the
# flow adds no port buffers. Each would take about 0.19 ns at the slow
# corner out of a register-to-latch and pin-to-register budget that has
# little to spare.
export DONT_BUFFER_PORTS  = 1

# Hold is repaired with plain buffers. Each delay cell adds about 1 ns at the
# slow corner, more than the input window leaves, so the repair rejects them
# against setup and would otherwise insert nothing.
export DONT_USE_CELLS    += sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 \
                            sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__dlymetal6s2s_1 \
                            sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1 \
                            sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
                            sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
                            sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
                            sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# The kit's power grid needs a core of about 30 um for its met4 and met5
# straps, which is several times the decoder's cell area.
export DIE_AREA           = 0 0 43.24 43.52
export CORE_AREA          = 5.52 5.44 37.72 38.08
export PLACE_DENSITY      = 0.6

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------

# The tree loses its leaf level after it is built, and the timing repair
# that follows the tree runs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL          = $(DECODER_FLOW)/clock_tree.tcl

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(DECODER_FLOW)/corner_slack.tcl
