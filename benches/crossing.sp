crossing: Khavo core, each of the ten segments toggled alone
*==============================================================================
* crossing.sp  Segment crossing times after the CLK edge
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_array.spice
.include ip/khavo_latch.spice
.include ip/khavo_term.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/khavo_core.spice
.include benches/khavo_board.spice

*------------------------------------------------------------------------------
* Segment bits, mid-scale code 32 with one segment toggled at a time
*------------------------------------------------------------------------------

* The register is left out, so each bit is launched at the CLK falling edge
* and switches the output at the next rising edge. Segment s toggles at
* edges 20 + 4 (s - 1) and back two periods later.
VT1 TS1 0 PWL(0 {vdd} 40n {vdd}  40.05n 0 44n 0  44.05n {vdd})
VT2 TS2 0 PWL(0 {vdd} 48n {vdd}  48.05n 0 52n 0  52.05n {vdd})
VT3 TS3 0 PWL(0 {vdd} 56n {vdd}  56.05n 0 60n 0  60.05n {vdd})
VT4 TS4 0 PWL(0 {vdd} 64n {vdd}  64.05n 0 68n 0  68.05n {vdd})
VT5 TS5 0 PWL(0 0     72n 0      72.05n {vdd} 76n {vdd} 76.05n 0)
VT6 TS6 0 PWL(0 0     80n 0      80.05n {vdd} 84n {vdd} 84.05n 0)
VT7 TS7 0 PWL(0 0     88n 0      88.05n {vdd} 92n {vdd} 92.05n 0)
VB2 BS2 0 PWL(0 0     96n 0      96.05n {vdd} 100n {vdd} 100.05n 0)
VB1 BS1 0 PWL(0 0     104n 0     104.05n {vdd} 108n {vdd} 108.05n 0)
VB0 BS0 0 PWL(0 0     112n 0     112.05n {vdd} 116n {vdd} 116.05n 0)

RT1 TS1 T1 50
RT2 TS2 T2 50
RT3 TS3 T3 50
RT4 TS4 T4 50
RT5 TS5 T5 50
RT6 TS6 T6 50
RT7 TS7 T7 50
RB2 BS2 B2 50
RB1 BS1 B1 50
RB0 BS0 B0 50

* Estimated load of the register's clock pin
CCKL CKL 0 5f

.options reltol=1e-4
.save v(ioutp) v(ioutn)

.control
set num_threads=1
tran 5p 122n 0 5p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* 50% crossing of each step, from the 50% point of the CLK edge
*------------------------------------------------------------------------------

let delay_on = vector(10)
let delay_off = vector(10)
let segment = 1
while segment le 10
  let first = 41e-9 + 8e-9 * (segment - 1)
  let second = first + 4e-9
  let before_start = first - 0.2e-9
  let after_start = second - 0.2e-9
  meas tran before avg output from=$&before_start to=$&first
  meas tran after avg output from=$&after_start to=$&second
  let middle = (before + after) / 2

  * Searches start 0.3 ns before the edge, so a step that comes early shows.
  * A search that finds nothing leaves zero, which reads as a large negative delay.
  let search = first - 0.3e-9
  let crossing_first = 0
  meas tran crossing_first when output=$&middle cross=1 td=$&search
  let search = second - 0.3e-9
  let crossing_second = 0
  meas tran crossing_second when output=$&middle cross=1 td=$&search
  let first_ps = 1e12 * (crossing_first - first)
  let second_ps = 1e12 * (crossing_second - second)

  * Segments 1 to 4 start on, so their first step turns them off.
  if segment le 4
    let delay_off[segment - 1] = first_ps
    let delay_on[segment - 1] = second_ps
  else
    let delay_on[segment - 1] = first_ps
    let delay_off[segment - 1] = second_ps
  end
  let on_ps = delay_on[segment - 1]
  let off_ps = delay_off[segment - 1]
  echo segment{$&segment}_on_ps = $&on_ps
  echo segment{$&segment}_off_ps = $&off_ps
  let segment = segment + 1
end

*------------------------------------------------------------------------------
* Spread for each direction, and turn-on against turn-off
*------------------------------------------------------------------------------

let spread_on = vecmax(delay_on) - vecmin(delay_on)
let spread_off = vecmax(delay_off) - vecmin(delay_off)
let spread_ps = spread_on
if spread_off gt spread_on
  let spread_ps = spread_off
end
let on_off_ps = vecmax(abs(delay_on - delay_off))
let earliest_ps = vecmin(delay_on)
if vecmin(delay_off) lt earliest_ps
  let earliest_ps = vecmin(delay_off)
end

echo "spread_ps = $&spread_ps"
echo "on_off_ps = $&on_off_ps"
echo "earliest_ps = $&earliest_ps"
.endc
.end
