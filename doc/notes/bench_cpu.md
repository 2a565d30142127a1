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

## 3 CPU time per run

The table below gives the CPU time of single runs on the schematic, at tt
unless a corner is named, taken with `/usr/bin/time` around `signoff sim`,
so the model loading is included. The new settings ran three runs of this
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

## 4 Whole CI run

Two clean runs of `.ci/run`, with an empty HOME and `/usr/bin/time -v`
around them, are given below. Their figures are identical, because the
second commit only moved the data port labels. The array was extracted in
every whole-DAC and linearity run, signoff ran up to eight ngspice runs at
once, and in both runs one unrelated ngspice run (a resistance extraction
comparison of the array) shared the machine throughout.

| Commit | Wall time | CPU time, user and system |
|---|---|---|
| 46f3335 | 25.8 min | 154.8 min (9,285 s) |
| a8355e6 | 36.6 min | 213.7 min (12,825 s) |

The table below gives each bench's runs, timed from each run folder's first
and last write, so model loading and the post script are included.

| Bench | Runs | Each, 46f3335 | All, 46f3335 | Each, a8355e6 | All, a8355e6 |
|---|---|---|---|---|---|
| `ramp` | 3 corners | 11.8 to 12.3 min | 36.2 min | 15.5 to 16.1 min | 47.5 min |
| `sfdr_lf` | 3 corners | 11.7 to 12.3 min | 36.0 min | 15.9 to 16.3 min | 48.2 min |
| `sfdr_nyq` | 3 corners | 9.8 to 12.8 min | 34.5 min | 14.7 to 16.2 min | 46.5 min |
| `settle` | ss_cold | 7.3 min | 7.3 min | 9.6 min | 9.6 min |
| `crossing` | 3 corners | 3.7 to 3.9 min | 11.4 min | 7.1 to 7.5 min | 21.7 min |
| `linearity` | 60 samples | 0.3 to 1.8 min | 36.6 min | 0.2 to 2.1 min | 48.3 min |
| `rout` and the unit fault's `rout` | 6 | 1 s | 0.1 min | 1 s | 0.1 min |
| array `crossing` | 3 corners | 2.9 to 3.0 min | 8.8 min | 4.2 to 4.4 min | 12.8 min |

The same work took 38% more CPU time in the second run, so the time on this
shared machine varies far more than the budget's margin. Both runs are over
the 150 CPU minutes budgeted. The crossing deck took 2.8 minutes of wall time
alone on the machine against 3.7 to 7.5 minutes in these runs, so runs slow
down by 1.3 to 2.7 times when eight share the machine. A 2-core machine runs
two at a time and should see close to the lone figures, estimated at 110 to
150 CPU minutes, which is about one to one and a half hours of wall time,
inside CI's 120 minutes but without a wide margin.

The extracted array costs most of the rise from the schematic figures of
section 3: it holds 640 devices (each finger of the source and cascode is
its own device, and the 40 dummy cells add 160) and 1,847 capacitors,
against 320 devices on the schematic.

## 5 Open

The whole run is over its budget of 150 CPU minutes on 8 cores. The
linearity deck no longer resets for each code, but a sample with the array
extracted still took 0.5 minutes alone on the machine (`signoff sim
signoff/khavo.toml linearity --corner tt --samples 0`, 30.5 s of user time
with the extraction) against 0.4 minutes budgeted. The settling run holds
both steps for 100 ns so that a slow bias tail shows. Device bypass would
save about 17% but moves the SFDR by 0.04 dB (design note Transient step and
tolerance), so it is not used.
