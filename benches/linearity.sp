linearity: Khavo core, static transfer of all 64 codes
*==============================================================================
* linearity.sp  Static INL and DNL, one operating point per code
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_array.spice
.include ip/khavo_latch.spice
.include ip/khavo_term.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/khavo_core.spice

*------------------------------------------------------------------------------
* Supply, reference and loads
*------------------------------------------------------------------------------

VDD   VDD 0 {vdd}
IREF  VDD IREF 100u
XDUT  T7 T6 T5 T4 T3 T2 T1 B2 B1 B0 CLK CKL IREF IOUTP IOUTN VDD 0 khavo_core
RFARP IOUTP VDD 50
RFARN IOUTN VDD 50
CCKL  CKL 0 5f
CPADP IOUTP 0 0.5p
CPADN IOUTN 0 0.5p

*------------------------------------------------------------------------------
* Code and segment bits
*------------------------------------------------------------------------------

.param code = 0
.param t1 = {min(max(floor(code / 8) - 0, 0), 1)}
.param t2 = {min(max(floor(code / 8) - 1, 0), 1)}
.param t3 = {min(max(floor(code / 8) - 2, 0), 1)}
.param t4 = {min(max(floor(code / 8) - 3, 0), 1)}
.param t5 = {min(max(floor(code / 8) - 4, 0), 1)}
.param t6 = {min(max(floor(code / 8) - 5, 0), 1)}
.param t7 = {min(max(floor(code / 8) - 6, 0), 1)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b0 = {code - 2 * floor(code / 2)}

VT1 TS1 0 {vdd * t1}
VT2 TS2 0 {vdd * t2}
VT3 TS3 0 {vdd * t3}
VT4 TS4 0 {vdd * t4}
VT5 TS5 0 {vdd * t5}
VT6 TS6 0 {vdd * t6}
VT7 TS7 0 {vdd * t7}
VB2 BS2 0 {vdd * b2}
VB1 BS1 0 {vdd * b1}
VB0 BS0 0 {vdd * b0}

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

*------------------------------------------------------------------------------
* Latches held open from the master
*------------------------------------------------------------------------------

* CLK is held high, so each slave latch passes its master's state. A holding
* latch has no unique operating point, so the master and slave nodes are set
* to the code's bits as the starting guess. The data inputs agree with them.
VCLK CLK 0 {vdd}

* Each master node is held at its rail by a source. At ff, -40 C and 1.9 V
* gmin stepping dropped the starting guess and left every master at mid-rail.
VHOLDM1   xdut.xl1.m   0 {vdd * t1}
VHOLDMB1  xdut.xl1.mb  0 {vdd * (1 - t1)}
VHOLDM2   xdut.xl2.m   0 {vdd * t2}
VHOLDMB2  xdut.xl2.mb  0 {vdd * (1 - t2)}
VHOLDM3   xdut.xl3.m   0 {vdd * t3}
VHOLDMB3  xdut.xl3.mb  0 {vdd * (1 - t3)}
VHOLDM4   xdut.xl4.m   0 {vdd * t4}
VHOLDMB4  xdut.xl4.mb  0 {vdd * (1 - t4)}
VHOLDM5   xdut.xl5.m   0 {vdd * t5}
VHOLDMB5  xdut.xl5.mb  0 {vdd * (1 - t5)}
VHOLDM6   xdut.xl6.m   0 {vdd * t6}
VHOLDMB6  xdut.xl6.mb  0 {vdd * (1 - t6)}
VHOLDM7   xdut.xl7.m   0 {vdd * t7}
VHOLDMB7  xdut.xl7.mb  0 {vdd * (1 - t7)}
VHOLDM8   xdut.xl8.m   0 {vdd * b2}
VHOLDMB8  xdut.xl8.mb  0 {vdd * (1 - b2)}
VHOLDM9   xdut.xl9.m   0 {vdd * b1}
VHOLDMB9  xdut.xl9.mb  0 {vdd * (1 - b1)}
VHOLDM10  xdut.xl10.m  0 {vdd * b0}
VHOLDMB10 xdut.xl10.mb 0 {vdd * (1 - b0)}

.nodeset v(xdut.xl1.m)={vdd * t1} v(xdut.xl1.mb)={vdd * (1 - t1)} v(xdut.xl1.s)={vdd * t1} v(xdut.xl1.sb)={vdd * (1 - t1)}
.nodeset v(xdut.xl2.m)={vdd * t2} v(xdut.xl2.mb)={vdd * (1 - t2)} v(xdut.xl2.s)={vdd * t2} v(xdut.xl2.sb)={vdd * (1 - t2)}
.nodeset v(xdut.xl3.m)={vdd * t3} v(xdut.xl3.mb)={vdd * (1 - t3)} v(xdut.xl3.s)={vdd * t3} v(xdut.xl3.sb)={vdd * (1 - t3)}
.nodeset v(xdut.xl4.m)={vdd * t4} v(xdut.xl4.mb)={vdd * (1 - t4)} v(xdut.xl4.s)={vdd * t4} v(xdut.xl4.sb)={vdd * (1 - t4)}
.nodeset v(xdut.xl5.m)={vdd * t5} v(xdut.xl5.mb)={vdd * (1 - t5)} v(xdut.xl5.s)={vdd * t5} v(xdut.xl5.sb)={vdd * (1 - t5)}
.nodeset v(xdut.xl6.m)={vdd * t6} v(xdut.xl6.mb)={vdd * (1 - t6)} v(xdut.xl6.s)={vdd * t6} v(xdut.xl6.sb)={vdd * (1 - t6)}
.nodeset v(xdut.xl7.m)={vdd * t7} v(xdut.xl7.mb)={vdd * (1 - t7)} v(xdut.xl7.s)={vdd * t7} v(xdut.xl7.sb)={vdd * (1 - t7)}
.nodeset v(xdut.xl8.m)={vdd * b2} v(xdut.xl8.mb)={vdd * (1 - b2)} v(xdut.xl8.s)={vdd * b2} v(xdut.xl8.sb)={vdd * (1 - b2)}
.nodeset v(xdut.xl9.m)={vdd * b1} v(xdut.xl9.mb)={vdd * (1 - b1)} v(xdut.xl9.s)={vdd * b1} v(xdut.xl9.sb)={vdd * (1 - b1)}
.nodeset v(xdut.xl10.m)={vdd * b0} v(xdut.xl10.mb)={vdd * (1 - b0)} v(xdut.xl10.s)={vdd * b0} v(xdut.xl10.sb)={vdd * (1 - b0)}

.save v(ioutp) v(ioutn)

.control
set num_threads=1

*------------------------------------------------------------------------------
* One operating point per code
*------------------------------------------------------------------------------

let levels = vector(64)
let code = 0
while code lt 64
  alterparam code = $&code
  reset
  op
  let levels[code] = v(ioutp) - v(ioutn)
  let code = code + 1
end

*------------------------------------------------------------------------------
* INL and DNL against the endpoint line
*------------------------------------------------------------------------------

let codes = vector(64)
let lsb = (levels[63] - levels[0]) / 63
let inl_lsb = vecmax(abs((levels - levels[0]) / lsb - codes))
let dnl_lsb = vecmax(abs((levels[1, 63] - levels[0, 62]) / lsb - 1))
let lsb_mv = 1e3 * lsb

echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_mv = $&lsb_mv"
.endc
.end
