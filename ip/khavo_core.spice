*==============================================================================
* khavo_core.spice  Khavo DAC core, blocks and clock tree
*==============================================================================

.subckt khavo_core T7 T6 T5 T4 T3 T2 T1 B2 B1 B0 CLK CKL IREF IOUTP IOUTN
+                  VDD VSS

*------------------------------------------------------------------------------
* Clock buffer and tree
*------------------------------------------------------------------------------

* The root buffer isolates the CLK pin; the tree buffer drives the ten latch
* clocks on one equal-length net, and a small tap feeds the logic's register.
XCKROOT CLK  VSS VSS VDD VDD CKR sky130_fd_sc_hd__clkbuf_4
XCKTREE CKR  VSS VSS VDD VDD CK  sky130_fd_sc_hd__clkbuf_16
XCKTAP  CKR  VSS VSS VDD VDD CKL sky130_fd_sc_hd__clkbuf_2

* Estimated wire loads: root stub, latch clock H-tree, tap to the register
CWCKR   CKR  VSS 10f
CWCK    CK   VSS 60f
CWCKL   CKL  VSS 15f

*------------------------------------------------------------------------------
* Segment data buffers
*------------------------------------------------------------------------------

XBT1 T1 VSS VSS VDD VDD D1  sky130_fd_sc_hd__buf_4
XBT2 T2 VSS VSS VDD VDD D2  sky130_fd_sc_hd__buf_4
XBT3 T3 VSS VSS VDD VDD D3  sky130_fd_sc_hd__buf_4
XBT4 T4 VSS VSS VDD VDD D4  sky130_fd_sc_hd__buf_4
XBT5 T5 VSS VSS VDD VDD D5  sky130_fd_sc_hd__buf_4
XBT6 T6 VSS VSS VDD VDD D6  sky130_fd_sc_hd__buf_4
XBT7 T7 VSS VSS VDD VDD D7  sky130_fd_sc_hd__buf_4
XBB2 B2 VSS VSS VDD VDD D8  sky130_fd_sc_hd__buf_4
XBB1 B1 VSS VSS VDD VDD D9  sky130_fd_sc_hd__buf_4
XBB0 B0 VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_4

* Estimated wire loads, buffer to latch
CWD1  D1  VSS 10f
CWD2  D2  VSS 10f
CWD3  D3  VSS 10f
CWD4  D4  VSS 10f
CWD5  D5  VSS 10f
CWD6  D6  VSS 10f
CWD7  D7  VSS 10f
CWD8  D8  VSS 10f
CWD9  D9  VSS 10f
CWD10 D10 VSS 10f

*------------------------------------------------------------------------------
* Retiming latches and drivers
*------------------------------------------------------------------------------

XL1  D1  CK SWP1  SWN1  VDD VSS khavo_latch
XL2  D2  CK SWP2  SWN2  VDD VSS khavo_latch
XL3  D3  CK SWP3  SWN3  VDD VSS khavo_latch
XL4  D4  CK SWP4  SWN4  VDD VSS khavo_latch
XL5  D5  CK SWP5  SWN5  VDD VSS khavo_latch
XL6  D6  CK SWP6  SWN6  VDD VSS khavo_latch
XL7  D7  CK SWP7  SWN7  VDD VSS khavo_latch
XL8  D8  CK SWP8  SWN8  VDD VSS khavo_latch
XL9  D9  CK SWP9  SWN9  VDD VSS khavo_latch
XL10 D10 CK SWP10 SWN10 VDD VSS khavo_latch

*------------------------------------------------------------------------------
* Bias, array and termination
*------------------------------------------------------------------------------

XBIAS  IREF VBN VCN VDD VSS khavo_bias
XARRAY SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10
+      SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+      VBN VCN IOUTP IOUTN VDD VSS khavo_array
XTERM  IOUTP IOUTN VDD VSS khavo_term

.ends khavo_core
