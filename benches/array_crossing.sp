array_crossing: Khavo array with latches and bias, each segment toggled alone
*==============================================================================
* array_crossing.sp  Segment crossing times of the array alone
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_array.spice
.include ip/khavo_latch.spice
.include ip/khavo_term.spice

*------------------------------------------------------------------------------
* Supply, reference and clock
*------------------------------------------------------------------------------

VDD   VDD  0 DC {vdd} PWL(0 0 1n {vdd})
IREF  VDD  IREF 100u

* 500 MHz, 50% points at 1 ns + n * 2 ns
VCLK  CLKS 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  CLKS CK 50

*------------------------------------------------------------------------------
* Latches and drivers, bias, array and termination
*------------------------------------------------------------------------------

XL1   D1  CK SWP1  SWN1  VDD 0 khavo_latch
XL2   D2  CK SWP2  SWN2  VDD 0 khavo_latch
XL3   D3  CK SWP3  SWN3  VDD 0 khavo_latch
XL4   D4  CK SWP4  SWN4  VDD 0 khavo_latch
XL5   D5  CK SWP5  SWN5  VDD 0 khavo_latch
XL6   D6  CK SWP6  SWN6  VDD 0 khavo_latch
XL7   D7  CK SWP7  SWN7  VDD 0 khavo_latch
XL8   D8  CK SWP8  SWN8  VDD 0 khavo_latch
XL9   D9  CK SWP9  SWN9  VDD 0 khavo_latch
XL10  D10 CK SWP10 SWN10 VDD 0 khavo_latch

XBIAS  IREF VBN VCN VDD 0 khavo_bias
XARRAY SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+      SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+      VBN VCN IOUTP IOUTN VDD 0 khavo_array
XTERM  IOUTP IOUTN VDD 0 khavo_term

*------------------------------------------------------------------------------
* Pad and far-end load
*------------------------------------------------------------------------------

CPADP IOUTP 0   0.5p
CPADN IOUTN 0   0.5p
RFARP IOUTP VDD 50
RFARN IOUTN VDD 50

*------------------------------------------------------------------------------
* Segment data, mid-scale code 32 with one segment toggled at a time
*------------------------------------------------------------------------------

* Each bit is launched at the CLK falling edge and switches the output at the
* next rising edge. The segments leave code 32 in the order T1 T5 T2 T6 T3 T7
* T4 B2 B1 B0, segment k of that order at edge 20 + k, and return in reverse
* order from edge 37, so both toggles of every segment follow a hold of at
* least eight periods and see the same state of the other segments.
VD1  DS1  0 PWL(0      {vdd} 40n    {vdd} 40.05n 0     92n    0     92.05n {vdd})
VD2  DS2  0 PWL(0      {vdd} 44n    {vdd} 44.05n 0     88n    0     88.05n {vdd})
VD3  DS3  0 PWL(0      {vdd} 48n    {vdd} 48.05n 0     84n    0     84.05n {vdd})
VD4  DS4  0 PWL(0      {vdd} 52n    {vdd} 52.05n 0     80n    0     80.05n {vdd})
VD5  DS5  0 PWL(0      0     42n    0     42.05n {vdd} 90n    {vdd} 90.05n 0)
VD6  DS6  0 PWL(0      0     46n    0     46.05n {vdd} 86n    {vdd} 86.05n 0)
VD7  DS7  0 PWL(0      0     50n    0     50.05n {vdd} 82n    {vdd} 82.05n 0)
VD8  DS8  0 PWL(0      0     54n    0     54.05n {vdd} 78n    {vdd} 78.05n 0)
VD9  DS9  0 PWL(0      0     56n    0     56.05n {vdd} 76n    {vdd} 76.05n 0)
VD10 DS10 0 PWL(0      0     58n    0     58.05n {vdd} 74n    {vdd} 74.05n 0)

RD1   DS1  D1  50
RD2   DS2  D2  50
RD3   DS3  D3  50
RD4   DS4  D4  50
RD5   DS5  D5  50
RD6   DS6  D6  50
RD7   DS7  D7  50
RD8   DS8  D8  50
RD9   DS9  D9  50
RD10  DS10 D10 50

.options reltol=1e-4
.save v(ioutp) v(ioutn)

.control
set num_threads=1

* A 20 ps step moves single crossings by up to 1.3 ps, so the step is 10 ps.
tran 5p 95.1n 0 10p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* 50% crossing of each step, from the 50% point of the CLK edge
*------------------------------------------------------------------------------

let delay_on = vector(10)
let delay_off = vector(10)
compose order values 1 5 2 6 3 7 4 8 9 10
let position = 0
while position lt 10
  let segment = order[position]
  let away = 1e-9 + 2e-9 * (20 + position)
  let back = 1e-9 + 2e-9 * (46 - position)
  let before_start = away - 0.2e-9
  let after_start = away + 1.8e-9
  let after_stop = away + 2e-9

  * Levels start at 1 kV and crossings at zero, so a failed measure reads as
  * a large negative delay. Searches start 0.3 ns before the edge.
  let before = 1e3
  let after = 1e3
  meas tran before avg output from=$&before_start to=$&away
  meas tran after avg output from=$&after_start to=$&after_stop
  let middle = (before + after) / 2
  let search = away - 0.3e-9
  let crossing_away = 0
  meas tran crossing_away when output=$&middle cross=1 td=$&search
  let search = back - 0.3e-9
  let crossing_back = 0
  meas tran crossing_back when output=$&middle cross=1 td=$&search
  let away_ps = 1e12 * (crossing_away - away)
  let back_ps = 1e12 * (crossing_back - back)

  * Segments 1 to 4 are on at code 32, so they turn off first.
  if segment le 4
    let delay_off[segment - 1] = away_ps
    let delay_on[segment - 1] = back_ps
  else
    let delay_on[segment - 1] = away_ps
    let delay_off[segment - 1] = back_ps
  end
  let on_ps = delay_on[segment - 1]
  let off_ps = delay_off[segment - 1]
  echo segment{$&segment}_on_ps = $&on_ps
  echo segment{$&segment}_off_ps = $&off_ps
  let position = position + 1
end

*------------------------------------------------------------------------------
* Spread for each direction
*------------------------------------------------------------------------------

let spread_on = vecmax(delay_on) - vecmin(delay_on)
let spread_off = vecmax(delay_off) - vecmin(delay_off)
let spread_ps = spread_on
if spread_off gt spread_on
  let spread_ps = spread_off
end
let earliest_ps = vecmin(delay_on)
if vecmin(delay_off) lt earliest_ps
  let earliest_ps = vecmin(delay_off)
end

echo "spread_ps = $&spread_ps"
echo "earliest_ps = $&earliest_ps"
.endc
.end
