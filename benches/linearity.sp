linearity: Khavo bias, array, termination and held latches, all 64 codes
*==============================================================================
* linearity.sp  Static INL and DNL, one operating point per code
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_array.spice
.include ip/khavo_latch.spice
.include ip/khavo_term.spice

*------------------------------------------------------------------------------
* Supply, reference and loads
*------------------------------------------------------------------------------

VDD   VDD 0 {vdd}
IREF  VDD IREF 100u
RFARP IOUTP VDD 50
RFARN IOUTN VDD 50
CPADP IOUTP 0 0.5p
CPADN IOUTN 0 0.5p

*------------------------------------------------------------------------------
* Bias, array and termination
*------------------------------------------------------------------------------

XBIAS  IREF VBN VCN VDD 0 khavo_bias
XARRAY SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+      SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+      VBN VCN IOUTP IOUTN VDD 0 khavo_array
XTERM  IOUTP IOUTN VDD 0 khavo_term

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

VD1  DS1  0 {vdd * t1}
VD2  DS2  0 {vdd * t2}
VD3  DS3  0 {vdd * t3}
VD4  DS4  0 {vdd * t4}
VD5  DS5  0 {vdd * t5}
VD6  DS6  0 {vdd * t6}
VD7  DS7  0 {vdd * t7}
VD8  DS8  0 {vdd * b2}
VD9  DS9  0 {vdd * b1}
VD10 DS10 0 {vdd * b0}

RD1  DS1  D1  50
RD2  DS2  D2  50
RD3  DS3  D3  50
RD4  DS4  D4  50
RD5  DS5  D5  50
RD6  DS6  D6  50
RD7  DS7  D7  50
RD8  DS8  D8  50
RD9  DS9  D9  50
RD10 DS10 D10 50

*------------------------------------------------------------------------------
* Latches and drivers, clock held high
*------------------------------------------------------------------------------

* With CK high each slave passes its master's state. A holding latch has no
* unique operating point, so the master and slave nodes are set to the code's
* bits as the starting guess, and the data inputs agree with them.
VCK  CKS  0 {vdd}
RCK  CKS  CK  50

XL1  D1  CK SWP1  SWN1  VDD 0 khavo_latch
XL2  D2  CK SWP2  SWN2  VDD 0 khavo_latch
XL3  D3  CK SWP3  SWN3  VDD 0 khavo_latch
XL4  D4  CK SWP4  SWN4  VDD 0 khavo_latch
XL5  D5  CK SWP5  SWN5  VDD 0 khavo_latch
XL6  D6  CK SWP6  SWN6  VDD 0 khavo_latch
XL7  D7  CK SWP7  SWN7  VDD 0 khavo_latch
XL8  D8  CK SWP8  SWN8  VDD 0 khavo_latch
XL9  D9  CK SWP9  SWN9  VDD 0 khavo_latch
XL10 D10 CK SWP10 SWN10 VDD 0 khavo_latch

.nodeset v(xl1.m)={vdd * t1} v(xl1.mb)={vdd * (1 - t1)} v(xl1.s)={vdd * t1} v(xl1.sb)={vdd * (1 - t1)}
.nodeset v(xl2.m)={vdd * t2} v(xl2.mb)={vdd * (1 - t2)} v(xl2.s)={vdd * t2} v(xl2.sb)={vdd * (1 - t2)}
.nodeset v(xl3.m)={vdd * t3} v(xl3.mb)={vdd * (1 - t3)} v(xl3.s)={vdd * t3} v(xl3.sb)={vdd * (1 - t3)}
.nodeset v(xl4.m)={vdd * t4} v(xl4.mb)={vdd * (1 - t4)} v(xl4.s)={vdd * t4} v(xl4.sb)={vdd * (1 - t4)}
.nodeset v(xl5.m)={vdd * t5} v(xl5.mb)={vdd * (1 - t5)} v(xl5.s)={vdd * t5} v(xl5.sb)={vdd * (1 - t5)}
.nodeset v(xl6.m)={vdd * t6} v(xl6.mb)={vdd * (1 - t6)} v(xl6.s)={vdd * t6} v(xl6.sb)={vdd * (1 - t6)}
.nodeset v(xl7.m)={vdd * t7} v(xl7.mb)={vdd * (1 - t7)} v(xl7.s)={vdd * t7} v(xl7.sb)={vdd * (1 - t7)}
.nodeset v(xl8.m)={vdd * b2} v(xl8.mb)={vdd * (1 - b2)} v(xl8.s)={vdd * b2} v(xl8.sb)={vdd * (1 - b2)}
.nodeset v(xl9.m)={vdd * b1} v(xl9.mb)={vdd * (1 - b1)} v(xl9.s)={vdd * b1} v(xl9.sb)={vdd * (1 - b1)}
.nodeset v(xl10.m)={vdd * b0} v(xl10.mb)={vdd * (1 - b0)} v(xl10.s)={vdd * b0} v(xl10.sb)={vdd * (1 - b0)}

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
let fullscale_mv = 1e3 * (levels[63] - levels[0]) / 2

echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_mv = $&lsb_mv"
echo "fullscale_mv = $&fullscale_mv"
.endc
.end
