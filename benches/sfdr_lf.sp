sfdr_lf: whole Khavo DAC, full-scale tone at 5/128 fs
*==============================================================================
* sfdr_lf.sp  Whole-DAC tone at 5/128 fs for the SFDR script
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_array.spice
.include ip/khavo_latch.spice
.include ip/khavo_term.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/khavo_core.spice
.include benches/khavo_board.spice
.include benches/khavo_logic.spice
.include benches/khavo_data.spice
.include build/stimulus/sfdr_lf.spice

* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol puts
* it back to 7.
.options reltol=1e-4 xtrtol=7
.save v(ioutp) v(ioutn)

.control
set num_threads=1
tran 5p 298n 0 50p uic
let output = v(ioutp) - v(ioutn)

* The record's 128 periods start at edge 20, where tone index 0 reaches the
* output; scripts/sfdr.tcl reads it from 41 ns.
set wr_singlescale
set wr_vecnames
wrdata sfdr_lf.txt output
.endc
.end
