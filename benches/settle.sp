settle: whole Khavo DAC, full-scale step held for 100 ns
*==============================================================================
* settle.sp  Whole-DAC full-scale step settling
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
.include build/stimulus/settle.spice

.options reltol=1e-4
.save v(ioutp) v(ioutn)

.control
set num_threads=1
tran 5p 215.5n 0 5p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* Step from code 0 to 63 at edge 57 (115 ns)
*------------------------------------------------------------------------------

* The final value is taken just before the last edge of a 100 ns hold, so a
* slow tail from the bias shows instead of hiding in the first period.
let edge = 115e-9
let last = 215e-9
meas tran initial avg output from=114.8n to=115n
meas tran final avg output from=214.8n to=215n
let lsb = (final - initial) / 63

let window = (time gt edge) * (time lt last)
let outside = abs(output - final) gt abs(lsb) / 2
let settling_ns = 1e9 * (vecmax(time * window * outside) - edge)

* The first period alone must end inside the band.
meas tran first_period avg output from=116.8n to=117n
let first_error_lsb = abs(first_period - final) / abs(lsb)

echo "settling_ns = $&settling_ns"
echo "first_error_lsb = $&first_error_lsb"
.endc
.end
