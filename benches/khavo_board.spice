*==============================================================================
* khavo_board.spice  Supply, reference, clock and loads for the core
*==============================================================================

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------

* Transients ramp the supply from zero, so every block starts up as on the
* board; operating points see the DC value.
VDD   VDD 0 DC {vdd} PWL(0 0 1n {vdd})
IREF  VDD IREF 100u

*------------------------------------------------------------------------------
* Clock, 500 MHz, 50% points at 1 ns + n * 2 ns
*------------------------------------------------------------------------------

VCLK  CLKS 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  CLKS CLK 50

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------

XDUT  T7 T6 T5 T4 T3 T2 T1 B2 B1 B0 CLK CKL IREF IOUTP IOUTN VDD 0 khavo_core

*------------------------------------------------------------------------------
* Pad and far-end load
*------------------------------------------------------------------------------

CPADP IOUTP 0   0.5p
CPADN IOUTN 0   0.5p
RFARP IOUTP VDD 50
RFARN IOUTN VDD 50
