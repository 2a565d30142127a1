crossing: Khavo core, each segment toggled alone after long and short holds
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
* Segment bits, toggled one at a time around mid-scale code 32
*------------------------------------------------------------------------------

* The register is left out, so each bit is launched at the CLK falling edge
* and switches the output at the next rising edge. The segments toggle in the
* order T1 T5 T2 T6 T3 T7 T4 B2 B1 B0, segment k of that order at edges
* 20 + 3 k to 22 + 3 k, and back in reverse order from edge 57, so each one is
* held at least eight periods before its last toggle. Its first and last
* toggles follow a long hold, the middle two a one-period hold, each direction
* once, and all four see the same state of the other segments, so the code
* stays within 24 to 32.
VT1 TS1 0 PWL(0       {vdd} 40n     {vdd} 40.05n  0     42n     0     42.05n  {vdd} 44n     {vdd} 44.05n  0     132n    0     132.05n {vdd})
VT2 TS2 0 PWL(0       {vdd} 52n     {vdd} 52.05n  0     54n     0     54.05n  {vdd} 56n     {vdd} 56.05n  0     128n    0     128.05n {vdd})
VT3 TS3 0 PWL(0       {vdd} 64n     {vdd} 64.05n  0     66n     0     66.05n  {vdd} 68n     {vdd} 68.05n  0     124n    0     124.05n {vdd})
VT4 TS4 0 PWL(0       {vdd} 76n     {vdd} 76.05n  0     78n     0     78.05n  {vdd} 80n     {vdd} 80.05n  0     120n    0     120.05n {vdd})
VT5 TS5 0 PWL(0       0     46n     0     46.05n  {vdd} 48n     {vdd} 48.05n  0     50n     0     50.05n  {vdd} 130n    {vdd} 130.05n 0)
VT6 TS6 0 PWL(0       0     58n     0     58.05n  {vdd} 60n     {vdd} 60.05n  0     62n     0     62.05n  {vdd} 126n    {vdd} 126.05n 0)
VT7 TS7 0 PWL(0       0     70n     0     70.05n  {vdd} 72n     {vdd} 72.05n  0     74n     0     74.05n  {vdd} 122n    {vdd} 122.05n 0)
VB2 BS2 0 PWL(0       0     82n     0     82.05n  {vdd} 84n     {vdd} 84.05n  0     86n     0     86.05n  {vdd} 118n    {vdd} 118.05n 0)
VB1 BS1 0 PWL(0       0     88n     0     88.05n  {vdd} 90n     {vdd} 90.05n  0     92n     0     92.05n  {vdd} 116n    {vdd} 116.05n 0)
VB0 BS0 0 PWL(0       0     94n     0     94.05n  {vdd} 96n     {vdd} 96.05n  0     98n     0     98.05n  {vdd} 114n    {vdd} 114.05n 0)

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

* A 20 ps step moves single crossings by up to 1.3 ps, so the step is 10 ps.
tran 5p 135.1n 0 10p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* 50% crossing of each step, from the 50% point of the CLK edge
*------------------------------------------------------------------------------

* The delays are kept as four rows of ten segments: on and off after a long
* hold, then on and off after a one-period hold.
compose order values 1 5 2 6 3 7 4 8 9 10
let delays = vector(40)
let position = 0
while position lt 10
  let segment = order[position]
  let toggle = 0
  while toggle lt 4
    let edge_number = 20 + 3 * position + toggle
    if toggle eq 3
      let edge_number = 66 - position
    end
    let edge = 1e-9 + 2e-9 * edge_number
    let next = edge + 2e-9
    let before_start = edge - 0.2e-9
    let after_start = next - 0.2e-9

    * Levels start at 1 kV and the crossing at zero, so a failed measure
    * reads as a large negative delay. The search starts 0.3 ns before the
    * edge, so a step that comes early shows.
    let before = 1e3
    let after = 1e3
    meas tran before avg output from=$&before_start to=$&edge
    meas tran after avg output from=$&after_start to=$&next
    let middle = (before + after) / 2
    let search = edge - 0.3e-9
    let crossing = 0
    meas tran crossing when output=$&middle cross=1 td=$&search
    let delay_ps = 1e12 * (crossing - edge)

    * Segments 1 to 4 are on at code 32, so their first toggle turns them off.
    let turning_on = (toggle eq 0) + (toggle eq 2)
    if segment le 4
      let turning_on = 1 - turning_on
    end
    let history = (toggle eq 1) + (toggle eq 2)
    let row = 2 * history + 1 - turning_on
    let delays[10 * row + segment - 1] = delay_ps
    let toggle = toggle + 1
  end
  let position = position + 1
end

let on_ps = delays[0, 9]
let off_ps = delays[10, 19]
let on_short_ps = delays[20, 29]
let off_short_ps = delays[30, 39]
let segment = 1
while segment le 10
  let index = segment - 1
  let value = on_ps[index]
  echo segment{$&segment}_on_ps = $&value
  let value = off_ps[index]
  echo segment{$&segment}_off_ps = $&value
  let value = on_short_ps[index]
  echo segment{$&segment}_on_short_ps = $&value
  let value = off_short_ps[index]
  echo segment{$&segment}_off_short_ps = $&value
  let segment = segment + 1
end

*------------------------------------------------------------------------------
* Spread, turn-on against turn-off, and history
*------------------------------------------------------------------------------

* The spread is the worst of both directions at both histories. Turn-on is
* compared with turn-off at the same history, and each direction with itself
* across histories.
let spreads = vector(4)
let spreads[0] = vecmax(on_ps) - vecmin(on_ps)
let spreads[1] = vecmax(off_ps) - vecmin(off_ps)
let spreads[2] = vecmax(on_short_ps) - vecmin(on_short_ps)
let spreads[3] = vecmax(off_short_ps) - vecmin(off_short_ps)
let spread_ps = vecmax(spreads)

let on_off_long = vecmax(abs(on_ps - off_ps))
let on_off_short = vecmax(abs(on_short_ps - off_short_ps))
let on_off_ps = on_off_long
if on_off_short gt on_off_long
  let on_off_ps = on_off_short
end

let history_on = vecmax(abs(on_ps - on_short_ps))
let history_off = vecmax(abs(off_ps - off_short_ps))
let history_ps = history_on
if history_off gt history_on
  let history_ps = history_off
end

let earliest_ps = vecmin(delays)

echo "spread_ps = $&spread_ps"
echo "on_off_ps = $&on_off_ps"
echo "history_ps = $&history_ps"
echo "earliest_ps = $&earliest_ps"
.endc
.end
