# Khavo

Khavo is a 6-bit, 500 MS/s segmented current-steering DAC in SKY130 at 1.8 V.
It drives the PAM-8 transmitter of a die-to-die link. The three MSBs are seven
thermometer segments of eight 100 uA unit cells, and the three LSBs are binary
segments of four, two and one cell. Each segment's data fans out to its cells
through an equal-length H-tree, and the cell currents sum through an
equal-length tree onto IOUTP and IOUTN, which are back-terminated by 50 ohm to
VDD.

## 1 Block diagram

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

The blocks are one SPICE subcircuit each in `ip/`, and the logic is
`rtl/khavo_decoder.sv`. The unit-cell array is drawn, and every whole-DAC
bench simulates its extracted netlist. The other blocks are schematics.

| Block | File | Contents |
|---|---|---|
| Bias | `ip/khavo_bias.spice` | 100 uA cascoded reference and five copies, cascoded PMOS mirror into a 1.5 mA VBN diode of fifteen unit stacks, six VCN diodes |
| Unit cell | `ip/khavo_unit.spice` | nfet_01v8 source 16/1.6, cascode 8/0.35, nfet_01v8_lvt switch pair 3/0.15 |
| Array | `ip/khavo_array.spice`, `layout/khavo_array.tcl` | 63 output cells, 17 fill-in cells into VDD, dummy ring, data and summation trees, drawn in Magic |
| Latch and driver | `ip/khavo_latch.spice` | Master and slave cross-coupled latches, reduced-swing driver with a diode low level, sized for the drawn tree |
| Termination | `ip/khavo_term.spice` | Eight res_high_po strips per side, 50 ohm |
| Core | `ip/khavo_core.spice` | Clock buffer and tree, ten sky130_fd_sc_hd__buf_4, the blocks above |
| Logic | `rtl/khavo_decoder.sv` | Thermometer decoder and ten-bit segment register, synchronous reset to code 32 |

## 2 Interface

The core's ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| T7..T1, B2..B0 | in | Registered segment bits from the decoder |
| CLK | in | 500 MHz clock, rising edge active |
| CKL | out | Clock tree tap for the decoder's register |
| IREF | in | 100 uA reference current, sunk from VDD |
| IOUTP, IOUTN | out | Differential current outputs |
| VDD, VSS | supply | 1.7 V to 1.9 V |

A code captured at rising edge n of CLK reaches the output after edge n + 1,
a latency of one clock period. A set segment bit steers its current into
IOUTN, so v(IOUTP) - v(IOUTN) rises with code, from about -160 mV at code 0
to about +160 mV at code 63. D[5:0] must be stable from 0.3 ns before to
0.5 ns after the rising edge of CLK. Launching D from the falling edge of CLK
meets this window.

## 3 Results

All figures in the table below come from a clean run of `.ci/run` on commit
ef4940a (a run on 92bde87 read the same figures), which makes `signoff run
signoff/khavo.toml` and `signoff run signoff/khavo_array.toml`. The datasheet,
`doc/datasheet.md`, gives every row with its source, the timing, power and
area, and the main curves. Every whole-DAC bench and the linearity bench
simulate the array's capacitance extraction, made by
`layout/khavo_array_extract.tcl` with the fingers of each device merged and
checked by signoff against the schematic. The bias, latches and termination
are schematics with junction areas and estimated wire loads. The kit's clock
and data buffers are simulated from the kit's netlists, which have no junction
areas or layout parasitics. The output resistance and unit current come from
the schematic unit cell and bias. Signoff's own table labels the whole-DAC
rows "schematic" because those other blocks are schematics. Each row names its
bench, and a corner where the row is not set reads "not run". INL and DNL are
the worst of 20 mismatch samples at each corner.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Ramp code error (`ramp`) | at most 0.5 LSB | extracted array | 0.0078 LSB | 0.0081 LSB | 0.0077 LSB |
| SFDR at 5/128 fs (`sfdr_lf`) | at least 44 dBc | extracted array | 47.10 dBc | 47.10 dBc | 47.10 dBc |
| SFDR at 61/128 fs (`sfdr_nyq`) | at least 38 dBc | extracted array | 43.24 dBc | 43.26 dBc | 43.23 dBc |
| Full-scale settling (`settle`) | at most 1.2 ns | extracted array | not run | 1.012 ns | not run |
| INL (`linearity`) | at most 0.25 LSB | extracted array | 0.043 LSB | 0.051 LSB | 0.036 LSB |
| DNL (`linearity`) | at most 0.2 LSB | extracted array | 0.046 LSB | 0.055 LSB | 0.040 LSB |
| Unit-cell output resistance (`rout`) | at least 500 kohm | schematic | 64.3 Mohm | 77.6 Mohm | 35.5 Mohm |
| Unit-cell current (`rout`) | 97 to 103 uA | schematic | 100.26 uA | 99.48 uA | 101.79 uA |
| Crossing spread, whole DAC (`crossing`) | at most 10 ps | extracted array | 2.37 ps | 2.76 ps | 2.02 ps |
| Crossing spread, array alone (array `crossing`) | at most 10 ps | extracted array | 2.34 ps | 2.71 ps | 2.03 ps |
| Turn-on against turn-off (`crossing`) | at most 20 ps | extracted array | 1.11 ps | 1.09 ps | 1.16 ps |
| CLK edge to output crossing (`crossing`) | at least 0 ps | extracted array | 600 ps | 770 ps | 518 ps |
| Supply power at 61/128 fs (`sfdr_nyq`) | at most 30 mW | extracted array | 21.36 mW | not run | not run |
| Full scale per side (`ramp`) | 140 to 180 mV | extracted array | 157.9 mV | 164.3 mV | 151.4 mV |
| Latency and polarity (`ramp`) | 1 cycle, rising | extracted array | 1, rising | 1, rising | 1, rising |
| Code during reset (`ramp`) | 31.5 to 32.5 | extracted array | 32.00 | 32.00 | 32.00 |
| First period after a full-scale step (`settle`) | at most 0.5 LSB | extracted array | not run | 0.012 LSB | not run |
| Model SFDR at 61/128 fs (`model`) | at least 38 dBc | model | 43.23 dBc | not run | not run |
| Model against transistors at 61/128 fs (`model`, `sfdr_nyq`) | at most 3 dB | model, extracted array | 0.01 dB | not run | not run |
| Decoder testbench failures (`decoder_tb`) | 0 | RTL and model | 0 | not run | not run |
| Unknown outputs after reset (`decoder_reset`) | 0 | RTL and model | 0 | not run | not run |
| Decoder setup and hold slack (`decoder_flow`) | at least 0 ns | routed decoder | 0.092, 0.092 ns | not run | not run |
| Decoder routing and antenna violations (`decoder_flow`) | 0 | routed decoder | 0 | not run | not run |

The crossing rows toggle each segment alone around mid-scale code 32, with the
other segments held, on nominal devices without mismatch. Where the decoder
toggles a segment at its own code, its crossing moves with the code, and the
spread there meets the 10 ps row but fails the 5 ps stretch limit (design
note Crossing at a segment's own code).

The ideal held 6-bit tone reads 47.09 and 43.22 dBc (the model with its
ideal defaults on the same tones), so the SFDR is still set
by the quantizer with the array extracted. The crossing bench also prints the
difference between a toggle after a long hold and one after a one-period
hold, which no row bounds: 2.70, 3.82 and 2.06 ps at tt, ss_cold and ff_hot.
The SFDR stretch row is met (43.26 dBc at 61/128 fs at ss_cold, extracted
array), and the spread stretch row only for the toggles around code 32 above
(at most 2.76 ps, extracted array). The decoder's rows are judged once, shown
under tt, because the flow times its own slow and fast Liberty corners
(ss_100C_1v60 and ff_n40C_1v95, with a 5% derate) and Icarus has no corner.
The slacks are the slow corner's, and the fast corner reads 0.352 and
0.243 ns. `signoff run signoff/khavo.toml` ends with SIGNOFF PASS. The logic's
own power (0.36 mW at the fast corner, from the flow) is not in the power
figure, because d_cosim does not simulate it.

The array was also extracted with resistance, outside CI. At ss_cold its own
crossing bench reads a spread of 2.64 ps with resistance against 2.71 ps
with capacitance only, and a DC run at tt reads a full scale of 156.20 mV
against 157.95 mV, so sign-off keeps the capacitance-only extraction
(`doc/notes/array_rc_extraction.md`).

The drawn array passes DRC in the kit's KLayout deck and in Magic with no
error, matches its schematic in LVS, and covers 21,740 um2 (signoff's area
from the LVS check, trim stubs and padding strip included).
`signoff run signoff/khavo_array.toml` ends with SIGNOFF PASS.

## 4 Layout

The array is drawn by `layout/khavo_array.tcl` from the kit's device
generators. The unit cell is drawn once and placed 80 times, in an 8 by 8 core
of point-symmetric 2 by 2 quads with a fill-in row above and below, inside a
ring of dummy cells whose terminals are all on VSS. Each segment's SWP and SWN
run as a pair between VSS shields, on met2 vertically and met3 horizontally,
and every pair is padded to the same length on each layer. The quad outputs
merge through an H-tree on met4 and met5. The design and its figures are in
`doc/array_layout.md`.

![Drawn array](doc/khavo_array.png)

## 5 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and
only a last line of `SIGNOFF PASS` from `signoff run` counts as signed off.
Rows, blocks and faults that are not met or not built yet are listed with
their reasons in `signoff/pending`, which CI prints. The two configurations
are listed in the table below. Their `.limits.toml` files are copies of the
locked limits and are never edited.

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/khavo.toml` | models | Every row of the specification on the whole DAC with the array extracted, the model, the decoder's testbench, reset test and flow, and three planted faults: the unit source length (`unit_current`), the weight slip (`model_sfdr_nyquist`) and the decoder's compare slip (`logic_bench`) |
| `signoff/khavo_array.toml` | analog | The drawn array: DRC in the kit's KLayout deck and Magic, LVS, capacitance extraction, the crossing spread around the extracted array, and the layout fault |

## 6 Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, Tcl, Magic, netgen,
KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Yosys and the
SKY130 kit under `$PDK_ROOT`. `make plots` also needs Python 3 with venv,
and installs matplotlib and numpy into `build/plot-env`.

```
make               # typical whole-DAC simulations side by side: ramp, sfdr_lf, sfdr_nyq
make layout        # the array's GDS and its extraction under build/layout, with each tree net's length
make array-caps    # extracted capacitance of the twenty data nets
make flow          # the decoder through the stock flow, with its slack and violations
make model-records # the model over every tone of the first Nyquist zone, not in CI
make plots         # the datasheet's curves from the last whole signoff run
make test          # script tests, then signoff run on every configuration
```

`.ci/run` installs what is missing and runs `make test`. On 8 cores a clean
run on commit ef4940a took 15.2 minutes of wall time and 87 CPU minutes. A
clean run on 8648004, with the same netlists on a later and slower host of
the same kind, took 34.0 minutes and 212 CPU minutes, past the 150 CPU
minutes budgeted, so `ci_cpu_budget` is open in `signoff/pending` (design
note Bench CPU time). `make` runs its three transients side by side, one
core each, and each took about 5 minutes on the earlier host. `make
model-records JOBS=8` took 23 minutes on the 8 cores of the earlier host.
