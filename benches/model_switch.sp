model_switch: Khavo core, each segment toggled alone for one period
*==============================================================================
* model_switch.sp  Segment delays, glitch areas and the clock's own area
*==============================================================================

* benches/model.tcl adds the corner's header and the cells' netlist after
* the title line, and fills in the project and kit folders.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/khavo_core.spice
.include $ROOT/benches/khavo_board.spice

*------------------------------------------------------------------------------
* Segment bits around mid-scale code 32
*------------------------------------------------------------------------------

* The register is left out, so each bit is launched at the CLK falling edge
* and switches the output at the next rising edge. Segment k leaves code 32
* at edge 14 + 2 k and returns at edge 15 + 2 k, so every step sees the same
* state of the other segments and follows a one-period hold, as at 61/128 fs.
* Edge 15 toggles nothing and gives the area that every edge adds.
VT1 TS1 0 PWL(0n      {vdd} 32n     {vdd} 32.05n  0     34n     0     34.05n  {vdd})
VT2 TS2 0 PWL(0n      {vdd} 36n     {vdd} 36.05n  0     38n     0     38.05n  {vdd})
VT3 TS3 0 PWL(0n      {vdd} 40n     {vdd} 40.05n  0     42n     0     42.05n  {vdd})
VT4 TS4 0 PWL(0n      {vdd} 44n     {vdd} 44.05n  0     46n     0     46.05n  {vdd})
VT5 TS5 0 PWL(0n      0     48n     0     48.05n  {vdd} 50n     {vdd} 50.05n  0)
VT6 TS6 0 PWL(0n      0     52n     0     52.05n  {vdd} 54n     {vdd} 54.05n  0)
VT7 TS7 0 PWL(0n      0     56n     0     56.05n  {vdd} 58n     {vdd} 58.05n  0)
VB2 BS2 0 PWL(0n      0     60n     0     60.05n  {vdd} 62n     {vdd} 62.05n  0)
VB1 BS1 0 PWL(0n      0     64n     0     64.05n  {vdd} 66n     {vdd} 66.05n  0)
VB0 BS0 0 PWL(0n      0     68n     0     68.05n  {vdd} 70n     {vdd} 70.05n  0)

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

* The crossing bench's step, which holds single crossings within 0.2 ps of
* a 5 ps step at reltol 1e-5.
tran 5p 73.1n 0 10p uic
let output = v(ioutp) - v(ioutn)

*------------------------------------------------------------------------------
* Levels, 50% crossing and area of each edge
*------------------------------------------------------------------------------

* Edge 15 is the reference, edges 16 to 35 the toggles. Levels are averaged
* over the last 0.2 ns before an edge and before the next one, and the area
* is taken from the edge to the next. A failed measure leaves a level of
* 1 kV or a crossing of zero, which the script rejects. echo keeps six
* digits, so figures are printed with twelve.
set numdgt=12
let edge_number = 15
while edge_number le 35
  let edge = 1e-9 + 2e-9 * edge_number
  let next = edge + 2e-9
  let before_start = edge - 0.2e-9
  let after_start = next - 0.2e-9
  let before = 1e3
  let after = 1e3
  let area = 1e3
  meas tran before avg output from=$&before_start to=$&edge
  meas tran after avg output from=$&after_start to=$&next
  meas tran area integ output from=$&edge to=$&next
  let edge{$&edge_number}_before = before
  let edge{$&edge_number}_after = after
  let edge{$&edge_number}_area = area
  print edge{$&edge_number}_before edge{$&edge_number}_after edge{$&edge_number}_area

  if edge_number gt 15
    let middle = (before + after) / 2
    let search = edge - 0.3e-9
    let crossing = 0
    meas tran crossing when output=$&middle cross=1 td=$&search
    let edge{$&edge_number}_crossing = crossing
    print edge{$&edge_number}_crossing
  end
  let edge_number = edge_number + 1
end
.endc
.end
