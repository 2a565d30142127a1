# Bench CPU time

## 1 Settings

Every transient runs on one thread with the KLU solver and reltol 1e-4,
saving only the nodes that its figures need. ngspice cuts trtol from 7 to 1
whenever XSPICE devices are present, so every deck with the d_cosim logic
sets `xtrtol=7`. The maximum step of each bench was chosen against a
reference run at reltol 1e-5 with a 5 ps step (see the design note Transient
step and tolerance). The table below gives the settings.

| Bench | Logic | xtrtol | Maximum step | Simulated span |
|---|---|---|---|---|
| `ramp` | d_cosim | 7 | 50 ps | 298 ns |
| `sfdr_lf` | d_cosim | 7 | 50 ps | 298 ns |
| `sfdr_nyq` | d_cosim | 7 | 50 ps | 298 ns |
| `settle` | d_cosim | 7 | 20 ps | 241.5 ns |
| `crossing` | none | not needed | 10 ps | 135.1 ns |
| array `crossing` | none | not needed | 10 ps | 95.1 ns |
| `linearity` | none | not used | operating points | 64 codes |
| `rout` | none | not used | operating point and AC | one point |

## 2 Warm-up

The supply ramps from zero in 1 ns, the reset pulse is released at 30.4 ns,
and the first edge out of reset is edge 15 (31 ns). The tones start there
with four warm-up periods and record exactly 128 periods from edge 20
(41 ns to 297 ns). The ramp holds code 0 from edge 15 and starts its codes
at edge 18, so its first settled code is read just before 41 ns. The
settling steps come at 41 ns and 141 ns.

The bias was checked in the reference runs of `ramp` and `sfdr_nyq` at tt
(reltol 1e-5, 5 ps step, schematic) by averaging VBN, VCN and the output
common mode, (v(IOUTP) + v(IOUTN)) / 2, over single periods. Between 39 and
41 ns VBN lay 16 uV above its value at 297 ns and the common mode 7 uV below
it, so the total cell current was within 0.012% of its final value. The
0.05% point falls near 35 ns, as on the start-up bench.

Note that this tail still reaches the ramp. Its code error at tt reads
0.0020 LSB (full scale 162.18 mV), against 0.0001 LSB (162.17 mV) with the
ramp started at edge 24 as before, both at reltol 1e-4 with a 20 ps step.
The figure is still far inside its 0.5 LSB row, and it will shrink with a
faster bias.

## 3 CPU time per run on the schematic

The settings were chosen on the schematic array, before it was drawn. The
figures of the tree as it runs now, with the array extracted, are in
section 5. The table below gives the CPU time of single runs on the
schematic, at tt unless a corner is named, taken with `/usr/bin/time`
around `signoff sim`, so the model loading is included. The new settings ran three runs of this
work at a time on the 8 cores, beside up to three ngspice runs of other work
(load average 3 to 6). Under that load two runs of the same deck can differ
by about a third (two `settle` runs at tt took 175 s and 238 s). The earlier
figures come from the first whole `signoff run` (eight runs sharing the
machine, times read from the run folders), from the review's `sfdr_nyq`
comparison at tt (three runs sharing), and from the crossing and linearity
notes at tt.

| Bench | Earlier settings | CPU earlier | New settings | CPU new |
|---|---|---|---|---|
| `ramp` | 310 ns, 5 ps | 19 min | 298 ns, xtrtol 7, 50 ps | 4.9 min (293 s) |
| `sfdr_lf` | 340 ns, 5 ps | 20.5 min | 298 ns, xtrtol 7, 50 ps | 4.8 min (289 s) |
| `sfdr_nyq` | 340 ns, 5 ps | 12.5 min (747 s) | 298 ns, xtrtol 7, 50 ps | 4.5 min (270 s) |
| `settle` | 215.5 ns, one step, 5 ps | 10 min at ss_cold | 241.5 ns, both steps, xtrtol 7, 20 ps | 3.7 min at ss_cold (222 s) |
| `crossing` | 122 ns, 20 toggles, 5 ps | 7.0 min | 135.1 ns, 40 toggles, 10 ps | 1.8 min (106 s), 2.7 min at ss_cold |
| array `crossing` | not built | | 95.1 ns, 20 toggles, 10 ps | 1.4 min (87 s), 1.8 min at ss_cold, 1.6 min at ff_hot |
| `linearity`, one sample | whole core | 1.75 min (105 s) | bias, array, termination, held latches, sources altered in place | 0.16 min (9.4 s, alone) |
| `rout` | 0.6 V off gate | 1 s | held latch as driver | 1 s |

`make` runs `ramp`, `sfdr_lf` and `sfdr_nyq` at tt side by side, one core
each, and each prints a line when it starts and when it ends. With the
settings above it took 5.5 minutes of wall time and 16.3 CPU minutes for
the three, with no other run of this work on the machine (load average
about 3). Run one after another with the earlier settings it took over half
an hour.

## 4 Extraction of the array

Signoff's own extraction of the drawn array writes every finger of the
source and cascode as its own device and keeps the 160 dummy devices, so it
held 640 devices against 320 on the schematic. ngspice expands each instance
of a kit transistor with the 48 binned models of its subcircuit, and this
expansion took 16 s of every whole-DAC run and most of each linearity
sample. `layout/khavo_array_extract.tcl` extracts the flattened array in
Magic with `ext2spice merge conservative`, so the fingers of one device
become one instance with `m = 2` and the dummies two instances. The kit's
mismatch term divides by sqrt(w l mult), so the script also sets `mult` to
the value of `m`, and a merged pair draws the spread of two independent
fingers. On 200 copies each at tt, `w = 8 l = 1.6` with `m = 2 mult = 2`
gave a current spread of 1.05%, two separate fingers 1.06%, and `m = 2`
alone 1.62%. Signoff checks the netlist against the schematic (`extracted`
key) and found a unique match. The twenty data nets read the same
capacitances as before (82.17 to 82.62 fF).

Magic lists the coupling capacitors of the flattened array in a different
order from one build to the next, although the devices, nets and values are
the same. The CI runs on ac17a70 and 26127a7, whose tone benches were the
same, read 43.204 and 43.147 dBc at 61/128 fs at ss_cold and differed in
the fifth digit of the ramp's code error, from the solver's ordering
alone. The extraction script therefore sorts the capacitors by their
nodes, and two builds of the netlist are now identical.

The table below compares single runs at tt with both netlists, two runs
sharing the machine (load average 2 to 3).

| Run | Signoff's extraction | Merged extraction |
|---|---|---|
| `sfdr_nyq`, CPU | 613 s | 359 s |
| `sfdr_nyq`, SFDR at 61/128 fs | 43.244 dBc | 43.247 dBc |
| `sfdr_nyq`, fundamental | 105.52 mV | 105.55 mV |
| `sfdr_nyq`, tone delay | 602.64 ps | 602.83 ps |
| `linearity` at tt, no mismatch, CPU | 50.6 s | 24.9 s |
| `linearity` at tt, no mismatch, full scale | 157.818 mV | 157.818 mV |

A profile of the first 61 ns of `sfdr_nyq` at tt with the merged netlist
took 16 s for the subcircuit expansion, 6 s for parsing and 72 s for the
transient, of which 54 s went on device evaluation. A quarter of the time
points were rejected on truncation error, and a Newton limit of 30 in place
of 10 changed none of them. Gear integration took 40% longer, and dropping
the 441 zero-valued capacitors of the extraction saved nothing measurable,
so neither is used. A linearity sample swept as one DC analysis, each bit
a source following the code, needed gmin and source stepping at the segment
changes and took longer than the 64 operating points, so the operating
points stay.

## 5 Whole CI run

Seven clean runs of `.ci/run`, with an empty HOME and `/usr/bin/time -v`
(the shell's `time` on 8648004) around them, are given below. The first two
simulated signoff's extraction of the array and had one unrelated ngspice
run sharing the machine throughout. The later ones simulated the merged
extraction. The runs from 26127a7 on added the model bench, the decoder's
testbench, reset test and flow, and the weight slip and compare slip faults,
and the runs from 92bde87 on sort the extraction's capacitors. Short Icarus
or ngspice runs of other work shared the machine at times during the runs on
ac17a70 and 26127a7, and two Icarus runs during the first minutes of the run
on 92bde87. Nothing else ran beside the runs on ef4940a and 8648004. The run
on ef4940a read every figure exactly as the run on 92bde87 did. 8648004
changed documents only, so it simulated the same netlists, and its worst
figures equal those of ef4940a to the digits of the datasheet. Its run came
on a later, slower host of the same kind.

| Commit | Array netlist | Wall time | CPU time, user and system |
|---|---|---|---|
| 46f3335 | signoff's extraction | 25.8 min | 154.8 min (9,285 s) |
| a8355e6 | signoff's extraction | 36.6 min | 213.7 min (12,825 s) |
| ac17a70 | merged extraction | 22.3 min | 137.9 min (8,275 s) |
| 26127a7 | merged extraction | 19.6 min | 114.1 min (6,847 s) |
| 92bde87 | merged and sorted extraction | 16.5 min | 88.5 min (5,312 s) |
| ef4940a | merged and sorted extraction | 15.2 min | 86.7 min (5,204 s) |
| 8648004 | merged and sorted extraction | 34.0 min | 211.6 min (12,697 s) |

The table below gives each bench's runs in the runs on ef4940a and
8648004, timed from each run folder's first and last write, so model loading
and the post script are included. Every run is one ngspice, Icarus or flow
process on one thread (the flow on two), so this time is close to its CPU
time. The budget column is the estimate of section 10 of the architecture.

| Bench | Runs | Each, ef4940a | All, ef4940a | Each, 8648004 | All, 8648004 | Budget |
|---|---|---|---|---|---|---|
| `ramp`, `sfdr_lf`, `sfdr_nyq` | 3 corners each | 4.5 to 5.6 min | 46.9 min | 12.8 to 14.0 min | 119.7 min | 9 runs of 5 min, 45 min |
| `settle` | ss_cold | 2.8 min | 2.8 min | 8.8 min | 8.8 min | |
| `crossing` | 3 corners | 3.1 to 3.3 min | 9.7 min | 5.5 to 5.7 min | 16.7 min | |
| array `crossing` | 3 corners | 1.8 to 2.0 min | 5.7 min | 2.8 to 2.9 min | 8.6 min | |
| `settle`, `crossing` and array `crossing` together | 7 | | 18.2 min | | 34.1 min | 7 runs of 3 min, 21 min |
| `linearity` | 60 samples | 0.1 to 0.6 min | 16.0 min | 0.3 to 2.0 min | 49.9 min | 60 runs of 0.4 min, 24 min |
| `rout` and the unit fault's `rout` | 6 | 1 s | 0.1 min | 1 s | 0.1 min | |
| `model` and the weight slip's `model` | 2 at tt | 2.0 and 1.4 min | 3.4 min | 3.3 and 2.8 min | 6.0 min | |
| `decoder_tb`, `decoder_reset` and the compare slip's `decoder_tb` | 3 | 0 to 5 s | 0.2 min | 0 to 11 s | 0.3 min | |
| `decoder_flow` | 1, two cores | 1.2 min wall, about 1.4 CPU min | 1.4 min | 2.0 min wall | 2.0 min | |
| DRC, LVS and extraction of the array, and the layout fault's LVS | 4 | 5 to 12 s | 0.5 min | 5 to 13 s | 0.5 min | |
| The last five together | 16 | | 5.6 min | | 8.9 min | 14 runs of 1 to 3 min |

The run on ef4940a took 86.7 CPU minutes against the 150 budgeted, and the
long transients were the only group above their estimate, by 2 minutes.

The run on 8648004 took 211.6 CPU minutes and 34.0 minutes of wall time,
past the 150 CPU minutes of the single DAC's configurations and the
30-minute aim for the single DAC on 8 cores, though inside the 40 minutes of
the whole CI. Every group ran 1.4 to 3.1 times longer than on ef4940a, and
the output figures were the same. On the same host with nothing else running,
a lone `sfdr_nyq` at tt (`signoff sim signoff/khavo.toml sfdr_nyq --corner
tt`, extracted array) took 486 s of CPU against 359 s on the earlier host
(section 4). The host is therefore about 1.35 times slower on one run, and
about 1.6 times slower again with eight runs sharing its 8 MiB of L3 cache.
A 2-core machine of this kind, two runs at a time, should run close to the
lone figure, about 1.35 times the earlier estimate of 90 CPU minutes, so
about 120 CPU minutes and an hour of wall time, but that is an estimate and
was not run. The row `ci_cpu_budget` in
`signoff/pending` stays open until the run fits on this host.

## 6 Open

Device bypass would save about 17% but moves the SFDR by 0.04 dB (design
note Transient step and tolerance), so it is not used.
