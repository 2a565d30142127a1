*==============================================================================
* khavo_bias.spice  Cascoded bias for the unit cells
*==============================================================================

.subckt khavo_bias IREF VBN VCN VDD VSS

*------------------------------------------------------------------------------
* Reference and copies
*------------------------------------------------------------------------------

* The shift resistor lifts the cascode gates 0.3 V above NGATE, so the
* reference and every copy run their source at the same Vds, about 0.3 V.
XREFSOURCE    RFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ W/L of the unit source at a quarter of its area, so NGATE stays light
XREFCASCODE   NGATE  IREF   RFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ unit cascode size
XSHIFTN       IREF   NGATE  VSS         sky130_fd_pr__res_high_po   w=1.41 l=11.8  $ 3 kohm

* five copies, 500 uA into the PMOS diode
XCOPYSOURCE1  CFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ matches the reference
XCOPYCASCODE1 PCASC  IREF   CFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ matches the reference cascode
XCOPYSOURCE2  CFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYCASCODE2 PCASC  IREF   CFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYSOURCE3  CFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYCASCODE3 PCASC  IREF   CFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYSOURCE4  CFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYCASCODE4 PCASC  IREF   CFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYSOURCE5  CFOOT  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.8  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XCOPYCASCODE5 PCASC  IREF   CFOOT  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16

*------------------------------------------------------------------------------
* Cascoded PMOS mirror, 100 uA per stack
*------------------------------------------------------------------------------

* PCASC sits 0.2 V below PGATE, so the diode's lower device and every feed's
* lower device see the same Vds, whatever VBN does. The upper devices are wide
* because the lvt threshold falls to about 0.18 V at ff and 105 C, and the
* diode's upper device only stays near saturation with a small overdrive.
XSHIFTP       PGATE  PCASC  VSS         sky130_fd_pr__res_high_po   w=5.73 l=5.77  $ 400 ohm

* diode, five stacks
XMIRROR1      PMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16  $ Vov near 0.34 V at 100 uA, keeps PGATE up at ss_cold
XMIRRORC1     PGATE  PCASC  PMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9  $ Vov near 0.06 V at tt
XMIRROR2      PMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XMIRRORC2     PGATE  PCASC  PMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XMIRROR3      PMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XMIRRORC3     PGATE  PCASC  PMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XMIRROR4      PMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XMIRRORC4     PGATE  PCASC  PMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XMIRROR5      PMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XMIRRORC5     PGATE  PCASC  PMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9

* fifteen feeds, 1.5 mA into the VBN diode
XFEEDBN1      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16  $ matches the diode
XFEEDBNC1     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9  $ matches the diode's upper device
XFEEDBN2      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC2     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN3      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC3     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN4      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC4     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN5      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC5     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN6      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC6     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN7      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC7     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN8      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC8     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN9      FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC9     VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN10     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC10    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN11     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC11    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN12     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC12    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN13     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC13    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN14     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC14    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
XFEEDBN15     FMID   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDBNC15    VBN    PCASC  FMID   VDD  sky130_fd_pr__pfet_01v8_lvt w=96   l=0.35 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9

* Six plain feeds, 600 uA into the VCN diodes. VCN only needs its current
* within a few percent, and a cascode here would not fit under 1.7 V.
XFEEDCN1      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16  $ same stack as the diode
XFEEDCN2      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDCN3      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDCN4      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDCN5      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
XFEEDCN6      VCN    PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.8  nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16

*------------------------------------------------------------------------------
* VBN diode, fifteen unit stacks
*------------------------------------------------------------------------------

* 1.5 mA gives VBN about 10 mS against the array's 12 pF of gates, which
* holds its kick under 1 mV and lets it settle in a few ns after power-up.
XDIODEC1      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ unit cascode, keeps FOOT at the cell's Vds
XDIODES1      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16  $ unit source, so the ratio is exactly fifteen
XDIODEC2      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES2      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC3      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES3      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC4      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES4      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC5      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES5      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC6      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES6      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC7      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES7      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC8      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES8      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC9      VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES9      FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC10     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES10     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC11     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES11     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC12     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES12     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC13     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES13     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC14     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES14     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XDIODEC15     VBN    VCN    FOOT   VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
XDIODES15     FOOT   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=1.6  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16

*------------------------------------------------------------------------------
* VCN diodes
*------------------------------------------------------------------------------

* Six branches of 100 uA. The shift resistors set the unit source's Vds near
* 0.41 V at ss_cold and keep VCN from drifting up with temperature. Six
* rather than three, because VCN's charging set the start-up time.
XCASCODE1     VCN    VCN    SHIFT1 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78  $ a fifth of the cascode W/L
XSHIFT1       SHIFT1 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5   $ 2 kohm
XCASCODE2     VCN    VCN    SHIFT2 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78
XSHIFT2       SHIFT2 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5
XCASCODE3     VCN    VCN    SHIFT3 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78
XSHIFT3       SHIFT3 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5
XCASCODE4     VCN    VCN    SHIFT4 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78
XSHIFT4       SHIFT4 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5
XCASCODE5     VCN    VCN    SHIFT5 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78
XSHIFT5       SHIFT5 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5
XCASCODE6     VCN    VCN    SHIFT6 VSS  sky130_fd_pr__nfet_01v8     w=1.6  l=0.35 nf=1  ad=0.464 as=0.464 pd=3.78   ps=3.78
XSHIFT6       SHIFT6 VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=7.5

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------

* MOS capacitor of 1.45 pF, L = 2 so the channel answers within tens of ps
XDECOUPLECN1  VSS    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=100  l=2    nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.38  $ holds the VCN kick

* VBN needs no capacitor of its own, because the array's 12 pF of source gates
* against the 10 mS diode already hold its kick under 1 mV.

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------

CWIREFOOT     FOOT   VSS    5f
CWIREFMID     FMID   VSS    5f
CWIREPGATE    PGATE  VSS    10f
CWIREPCASC    PCASC  VSS    10f

.ends khavo_bias
