*==============================================================================
* khavo_bias.spice  Wide-swing cascode bias for the unit cells
*==============================================================================

.subckt khavo_bias IREF VBN VCN VDD VSS

*------------------------------------------------------------------------------
* Reference and copy
*------------------------------------------------------------------------------

* The 100 uA reference only sets a light gate node, so it settles in well
* under a nanosecond. The copy runs at about the reference's Vds.
XREFERENCE  IREF  IREF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ unit source size, 100 uA
XCOPY       PGATE IREF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ matches the reference

*------------------------------------------------------------------------------
* PMOS mirror, 100 uA per device
*------------------------------------------------------------------------------

* Low-threshold devices keep PGATE high enough for the copy at ss_cold. L of
* 0.8 um trades the mirror's Vds error (a few percent of unit current)
* against PGATE's load, which must settle within a few ns of power-up.
XMIRROR     PGATE PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ Vov near 0.25 V at 100 uA
XFEEDBN1    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ ten feeds, 1 mA into the VBN diode
XFEEDBN2    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN3    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN4    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN5    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN6    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN7    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN8    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN9    VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDBN10   VBN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDCN1    VCN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ three feeds, 300 uA into the VCN diodes
XFEEDCN2    VCN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XFEEDCN3    VCN   PGATE VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

*------------------------------------------------------------------------------
* VBN diode, ten unit stacks
*------------------------------------------------------------------------------

* Ten copies of the unit source and cascode carry 1 mA, so VBN sees 7 mS
* against the array's 12 pF of gates and settles in a few ns.
XDIODEC1   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ unit cascode, keeps FOOT at the cell's Vds
XDIODES1   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ unit source, so the ratio is exactly ten
XDIODEC2   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES2   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC3   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES3   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC4   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES4   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC5   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES5   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC6   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES6   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC7   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES7   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC8   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES8   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC9   VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES9   FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDIODEC10  VBN   VCN   FOOT VSS  sky130_fd_pr__nfet_01v8     w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XDIODES10  FOOT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=1.6  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

*------------------------------------------------------------------------------
* VCN diode
*------------------------------------------------------------------------------

* Three branches of 100 uA. The shift resistor sets the unit source's Vds near
* 0.41 V at ss_cold and keeps VCN from drifting up with temperature.
XCASCODE1  VCN   VCN   SHIFT1 VSS sky130_fd_pr__nfet_01v8     w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ a fifth of the cascode W/L
XSHIFT1    SHIFT1 VSS VSS         sky130_fd_pr__res_high_po  w=1.41 l=7.5  $ 2 kohm
XCASCODE2  VCN   VCN   SHIFT2 VSS sky130_fd_pr__nfet_01v8     w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ a fifth of the cascode W/L
XSHIFT2    SHIFT2 VSS VSS         sky130_fd_pr__res_high_po  w=1.41 l=7.5  $ 2 kohm
XCASCODE3  VCN   VCN   SHIFT3 VSS sky130_fd_pr__nfet_01v8     w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ a fifth of the cascode W/L
XSHIFT3    SHIFT3 VSS VSS         sky130_fd_pr__res_high_po  w=1.41 l=7.5  $ 2 kohm

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------

* MOS capacitor of 1.45 pF, L = 2 so the channel answers within tens of ps
XDECOUPLECN1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38  $ holds the VCN kick near 8 mV

* VBN needs no capacitor of its own, because the array's 12 pF of source gates
* against the 7 mS diode already hold its kick under 0.3 mV.

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------

CWIREFOOT  FOOT  VSS 5f
CWIREPGATE PGATE VSS 10f

.ends khavo_bias
