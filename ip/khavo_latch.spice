*==============================================================================
* khavo_latch.spice  Retiming latch pair with reduced-swing switch driver
*==============================================================================

.subckt khavo_latch D CK SWP SWN VDD VSS

*------------------------------------------------------------------------------
* Clock and data inversion
*------------------------------------------------------------------------------

XMclockn  CKB  CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps the CK pin light
XMclockp  CKB  CK   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for balanced CKB edges
XMdatan   DB   D    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DB only drives one master gate
XMdatap   DB   D    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for balanced DB edges

*------------------------------------------------------------------------------
* Master latch, open while CK is low
*------------------------------------------------------------------------------

* clocked pull-downs
XMmasta   MB   CKB  MA   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stack beats the 0.42 um keeper at ss_cold
XMmastda  MA   D    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ same as its enable device
XMmastb   M    CKB  MC   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ mirror of XMmasta
XMmastdb  MC   DB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ mirror of XMmastda

* keepers
XMmastn1  M    MB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holding only
XMmastp1  M    MB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, so the stack can write it
XMmastn2  MB   M    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XMmastn1
XMmastp2  MB   M    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XMmastp1

*------------------------------------------------------------------------------
* Slave latch, open while CK is high
*------------------------------------------------------------------------------

* The clocked device sits next to the latch node, so a master that flips after
* the CK falling edge only moves the node below it and never reaches S or SB.
XMslava   SB   CK   SA   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ sets the CK-to-output delay and the CK load
XMslavda  SA   M    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as its enable device
XMslavb   S    CK   SC   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ mirror of XMslava
XMslavdb  SC   MB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ mirror of XMslavda

* keepers
XMslavn1  S    SB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the stack does the pulling down
XMslavp1  S    SB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ its rise starts the falling output, sets the crossing
XMslavn2  SB   S    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XMslavn1
XMslavp2  SB   S    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ mirror of XMslavp1

*------------------------------------------------------------------------------
* Driver
*------------------------------------------------------------------------------

* Each output is driven by the slave node that falls first, so the rising side
* leads and the falling side follows the slower regenerating node. The low level
* is the threshold of the diode-connected device above each pull-down, so there
* is no bias current and no shared low-level node for the edges to disturb.
XMswnp    SWN  SB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ fast rise into eight switch gates and about 80 fF of drawn tree
XMswnd    SWN  SWN  XN   VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78 ps=3.78  $ low level and the slow fall that holds the crossing high
XMswnn    XN   SB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78 ps=3.78  $ matches the diode so neither limits alone
XMswpp    SWP  S    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ mirror of XMswnp
XMswpd    SWP  SWP  XP   VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78 ps=3.78  $ mirror of XMswnd
XMswpn    XP   S    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78 ps=3.78  $ mirror of XMswnn

* Bleeders keep a few uA in the diode while an output is low, so the low
* level sits at a fixed point of the diode's curve and no longer creeps down
* while a code is held.
XMbleedn  SWN  VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=4   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a few uA, scaled with the diode so its low level holds
XMbleedp  SWP  VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=4   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of XMbleedn

*------------------------------------------------------------------------------
* Estimated wiring, dropped once drawn
*------------------------------------------------------------------------------

CwireCKB  CKB  VSS  1f    $ estimate, clock to both master stacks
CwireDB   DB   VSS  0.5f  $ estimate
CwireM    M    VSS  0.5f  $ estimate
CwireMB   MB   VSS  0.5f  $ estimate
CwireS    S    VSS  1f    $ estimate, slave node to the driver
CwireSB   SB   VSS  1f    $ estimate, slave node to the driver
CwireSWP  SWP  VSS  1f    $ estimate, driver to the cell edge
CwireSWN  SWN  VSS  1f    $ estimate, driver to the cell edge

.ends khavo_latch
