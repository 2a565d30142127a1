*==============================================================================
* khavo_unit.spice  Cascoded unit current cell with switch pair
*==============================================================================

.subckt khavo_unit VBN VCN SWP SWN OUTP OUTN VSS

*------------------------------------------------------------------------------
* Current source and cascode
*------------------------------------------------------------------------------

* 16/1.6 for 0.57% sigma, Vov near 0.28 V at 100 uA
XSOURCE  FOOT VBN VSS  VSS sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 8/0.35 for Vov near 0.17 V, two fingers sharing the tail drain
XCASCODE TAIL VCN FOOT VSS sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

*------------------------------------------------------------------------------
* Switch pair
*------------------------------------------------------------------------------

* lvt 3/0.15 holds the tail near 0.78 V at ss_cold
XSWITCHP OUTP SWP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
* same as XSWITCHP, so the driver sees equal gate charge
XSWITCHN OUTN SWN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58

.ends khavo_unit
