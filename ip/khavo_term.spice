*==============================================================================
* khavo_term.spice  50 ohm back termination for both outputs
*==============================================================================

.subckt khavo_term IOUTP IOUTN VDD VSS

*------------------------------------------------------------------------------
* Eight 400 ohm strips per side
*------------------------------------------------------------------------------

* 5.73 wide strips keep full-scale current near 0.14 mA per um of width,
* and l=5.78 gives 400 ohm each, contact heads included, at tt
XSTRIPP1  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP2  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP3  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP4  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP5  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP6  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP7  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPP8  VDD  IOUTP  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78

XSTRIPN1  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN2  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN3  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN4  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN5  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN6  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN7  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78
XSTRIPN8  VDD  IOUTN  VSS  sky130_fd_pr__res_high_po w=5.73 l=5.78

.ends khavo_term
