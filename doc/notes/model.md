# Real-number model

## 1 Design

The model, `model/khavo_dac_model.sv`, is the DAC as ten switched currents
into two loaded nodes. It instantiates the decoder `rtl/khavo_decoder.sv` and
runs in Icarus (`iverilog -g2012`). At each rising edge of `clk` it takes the
segment bits that the register captured at the edge before, as the slave
latches do, and segment k steers its current into IOUTN after `delay_on_k`
or back into IOUTP after `delay_off_k`. A code captured at edge n therefore
reaches the output after edge n + 1.

Each side is the load resistance R to `vdd` in parallel with C = τ / R, and
draws the current of its segments. The currents of the two sides are

    I_N = idle_n + Σ (k set)   [w_k + n_k g (v_N - v_ref)]
    I_P = idle_p + Σ (k clear) [w_k + n_k g (v_P - v_ref)]

where n_k is the number of cells of segment k (8 for T1 to T7, then 4, 2
and 1) and g is the output conductance of one cell, so the output resistance
of a side is 1 / (g n) for the n cells steered into it. Between switching
events the inputs are constant, and each node moves exactly along

    C dv/dt = (vdd - v) / R - I

At a switch of segment k, half of its glitch charge q is drawn from the side
that gains the segment and half is returned to the other, so each node steps
by q R / 2τ and the differential area of the event is R q in the direction
of the step. With the ideal defaults the settled output is v(IOUTP) -
v(IOUTN) = 2.5 mV (2 code - 63), from -157.5 mV at code 0 to +157.5 mV at
code 63.

The ports are listed in the table below.

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | in | logic | Rising edge captures d |
| rst_n | in | logic | Synchronous reset to code 32, active low |
| d[5:0] | in | logic | Code |
| ioutp, ioutn | out | real | Node voltages in volts |

Two plusargs are read at time zero. `+params=PATH` names a file of lines
`name = value`, in which a blank line or a line starting with `#` is
skipped and any other line must be a known name with a number. Without it
the ideal defaults hold. `+wave=PATH` writes v(IOUTP) - v(IOUTN) in two
columns, time and value, as ngspice's `wrdata` does, for
`scripts/sfdr.tcl`. Points are written at every switch and then at steps
that start at τ / 16 and grow as the transient decays, so the
piecewise-linear waveform overstates each transient's area by about 0.1%.

The parameters are listed in the table below. Segment k runs from 1 (T1) to
10 (B0).

| Name | Unit | Ideal default | Meaning |
|---|---|---|---|
| vdd_v | V | 1.8 | Load return voltage |
| r_load_ohm | ohm | 25 | Load per side, termination parallel with far end |
| tau_out_ps | ps | 12.5 | Output pole of termination, pad and summation wiring |
| v_ref_v | V | 1.72125 | Output voltage at which the weights hold |
| gout_cell_ua_per_v | uA/V | 0 | Output conductance of one cell |
| idle_p_ua, idle_n_ua | uA | 0 | Current into a side at every code |
| weight_k_ua | uA | 100 per cell | Current that segment k steers |
| delay_on_k_ps, delay_off_k_ps | ps | 600 | Current step of segment k after the CLK edge |
| glitch_on_k_fc, glitch_off_k_fc | fC | 0 | Glitch charge of segment k, in the step's direction |

## 2 Extraction

The command bench `model` (`benches/model.tcl`) simulates its blocks at the
bench's own corner and sample through the corner header and cell netlist
that signoff gives it, so the array is its capacitance extraction. It runs
two decks, writes the parameter file, and runs the model in Icarus on the
61/128 fs tone and on the ramp, both taken from `scripts/stimulus.tcl`.

The deck `benches/model_static.sp` holds the bias, array, termination, pads
and far-end loads, with the latches held as in the linearity bench and the
array currents read through 0 V sources. Its fourteen operating points are
code 0, each segment alone, code 63, and both full sides again with a 1 kohm
far end.

- R is the slope of each side's load line between code 0 and code 63, and
  `vdd` its intercept, each averaged over both sides.
- g is the change of a full side's current with its voltage under the
  1 kohm far end, divided by 63 cells.
- `idle_n` is the IOUTN current at code 0, and `idle_p` the IOUTP current at
  code 63.
- `w_k` is the current that segment k alone adds to IOUTN and takes from
  IOUTP, each less the conductance term at that side's voltage, averaged
  over both sides.
- τ is 1 / 2πf at the -3 dB frequency f of the IOUTN impedance at code 32,
  from an AC run of the same deck.

The deck `benches/model_switch.sp` holds the core (clock buffers, data
buffers, latches and drivers, bias, array and termination) with the board
loads, starts from a supply ramp, and toggles each segment alone away from
code 32 and back, one period each, at edges 16 to 35. Edge 15 toggles
nothing. For each step the deck reads the levels over the last 0.2 ns before
the edge and before the next one, the 50% crossing, and the area from the
edge to the next edge.

- The delay is the crossing time after the edge less τ ln 2, so the model's
  step crosses 50% at the same time.
- The area of edge 15 is the clock's own feedthrough, which comes at every
  edge and every code, and is taken from each toggle's area.
- The model's step has an area delay of delay plus τ. The glitch charge is
  the rest of the measured area delay times the step, over R.

A failed measure, an operating point or crossing that is missing, a step
below 1 mV or an impedance that disagrees with the load line by more than 1%
ends the bench with an error.

## 3 Figures

The bench's figures at tt are listed in the table below (`signoff sim
signoff/khavo.toml model --corner tt` on the sources of commit 245f871,
model, parameters from the schematic bias, latches and termination around the
extracted array). It took 165 s of user and 2 s of system CPU time, with
another run of about three cores on the machine. The static deck alone took
16 s.

| Figure | tt |
|---|---|
| r_load_ohm | 25.005 |
| tau_out_ps | 19.70 |
| gout_cell_ua_per_v | 0.0150 (67 Mohm per cell) |
| idle_p_ua, idle_n_ua | 0.00011 |
| weight, T1 to T7 | 802.14 uA each |
| weight, B2, B1, B0 | 401.07, 200.54, 100.27 uA |
| delay_on, T1 to B0 | 587.67 to 592.02 ps |
| delay_off, T1 to B0 | 586.64 to 591.92 ps |
| glitch_on, T1 to T7 | 6.56 to 7.55 fC |
| glitch_on, B2, B1, B0 | 3.71, 1.77, 0.90 fC |
| glitch_off, T1 to T7 | 6.34 to 6.89 fC |
| glitch_off, B2, B1, B0 | 3.15, 1.47, 0.66 fC |
| sfdr_dbc | 43.232 dBc, spur on bin 21 |
| latency_cycles, polarity | 1, +1 |
| fullscale_mv | 157.949 mV |

The transistors read 43.23 dBc at tt on `sfdr_nyq` with the array extracted
(README, results of the CI run on commit a8355e6), so the model agrees
within 0.01 dB against the 3 dB goal. The model with its ideal defaults
reads 43.219 dBc on the same tone, so at 61/128 fs the quantizer still sets
both figures.

The weights equal each other because the nominal extraction has no
mismatch. The turn-on and turn-off delays of one segment differ by up to
3.8 ps, and the difference changes sign between T1 to T4 and the others.
Segments 1 to 4 turn off first and the others turn on first, so the figure
mixes direction with the history that the crossing bench reports apart
(2.70 ps at tt). The glitch charges are near 0.8 fC for every 100 uA, in
the step's direction, so they describe the step's shape rather than a
feedthrough spike. The measured step brings its area about 2 ps earlier than
a single-pole step with the same 50% crossing.

The bench was also run at the other corners, with the results in the table
below (`signoff sim signoff/khavo.toml model --corner CORNER` on the same
sources, model). The transistor figures are from the README.

| Corner | Model SFDR | Transistor SFDR | Delays | Model full scale | CPU |
|---|---|---|---|---|---|
| tt | 43.232 dBc | 43.23 dBc | 586.6 to 592.0 ps | 157.95 mV | 167 s |
| ss_cold | 43.237 dBc | 43.24 dBc | 755.9 to 762.7 ps | 164.27 mV | 126 s |
| ff_hot | 43.231 dBc | 43.23 dBc | 505.8 to 510.3 ps | 151.41 mV | 142 s |

## 4 Records over the first Nyquist zone

`make model-records` runs the model bench at each corner and with the 20
mismatch samples at tt (`signoff sim signoff/khavo.toml model --samples 20`,
whose samples take the seeds of the linearity bench's samples), then runs
the model on every tone k/128 fs, k = 1 to 63, over 1024 periods after the
warm-up, and writes `build/model_records/records.csv` and `summary.csv`. It
is not part of CI. With 1024 periods the tone falls on bin 8 k, and the
code sequence repeats every 128 periods, so its spurs lie on multiples of 8.

The figures below come from one run (`tclsh scripts/model_records.tcl -jobs
8 -periods 1024` on the sources of commit 26127a7, model, parameters from
the extracted array), which took 23 minutes on the 8 cores. All 1,449 tones
ran, and none failed. The ideal row is the model with its defaults.

| Set | Worst SFDR | At k | At k = 61 |
|---|---|---|---|
| Ideal defaults | 39.734 dBc | 58 | 43.219 dBc |
| tt | 39.728 dBc | 58 | 43.232 dBc |
| ss_cold | 39.728 dBc | 58 | 43.237 dBc |
| ff_hot | 39.730 dBc | 58 | 43.231 dBc |
| 20 tt samples, lowest | 39.331 dBc (sample 1) | 52 | 43.152 dBc (sample 1) |
| 20 tt samples, highest | 39.860 dBc (sample 5) | 58 | 43.336 dBc (sample 10) |

At the corners every tone lies within 0.58 dB of the ideal model on the
same tone (the model with its defaults, run once on each tone), and the
furthest is k = 28 (43.06 dBc ideal, 42.62 dBc at tt and 42.48 dBc at
ss_cold). Mismatch lowers a tone by up to 1.36 dB against the ideal
(sample 7 at k = 28, 41.71 dBc), and no sample falls below 39.3 dBc on any
tone.

## 5 Weight slip

The fault `tests/faults/weight_slip.patch` crosses the outputs of one T7
cell, so that with segment 7 on seven of its cells steer into IOUTN and one
into IOUTP. Drawn in the layout alone (the bottom right cell of the first T7
quad, crossed at its quad join), the slip never reached the model. Signoff
found the extracted array unlike its schematic and gave the row no value
(`signoff run signoff/khavo.toml --only faults -j 2` on the sources of
commit 46ebd4f, which holds the layout-only patch): "build/layout/khavo_array.spice is not an extraction of
this cell: devices wired differently in the layout". The fault therefore
crosses the same cell in the schematic too (XT7A1), as a designer who made
the slip in both views would.

With both views crossed, the model bench read the figures in the table below
(`signoff sim signoff/khavo.toml model --corner tt` on a scratch copy of
commit 245f871 with the patch applied and `make layout` run, model,
extracted array). The row model_sfdr_nyquist misses its 38 dBc.

| Figure | Clean | Weight slip |
|---|---|---|
| weight_7_ua | 802.14 | 601.61 |
| idle_p_ua, idle_n_ua | 0.00011 | 100.27 |
| sfdr_dbc | 43.232 dBc | 30.058 dBc |
| spur_bin | 21 | 6 |
| fullscale_mv | 157.949 mV | 152.935 mV |

A weight of six cells against eight leaves an error of 4 LSB on every code
from 56 up, which is worse than the 36 dBc estimated in the Design Review of
the Khavo Plan, finding R4.

## 6 Failures met

- Icarus 13 gives every `fork ... join_none` started from one automatic task
  the frame of the last call, so all ten segments switched as the last one
  did. Each segment's step is now a nonblocking assignment with an
  intra-assignment delay.
- Icarus 13 cannot compare strings in a case statement (a VVP error at run
  time), call a method on a method's result, or assign inside an
  expression, so the parameter reader uses if chains.
- With the delays of a mismatch sample, where the segments switch at
  different times, the writer's wait of `fork ... join_any` followed by
  `disable fork` made Icarus 13 grow past 24 GB within one 1024-period
  tone. The wait is now a named block that either branch disables, which
  ran the 128-period tone of tt sample 1 in 0.3 s and left the nominal tt
  figure at 43.232 dBc.
- A writer step below the 1 fs time precision rounded to zero and held the
  simulation at one time until the process was killed. The writer now stops
  1 fs short of its last point.
- In the control language a counter named `state` fails, because ngspice has
  a command of that name. A vector made after the first analysis is not seen
  from the next analysis's plot, so the loop vectors are made before the
  first `op`. `echo` keeps six digits, which left 10 nA steps in the cell
  currents, so the decks print with `numdgt=12`.
