model_static: Khavo bias, array, termination and held latches, segment currents and output pole
*==============================================================================
* model_static.sp  Segment currents, load line and output pole
*==============================================================================

* benches/model.tcl adds the corner's header and the cells' netlist after
* the title line.

*------------------------------------------------------------------------------
* Supply, reference and loads
*------------------------------------------------------------------------------

VDD   VDD 0 {vdd}
IREF  VDD IREF 100u
RFARP IOUTP VDD 50
RFARN IOUTN VDD 50
CPADP IOUTP 0 0.5p
CPADN IOUTN 0 0.5p

* Array currents, read through 0 V sources
VSENP IOUTP ARRAYP 0
VSENN IOUTN ARRAYN 0

* Test current for the output impedance
IACN  IOUTN 0 DC 0 AC 1

*------------------------------------------------------------------------------
* Bias, array and termination
*------------------------------------------------------------------------------

XBIAS  IREF VBN VCN VDD 0 khavo_bias
XARRAY SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+      SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+      VBN VCN ARRAYP ARRAYN VDD 0 khavo_array
XTERM  IOUTP IOUTN VDD 0 khavo_term

*------------------------------------------------------------------------------
* Latches and drivers, clock held high
*------------------------------------------------------------------------------

* As in the linearity bench, each master node is held at its rail by a
* source, because a holding master has no unique operating point.
VCK  CKS  0 {vdd}
RCK  CKS  CK  50

VD1  DS1  0 0
VD2  DS2  0 0
VD3  DS3  0 0
VD4  DS4  0 0
VD5  DS5  0 0
VD6  DS6  0 0
VD7  DS7  0 0
VD8  DS8  0 0
VD9  DS9  0 0
VD10 DS10 0 0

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

VM1   xl1.m   0 0
VMB1  xl1.mb  0 {vdd}
VM2   xl2.m   0 0
VMB2  xl2.mb  0 {vdd}
VM3   xl3.m   0 0
VMB3  xl3.mb  0 {vdd}
VM4   xl4.m   0 0
VMB4  xl4.mb  0 {vdd}
VM5   xl5.m   0 0
VMB5  xl5.mb  0 {vdd}
VM6   xl6.m   0 0
VMB6  xl6.mb  0 {vdd}
VM7   xl7.m   0 0
VMB7  xl7.mb  0 {vdd}
VM8   xl8.m   0 0
VMB8  xl8.mb  0 {vdd}
VM9   xl9.m   0 0
VMB9  xl9.mb  0 {vdd}
VM10  xl10.m  0 0
VMB10 xl10.mb 0 {vdd}

.save v(ioutp) v(ioutn) v(vdd) i(vsenp) i(vsenn)

.control
set num_threads=1

*------------------------------------------------------------------------------
* Operating points
*------------------------------------------------------------------------------

* Points: 0 code 0, 1 to 10 segment k alone, 11 code 63, 12 code 63 with
* 1 kohm far-end on IOUTN, 13 code 0 with 1 kohm far-end on IOUTP. The
* last two move each full side by about 0.16 V for the output conductance.
* The counter is not named state, because ngspice has a command of that name.
* echo keeps six digits, so figures are printed with twelve. Vectors made
* before the first analysis stay visible in every later plot.
set numdgt=12
let supply = vector(1)
let bits = vector(10)
let point = 0
op
let supply[0] = v(vdd)
while point lt 14
  let segment = 0
  while segment lt 10
    let bits[segment] = (point eq segment + 1) + (point eq 11) + (point eq 12)
    let level = supply * bits[segment]
    let complement = supply - level
    let index = segment + 1
    alter vd{$&index} dc = $&level
    alter vm{$&index} dc = $&level
    alter vmb{$&index} dc = $&complement
    let segment = segment + 1
  end
  if point eq 12
    alter rfarn resistance = 1000
  end
  if point eq 13
    alter rfarn resistance = 50
    alter rfarp resistance = 1000
  end

  op
  let point{$&point}_vp = v(ioutp)
  let point{$&point}_vn = v(ioutn)
  let point{$&point}_ip = i(vsenp)
  let point{$&point}_in = i(vsenn)
  print point{$&point}_vp point{$&point}_vn point{$&point}_ip point{$&point}_in
  let point = point + 1
end
alter rfarp resistance = 50

*------------------------------------------------------------------------------
* Output impedance at code 32
*------------------------------------------------------------------------------

let segment = 0
while segment lt 10
  let level = supply * (segment lt 4)
  let complement = supply - level
  let index = segment + 1
  alter vd{$&index} dc = $&level
  alter vm{$&index} dc = $&level
  alter vmb{$&index} dc = $&complement
  let segment = segment + 1
end

* A failed measure keeps its old value, so the corner starts at zero and
* the script rejects it.
ac dec 50 1e7 1e12
let impedance = mag(v(ioutn))
let low_ohm = impedance[0]
let corner_level = low_ohm / sqrt(2)
let corner_hz = 0
meas ac corner_hz when impedance=$&corner_level fall=1
print low_ohm corner_hz
.endc
.end
