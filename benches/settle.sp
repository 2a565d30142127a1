settle: whole Khavo DAC, full-scale steps up and down, each held 100 ns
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

* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol puts
* it back to 7.
.options reltol=1e-4 xtrtol=7
.save v(ioutp) v(ioutn)

.control
set num_threads=1

* A 50 ps step moves the band exit by over 100 ps, so the step stays at 20 ps.
tran 5p 241.5n 0 20p uic
let output = v(ioutp) - v(ioutn)
wrdata settle.txt output

*------------------------------------------------------------------------------
* Steps from code 0 to 63 at edge 20 (41 ns) and back at edge 70 (141 ns)
*------------------------------------------------------------------------------

* Each final value is taken just before the last edge of its 100 ns hold, so a
* slow tail from the bias shows instead of hiding in the first period. Levels
* start at 1 kV, so a failed measure fails every figure.
let edges = vector(3)
let edges[0] = 41e-9
let edges[1] = 141e-9
let edges[2] = 241e-9
let finals = vector(2)
let step = 0
while step lt 2
  let stop = edges[step + 1]
  let start = stop - 0.2e-9
  let level = 1e3
  meas tran level avg output from=$&start to=$&stop
  let finals[step] = level
  let step = step + 1
end
let lsb = abs(finals[0] - finals[1]) / 63

let settling = vector(2)
let first_error = vector(2)
let step = 0
while step lt 2
  let edge = edges[step]
  let last = edges[step + 1]
  let final = finals[step]
  let window = (time gt edge) * (time lt last)
  let excess = abs(output - final) - lsb / 2
  let last_outside = vecmax(time * window * (excess gt 0))

  * The exit is interpolated between the last time point outside the band and
  * the next, so the figure does not depend on the step. The search starts
  * 1 ps early because the time is passed as text with six decimals. An exit
  * that is not found reads as the whole hold.
  let search = last_outside - 1e-12
  let exit = last
  meas tran exit when excess=0 fall=1 td=$&search
  let settling[step] = 1e9 * (exit - edge)

  * The first period alone must end inside the band.
  let stop = edge + 2e-9
  let start = stop - 0.2e-9
  let first_period = 1e3
  meas tran first_period avg output from=$&start to=$&stop
  let first_error[step] = abs(first_period - final) / lsb
  let step = step + 1
end

let settling_up_ns = settling[0]
let settling_down_ns = settling[1]
let settling_ns = vecmax(settling)
let first_error_up_lsb = first_error[0]
let first_error_down_lsb = first_error[1]
let first_error_lsb = vecmax(first_error)

echo "settling_up_ns = $&settling_up_ns"
echo "settling_down_ns = $&settling_down_ns"
echo "settling_ns = $&settling_ns"
echo "first_error_up_lsb = $&first_error_up_lsb"
echo "first_error_down_lsb = $&first_error_down_lsb"
echo "first_error_lsb = $&first_error_lsb"
.endc
.end
