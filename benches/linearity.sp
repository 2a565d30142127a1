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

* With CK high each slave passes its master's state. A holding master has no
* unique operating point, and gmin stepping left both of its nodes at mid-rail
* at ff, -40 C and 1.9 V, so each master node is held at its code's rail by a
* source, the level that a holding latch keeps. The data inputs agree.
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

VM1   xl1.m   0 {vdd * t1}
VMB1  xl1.mb  0 {vdd * (1 - t1)}
VM2   xl2.m   0 {vdd * t2}
VMB2  xl2.mb  0 {vdd * (1 - t2)}
VM3   xl3.m   0 {vdd * t3}
VMB3  xl3.mb  0 {vdd * (1 - t3)}
VM4   xl4.m   0 {vdd * t4}
VMB4  xl4.mb  0 {vdd * (1 - t4)}
VM5   xl5.m   0 {vdd * t5}
VMB5  xl5.mb  0 {vdd * (1 - t5)}
VM6   xl6.m   0 {vdd * t6}
VMB6  xl6.mb  0 {vdd * (1 - t6)}
VM7   xl7.m   0 {vdd * t7}
VMB7  xl7.mb  0 {vdd * (1 - t7)}
VM8   xl8.m   0 {vdd * b2}
VMB8  xl8.mb  0 {vdd * (1 - b2)}
VM9   xl9.m   0 {vdd * b1}
VMB9  xl9.mb  0 {vdd * (1 - b1)}
VM10  xl10.m  0 {vdd * b0}
VMB10 xl10.mb 0 {vdd * (1 - b0)}

.save v(ioutp) v(ioutn) v(vdd)

.control
set num_threads=1

*------------------------------------------------------------------------------
* One operating point per code
*------------------------------------------------------------------------------

* The held masters give every code a unique operating point, so the code's
* sources are altered in place. A reset would parse the kit's models again
* for every code, which costs most of the run.
let supply = vector(1)
let levels = vector(64)
let bits = vector(10)
let code = 0
op
let supply[0] = v(vdd)
while code lt 64
  let segment = 0
  while segment lt 7
    let bits[segment] = (floor(code / 8) gt segment)
    let segment = segment + 1
  end
  let bits[7] = floor(code / 4) % 2
  let bits[8] = floor(code / 2) % 2
  let bits[9] = code % 2

  let segment = 0
  while segment lt 10
    let level = supply * bits[segment]
    let complement = supply - level
    let index = segment + 1
    alter vd{$&index} dc = $&level
    alter vm{$&index} dc = $&level
    alter vmb{$&index} dc = $&complement
    let segment = segment + 1
  end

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
print levels > linearity.txt

echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_mv = $&lsb_mv"
echo "fullscale_mv = $&fullscale_mv"
.endc
.end
