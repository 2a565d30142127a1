ramp: whole Khavo DAC from power-up, every code up and down
*==============================================================================
* ramp.sp  Whole-DAC ramp, code error, latency and polarity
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

* Codes 0 to 63 are launched at the setup limit, 0.3 ns before their edge,
* and 63 to 0 at the hold limit, 0.5 ns after the edge before theirs.
.include build/stimulus/ramp.spice

* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol puts
* it back to 7.
.options reltol=1e-4 xtrtol=7
.save v(ioutp) v(ioutn)

.control
set num_threads=1
tran 5p 298n 0 50p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* Settled codes
*------------------------------------------------------------------------------

* Slot 18 + i carries ramp step i. Its value is read over the last 0.2 ns
* before edge 18 + i + 1 + latency, for latencies of 0, 1 and 2 periods.
* Each level starts at 1 kV, so a failed measure shows as a code error.
let settled = vector(384)
let i = 0
while i lt 384
  let step = i % 128
  let latency = floor(i / 128)
  let stop = 1e-9 + 2e-9 * (18 + step + 1 + latency)
  let start = stop - 0.2e-9
  let level = 1e3
  meas tran level avg output from=$&start to=$&stop
  let settled[i] = level
  let i = i + 1
end

*------------------------------------------------------------------------------
* Code error against each direction's endpoint line
*------------------------------------------------------------------------------

let error = vector(3)
let lsb_up = vector(3)
let codes = vector(64)
let latency = 0
while latency lt 3
  let base = 128 * latency
  let up = settled[base, base + 63]
  let down = settled[base + 64, base + 127]
  let lsb_up[latency] = (up[63] - up[0]) / 63
  let lsb_down = (down[0] - down[63]) / 63
  let error_up = vecmax(abs((up - up[0]) / lsb_up[latency] - codes))
  let error_down = vecmax(abs((down - down[63]) / lsb_down - (63 - codes)))
  let error[latency] = error_up
  if error_down gt error_up
    let error[latency] = error_down
  end
  let latency = latency + 1
end

let code_error_lsb = error[1]
let latency_cycles = 0
if error[0] gt error[1]
  let latency_cycles = 1
end
if error[latency_cycles] gt error[2]
  let latency_cycles = 2
end

* Polarity is +1 when v(IOUTP) - v(IOUTN) rises with code.
let polarity = lsb_up[1] / abs(lsb_up[1])
let fullscale_mv = 1e3 * abs(settled[128 + 63] - settled[128]) / 2

* Slot 12 lies inside the reset pulse, which forces code 32.
let reset_level = 1e3
meas tran reset_level avg output from=28.8n to=29n
let reset_code = (reset_level - settled[128]) / lsb_up[1]

echo "code_error_lsb = $&code_error_lsb"
echo "latency_cycles = $&latency_cycles"
echo "polarity = $&polarity"
echo "fullscale_mv = $&fullscale_mv"
echo "reset_code = $&reset_code"
.endc
.end
