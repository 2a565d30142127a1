# Decoder flow

## 1 Flow

The decoder runs through the stock OpenROAD flow for sky130hd from
`flow/flow.tcl`, which `make flow` and the command bench `decoder_flow` call.
Each run starts an empty folder (build/flow, or the bench's own run folder)
and calls the flow's Makefile from there with `flow/config.mk`, on two
cores. The flow times two Liberty corners in one session, slow
(ss_100C_1v60, slower than ss_cold) and fast (ff_n40C_1v95, faster than
ff_hot), with a 5% derate early and late. After the final report,
`flow/corner_slack.tcl` times each corner alone with its own figures on the
routed and extracted layout, and the script prints the worse of the two
corners, the routing and antenna violations, the power and the cell count.

The departures from the stock settings are listed below.

| Setting | Reason |
|---|---|
| No port buffers | Each costs about 0.19 ns at the slow corner; the inputs meet the D pins and the outputs the core's own buf_4 |
| No delay cells | The hold repair would otherwise insert nothing (section 4) |
| Leaf level of the clock tree removed | The root buffer drives the ten registers alone (section 4) |
| Die 43.24 by 43.52 um | The kit's power straps need a core of about 30 um |

## 2 Constraints

The clock at the decoder's clk pin is CKL, the core's tap. D must be stable
from 0.3 ns before to 0.5 ns after the rising edge at the CLK pin, so the
input delays count from CKL less the tap's insertion delay, and rst_n is
held to the same window. Each output drives a buf_4 into a master latch
that closes at the rising edge of CK, so the output delays are the buffer
and master setup and hold at T, less the time by which CK trails CKL. The
transistor figures come from the `latch_timing` bench at ss_cold and ff_hot
(design note Clock tap and master latch timing, schematic). The SDC holds
both corners' figures and takes one corner's per session. The table below
gives the resulting delays at the decoder's ports.

| Delay | slow (ss_cold figures) | fast (ff_hot figures) |
|---|---|---|
| Input, latest change after CKL (2.0 - 0.3 - tap) | 1.329 ns | 1.481 ns |
| Input, earliest change after CKL (0.5 - tap) | 0.129 ns | 0.281 ns |
| Output, latest arrival before the next CKL edge (setup at T - CK skew) | 0.728 ns | 0.433 ns |
| Output, minimum delay (-(hold at T + CK skew)) | 0.081 ns | 0.059 ns |
| Clock pin transition | 0.166 ns | 0.099 ns |

The flow repairs with the slow corner's figures on both corners, because
the slow corner binds both setup and hold of the input paths. The fast
corner's input setup is then 0.15 ns looser than it should be, so the
figures are only taken from the per-corner timing after routing. The
outputs carry 12.4 fF (the buf_4 input and 10 fF of wire) and a maximum
transition of 0.15 ns, the edge with which the buffer was simulated.

## 3 Results

The figures below come from `signoff sim signoff/khavo.toml decoder_flow
--corner tt` on the routed layout, with parasitics from the flow's own
extraction and the derate applied.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 0.092 ns | 0.352 ns |
| Worst hold slack | 0.092 ns | 0.243 ns |
| Power at 500 MHz | 0.243 mW | 0.359 mW |

The rows logic_setup_slack and logic_hold_slack read 0.0916 and 0.0921 ns.
The route leaves no DRC marker and no net that breaks the antenna rule, so
logic_violations reads 0. The power figure of the bench is the fast
corner's, with the flow's default switching activity, since no workload is
annotated. The layout holds 34 cells besides fill and taps (ten registers,
13 logic gates, eight repair buffers, one clock buffer, an inverter and a
clock inverter),
359 um2 of standard cells with taps, on a die of 43.24 by 43.52 um. Two
runs of the bench took 83.5 and 84.8 s of CPU (user and system) and 77 and
79 s of wall time.

## 4 Failures met

The first floorplan took 30% utilization, and the power grid stopped with
PDN-0185 because the 27.2 um wide core was too narrow for its met5 straps.
The die is now fixed at 43.24 by 43.52 um.

With the SDC taking the worse corner for each bound, the input setup at the
slow corner read -0.19 ns. One session then pairs the fast corner's tap
(0.219 ns) with the slow cells, which no chip sees. The SDC now takes one
corner's figures per session, and each corner is judged alone.

With the slow corner's figures, setup still missed by 0.13 ns on the output
paths at the slow corner: 0.51 ns of clock tree, 0.70 ns from clock to
output and 0.19 ns of output buffer against 1.27 ns. The flow no longer
buffers the ports.

Without port buffers, hold at the slow corner read -0.17 ns and the repair
inserted no buffer. The tree puts the registers 0.52 ns after CKL, while D
may change 0.13 ns after it. Allowed to break setup, the repair inserted
seven buffers and setup then missed by up to 1.99 ns. With the delay cells
(dlygate, dlymetal and clkdlybuf) set aside, it used plain buffers and hold
met.

Setup at the slow corner then missed by 0.004 to 0.045 ns on the output
paths, depending on the die and on the root buffer the tree chose. The
stock tree always builds a root buffer and a leaf level, 0.51 to 0.56 ns at
the slow corner with the tap's 0.166 ns edge, while a register's clock to
output takes about 0.75 ns of the 1.27 ns left. `flow/clock_tree.tcl` moves
the registers onto the root buffer after the tree is built, which brings the
latency to 0.34 ns, and runs the repair that the flow would run after the
tree. Both slacks at the slow corner are now 0.09 ns.

The flow script first read the fast corner's power from a timing path's
"Corner: fast" line, so it printed the slow corner's 0.243 mW. It now reads
only the power section, and its tests check the fast corner's figure.
