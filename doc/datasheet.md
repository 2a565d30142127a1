# Khavo 6-bit 500 MS/s Current-Steering DAC

## 1 Description

Khavo is a 6-bit, 500 MS/s segmented current-steering DAC in SKY130 at 1.8 V.
It drives the PAM-8 transmitter of a die-to-die link. The three MSBs are seven
thermometer segments of eight 100 uA unit cells, and the three LSBs are binary
segments of four, two and one cell. A register and thermometer decoder in
SystemVerilog capture D[5:0] on the rising edge of CLK, and ten master-slave
latches with reduced-swing drivers retime the segment bits onto the switch
pairs. Each segment's data reaches its cells through an equal-length H-tree,
and the cell currents sum through an equal-length tree onto IOUTP and IOUTN,
which are back-terminated by 50 ohm to VDD and drive a 0.5 pF pad and a
far-end 50 ohm load to VDD. A real-number model with parameters from block
simulations stands in for the DAC in chip simulations.

```
 CLK ─► clock buffer ─► latch clock tree ─────────────┬──────────────────┐
              │                                       ▼                  ▼
              └─► CKL ─► register ◄── thermometer ◄── D[5:0]             │
                           │          decoder (SV)                       │
                           ▼                                             ▼
                 buf_4 ×10 ─► master latch ─► slave latch + reduced-swing driver ×10
                              (open, CLK low)  (open, CLK high)          │
                                                                         ▼ SWP, SWN
 IREF ─► wide-swing cascode bias ── VBN, VCN ─► 63 unit cells + 17 fill-in cells
                                                 data H-trees, summation tree
                                                            │
                                                            ▼
                                  IOUTP, IOUTN: 50 ohm res_high_po to VDD,
                                  0.5 pF pad, far-end 50 ohm to VDD
```

The blocks are one SPICE subcircuit each under `ip/`, the logic is
`rtl/khavo_decoder.sv`, the model is `model/khavo_dac_model.sv`, and the
array is drawn by `layout/khavo_array.tcl`. Every figure in this datasheet
names its source, which is the real-number model, the schematic, or the
schematic around the extracted array.

## 2 Pins

The DAC's pins are listed in the table below. D[5:0] and rst_n enter the
decoder, whose registered outputs T7..T1 and B2..B0 feed the core through
ten sky130_fd_sc_hd__buf_4 buffers.

| Pin | Direction | Description |
|---|---|---|
| D[5:0] | in | Input code, straight binary, 0 to 63 |
| rst_n | in | Synchronous reset of the decoder to code 32, active low, same window as D |
| CLK | in | 500 MHz clock, rising edge active |
| IREF | in | 100 uA reference current, sunk from VDD |
| IOUTP, IOUTN | out | Differential current outputs, back-terminated by 50 ohm to VDD |
| VDD, VSS | supply | 1.7 V to 1.9 V |

## 3 Operating Conditions

The conditions are given in the table below. The rows of section 5 are
judged at the sign-off corners that follow, wherever the specification sets
them.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 105 | C |
| Sample rate | | 500 | | MS/s |
| Reference current IREF | | 100 | | uA |
| Load per side | | 50 ohm to VDD and 0.5 pF | | |

The sign-off corners are listed in the table below.

| Corner | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | -40 C | high |
| ff_hot | fast | 1.9 V | 105 C | low |

Five crossed corners (ss at 105 C and 1.7 V, ff at -40 C and 1.9 V, ff at
105 C and 1.7 V, ff transistors with high resistors, ss transistors with low
resistors) were run once on each block's shortest bench outside CI (design
note Crossed corners). Full scale at the two crossed resistor corners reads
174.0 and 142.0 mV per side on the extracted array.

## 4 Timing

D[5:0] must be stable from 0.3 ns before to 0.5 ns after the rising edge of
CLK at the CLK pin. Launching D from the falling edge of CLK meets this
window. A code captured at rising edge n reaches the output after edge
n + 1, a latency of one clock period, and v(IOUTP) - v(IOUTN) rises with
code. The timing figures are given in the table below. They are for CLK
driven through 50 ohm with 50 ps edges and for the kit's buffers without
layout parasitics. The buffers' drawn layouts and a slower CLK edge make
every figure referred to the CLK pin later, settling included.

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| CLK edge n + 1 to output crossing | 600 ps | 770 ps | 518 ps | extracted array, `crossing` |
| Full-scale settling to 0.5 LSB after the CLK edge | | 1.012 ns | | extracted array, `settle` |
| CLK pin to CKL | | 371 ps | 219 ps | schematic, `latch_timing` |
| Decoder setup slack (slow and fast Liberty, 5% derate) | | 0.092 ns | 0.352 ns | routed decoder, `decoder_flow` |
| Decoder hold slack (slow and fast Liberty, 5% derate) | | 0.092 ns | 0.243 ns | routed decoder, `decoder_flow` |

The decoder's slacks are those of the kit's ss_100C_1v60 and ff_n40C_1v95
Liberty corners, which lie beyond ss_cold and ff_hot and are listed under
them. Each is timed with the insertion delay, buffer delay and master setup
and hold of the nearer transistor corner, from the `latch_timing` bench run
outside CI (design notes Decoder flow and Clock tap and master latch
timing).

## 5 Specification

Every row of the specification is listed in the table below with its limit and
its figure at each corner. The figures come from a clean run of `.ci/run` on
commit ef4940a (a run on 92bde87 read the same figures), which makes `signoff
run signoff/khavo.toml` and `signoff run signoff/khavo_array.toml`. The source
column says what was simulated. "Extracted array" means the schematic bias,
latches and termination and the kit's buffer netlists around the capacitance
extraction of the drawn array. A blank corner is one at which the
specification does not set the row.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Ramp code error, typical (`function_tt`) | at most 0.5 LSB | 0.0078 | | | extracted array, `ramp` |
| Ramp code error (`function`) | at most 0.5 LSB | 0.0078 | 0.0081 | 0.0077 | extracted array, `ramp` |
| SFDR at 5/128 fs (`sfdr_lf`) | at least 44 dBc | 47.10 | 47.10 | 47.10 | extracted array, `sfdr_lf` |
| SFDR at 61/128 fs (`sfdr_nyquist`) | at least 38 dBc | 43.24 | 43.26 | 43.23 | extracted array, `sfdr_nyq` |
| Full-scale settling to 0.5 LSB (`settling`) | at most 1.2 ns | | 1.012 | | extracted array, `settle` |
| INL, worst of 20 samples (`inl`) | at most 0.25 LSB | 0.043 | 0.051 | 0.036 | extracted array, `linearity` |
| DNL, worst of 20 samples (`dnl`) | at most 0.2 LSB | 0.046 | 0.055 | 0.040 | extracted array, `linearity` |
| Unit-cell output resistance at 1.5 V (`rout`) | at least 500 kohm | 64.3 M | 77.6 M | 35.5 M | schematic, `rout` |
| Crossing spread, whole DAC (`crossing_spread`) | at most 10 ps | 2.37 | 2.76 | 2.02 | extracted array, `crossing` |
| Supply power at 61/128 fs (`power`) | at most 30 mW | 21.36 | | | extracted array, `sfdr_nyq` |
| SFDR at 61/128 fs, slow, stretch (`sfdr_nyquist_slow`) | at least 41 dBc | | 43.26 | | extracted array, `sfdr_nyq` |
| Crossing spread, stretch (`crossing_spread_tight`) | at most 5 ps | 2.37 | 2.76 | 2.02 | extracted array, `crossing` |
| Model SFDR at 61/128 fs (`model_sfdr_nyquist`) | at least 38 dBc | 43.23 | | | model, `model` |
| Transistor SFDR at 61/128 fs, the model's reference (`sfdr_nyquist_tt`) | none | 43.24 | | | extracted array, `sfdr_nyq` |
| Model against transistors (goal `model_agreement_db`) | at most 3 dB | 0.01 | | | model and extracted array |
| Decoder testbench failures (`logic_bench`) | 0 | 0 | | | RTL and model, `decoder_tb` |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | | | RTL and model, `decoder_reset` |
| Decoder setup slack (`logic_setup_slack`) | at least 0 ns | 0.092 | | | routed decoder, `decoder_flow` |
| Decoder hold slack (`logic_hold_slack`) | at least 0 ns | 0.092 | | | routed decoder, `decoder_flow` |
| Decoder routing and antenna violations (`logic_violations`) | 0 | 0 | | | routed decoder, `decoder_flow` |
| Crossing spread, array alone (`khavo_array` `crossing_spread`) | at most 10 ps | 2.34 | 2.71 | 2.03 | extracted array, array `crossing` |

The decoder rows are judged once, at tt in the table, because the flow
times its own slow and fast Liberty corners (section 4) and Icarus has no
corner. The project adds the rows in the table below, from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Full scale per side (`full_scale`) | 140 to 180 mV | 157.9 | 164.3 | 151.4 | extracted array, `ramp` |
| Unit-cell current (`unit_current`) | 97 to 103 uA | 100.26 | 99.48 | 101.79 | schematic, `rout` |
| Polarity (`polarity`) | +1 | +1 | +1 | +1 | extracted array, `ramp` |
| Latency (`latency`) | 1 cycle | 1 | 1 | 1 | extracted array, `ramp` |
| Code during reset (`reset_code`) | 31.5 to 32.5 | 32.00 | 32.00 | 32.00 | extracted array, `ramp` |
| Turn-on against turn-off (`turn_on_off`) | at most 20 ps | 1.11 | 1.09 | 1.16 | extracted array, `crossing` |
| CLK edge to first output crossing (`no_early_step`) | at least 0 ps | 600 | 770 | 518 | extracted array, `crossing` |
| First period after a full-scale step (`settle_first_period`) | at most 0.5 LSB | | 0.012 | | extracted array, `settle` |

The crossing rows toggle each segment alone around mid-scale code 32, with
the other segments held, on nominal devices without mismatch. Where the
decoder toggles a segment at its own code, its crossing moves with the code,
and the spread there meets the 10 ps row but fails the 5 ps stretch limit
(design note Crossing at a segment's own code).

The drawn array has no DRC error in the kit's KLayout deck or in Magic and
matches its schematic in LVS (`signoff run signoff/khavo_array.toml`). Every
binding row is met, and both configurations end with SIGNOFF PASS. The ideal
held 6-bit tone reads 47.09 and 43.22 dBc (the model with its ideal defaults
on the same tones), so both SFDR rows are still set by the quantizer.

## 6 Model

`model/khavo_dac_model.sv` stands in for the DAC in chip simulations. Its
ports are clk, rst_n, d[5:0] and the real outputs ioutp and ioutn in volts,
and it instantiates the decoder, so its latency and polarity are the
circuit's. Each segment's weight, the cells' output conductance, each
segment's turn-on and turn-off delay and glitch charge, and the output pole
are read from a parameter file (`+params=PATH`), and `+wave=PATH` writes
v(IOUTP) - v(IOUTN) for the SFDR script. The command bench `model` takes
these parameters at each run from its own operating points of the bias,
termination and extracted array with held latches, and from one short
transient of the whole core with the array extracted (design
note Real-number model). Its figures at tt, from the run of section 5, are
given in the table below.

| Parameter | tt |
|---|---|
| Load per side | 25.005 ohm |
| Output pole | 19.70 ps |
| Cell output conductance | 0.015 uA/V (67 Mohm) |
| Weights T1 to T7 | 802.14 uA each |
| Weights B2, B1, B0 | 401.07, 200.54, 100.27 uA |
| Turn-on delays after the CLK edge | 587.7 to 592.0 ps |
| Turn-off delays after the CLK edge | 586.6 to 591.9 ps |
| Glitch charge, T1 to T7 | 5.9 to 7.5 fC |
| Model SFDR at 61/128 fs | 43.23 dBc |
| Latency and polarity of the ramp's sequence | 1 cycle, +1 |

The model was run over the whole first Nyquist zone, every tone k/128 fs
for k = 1 to 63 over 1024 periods, with the parameters of the model bench at
each corner and of each of the 20 mismatch samples at tt (`make
model-records` on the sources of commit 26127a7, 1,449 tones, none failed).
The results are summarised in the table below. The worst tone at every
corner is k = 58, where the model with its ideal defaults reads 39.73 dBc,
so the quantizer sets it. The specification sets the model's SFDR at
61/128 fs only.

| Parameter set | Worst SFDR over k = 1 to 63 | At k | SFDR at k = 61 |
|---|---|---|---|
| tt | 39.73 dBc | 58 | 43.23 dBc |
| ss_cold | 39.73 dBc | 58 | 43.24 dBc |
| ff_hot | 39.73 dBc | 58 | 43.23 dBc |
| 20 mismatch samples at tt, worst | 39.33 dBc | 52 | 43.15 to 43.34 dBc |

At the corners every tone lies within 0.58 dB of the ideal model on the
same tone. The ideal model reads 39.84 dBc at k = 52, so the worst mismatch
sample lies 0.5 dB below the quantizer there, and mismatch lowers no tone by
more than 1.36 dB (sample 7 at k = 28).

## 7 Logic

The decoder's testbench `decoder_tb` drives the model through 5,226 periods:
reset with code 63 on D, every code up and down, every pair of codes as a
step in both directions, 1,000 codes of a fixed-seed random sequence, and
reset asserted once for one edge and once for three edges in the middle of
it. D is valid only inside its window and unknown elsewhere. Just before
edge n + 2 the output must equal the ideal level of the code captured at
edge n within 0.1 LSB, which also shows that the code captured at edge
n + 1 has not reached it. The reset test `decoder_reset` holds D and rst_n
unknown, asserts reset across two edges and then finds every decoder and
model output known.

The decoder was placed and routed by the kit's stock OpenROAD flow for
sky130hd (`flow/flow.tcl`) with the settings listed in the design note
Decoder flow. It holds 34 cells besides fill and taps (ten registers),
359 um2 of standard cells on a die of 43.24 by 43.52 um, with no routing
DRC marker and no antenna violation. Its figures are given in the table
below.

| Figure | Slow Liberty (ss_100C_1v60) | Fast Liberty (ff_n40C_1v95) |
|---|---|---|
| Setup slack | 0.092 ns | 0.352 ns |
| Hold slack | 0.092 ns | 0.243 ns |
| Power at 500 MHz, default activity | 0.243 mW | 0.359 mW |

## 8 Power

The circuit draws 21.36 mW at tt on the 61/128 fs full-scale tone, which
switches most (`sfdr_nyq`, extracted array). By design the 80 cells carry
8.0 mA of it, including the 1.7 mA of the 17 fill-in cells that steer into
VDD. The decoder's
0.36 mW at the fast corner comes from the flow's report, because d_cosim
does not simulate its power, and is not in the circuit's figure.

## 9 Area

The drawn array covers 21,740 um2 (92.17 by 235.87 um, signoff's figure
from LVS, padding strip and trim stubs included). The decoder's routed die is
1,882 um2. The other blocks are not drawn, so the core is estimated in the
table below from the schematics' device areas (gate length plus 1 um of
diffusion, times width), times three for wells, guard rings and wiring.

| Block | Device area | Estimate |
|---|---|---|
| Array | | 21,740 um2 (drawn) |
| Bias | 5,150 um2 | 15,400 um2 |
| Termination, 16 res_high_po strips | 930 um2 | 2,800 um2 |
| Latches and drivers, 10 | 570 um2 | 1,700 um2 |
| Clock and data buffers, 13 standard cells | 113 um2 | 340 um2 |
| Decoder | | 1,882 um2 (routed) |
| Core | | about 44,000 um2 (0.044 mm2) |

## 10 Curves

The curves below were drawn by `scripts/datasheet_plots.py`, which `make
plots` runs, from the run folders of the CI run on 92bde87, whose figures
equal those of section 5, and from the model records of section 6.

![Spectra at 5/128 and 61/128 fs, tt](plots/spectra.png)

![INL and DNL of the 20 mismatch samples at each corner](plots/linearity.png)

![Full-scale step at ss_cold](plots/step.png)

![Output crossing of each segment](plots/crossing.png)

![Model SFDR over the first Nyquist zone](plots/model_sfdr.png)

![Drawn array](khavo_array.png)

## 11 Limits of this datasheet

The bias, latches, termination and clock tree wiring are simulated as
schematics with estimated wire loads, and only the array is drawn. The kit's
clock and data buffers are simulated from the kit's netlists, without junction
areas or layout parasitics. The array is extracted for capacitance only. A
resistance extraction outside CI moved the crossing spread at ss_cold from
2.71 to 2.64 ps and full scale at tt from 157.95 to 156.20 mV (design note
Resistance extraction of the array). The decoder's constraints take the
insertion delay, buffer delay and master setup and hold from schematic runs
with a lumped 120 fF data-net estimate. The tone, ramp and settling benches
did not run at the crossed corners. Noise was not simulated.
