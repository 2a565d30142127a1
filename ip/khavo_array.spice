*==============================================================================
* khavo_array.spice  Unit-cell array with data and summation trees
*==============================================================================

.subckt khavo_array SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+                   SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+                   VBN VCN IOUTP IOUTN VDD VSS

* The dummy ring around the 8 by 8 core is drawn with every terminal on VSS,
* so LVS drops it and it has no device here.

*------------------------------------------------------------------------------
* Segment T1, quads Q1A and Q1B
*------------------------------------------------------------------------------
XT1A1   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1A2   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1A3   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1A4   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1B1   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1B2   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1B3   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit
XT1B4   VBN VCN SWP1  SWN1  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T2, quads Q2A and Q2B
*------------------------------------------------------------------------------
XT2A1   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2A2   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2A3   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2A4   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2B1   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2B2   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2B3   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit
XT2B4   VBN VCN SWP2  SWN2  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T3, quads Q3A and Q3B
*------------------------------------------------------------------------------
XT3A1   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3A2   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3A3   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3A4   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3B1   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3B2   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3B3   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit
XT3B4   VBN VCN SWP3  SWN3  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T4, quads Q4A and Q4B
*------------------------------------------------------------------------------
XT4A1   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4A2   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4A3   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4A4   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4B1   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4B2   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4B3   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit
XT4B4   VBN VCN SWP4  SWN4  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T5, quads Q5A and Q5B
*------------------------------------------------------------------------------
XT5A1   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5A2   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5A3   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5A4   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5B1   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5B2   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5B3   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit
XT5B4   VBN VCN SWP5  SWN5  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T6, quads Q6A and Q6B
*------------------------------------------------------------------------------
XT6A1   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6A2   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6A3   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6A4   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6B1   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6B2   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6B3   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit
XT6B4   VBN VCN SWP6  SWN6  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Segment T7, quads Q7A and Q7B
*------------------------------------------------------------------------------
XT7A1   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7A2   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7A3   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7A4   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7B1   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7B2   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7B3   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit
XT7B4   VBN VCN SWP7  SWN7  IOUTP IOUTN VSS khavo_unit

*------------------------------------------------------------------------------
* Binary segments, two point-symmetric quads
*------------------------------------------------------------------------------
* Each binary quad holds two B2 cells, one B1 cell and one B0 cell. The second
* quad's B0 place is the fill-in cell that mirrors the real B0 cell.
XB2A1  VBN VCN SWP8  SWN8  IOUTP IOUTN VSS khavo_unit
XB2A2  VBN VCN SWP8  SWN8  IOUTP IOUTN VSS khavo_unit
XB1A1  VBN VCN SWP9  SWN9  IOUTP IOUTN VSS khavo_unit
XB2B1  VBN VCN SWP8  SWN8  IOUTP IOUTN VSS khavo_unit
XB2B2  VBN VCN SWP8  SWN8  IOUTP IOUTN VSS khavo_unit
XB1B1  VBN VCN SWP9  SWN9  IOUTP IOUTN VSS khavo_unit
XB0A1  VBN VCN SWP10 SWN10 IOUTP IOUTN VSS khavo_unit
XF0B1  VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit

*------------------------------------------------------------------------------
* Fill-in cells beside the binary quads
*------------------------------------------------------------------------------
* Every driver steers eight switch pairs, so the binary segments get fill-in
* cells whose current goes into VDD on both sides.
XF21   VBN VCN SWP8  SWN8  VDD   VDD   VSS khavo_unit
XF22   VBN VCN SWP8  SWN8  VDD   VDD   VSS khavo_unit
XF23   VBN VCN SWP8  SWN8  VDD   VDD   VSS khavo_unit
XF24   VBN VCN SWP8  SWN8  VDD   VDD   VSS khavo_unit
XF11   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF12   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF13   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF14   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF15   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF16   VBN VCN SWP9  SWN9  VDD   VDD   VSS khavo_unit
XF02   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit
XF03   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit
XF04   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit
XF05   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit
XF06   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit
XF07   VBN VCN SWP10 SWN10 VDD   VDD   VSS khavo_unit

.ends khavo_array
