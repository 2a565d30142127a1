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

All figures in the table below come from one run of `signoff run
signoff/khavo.toml`, the run that `make test` makes, on the schematic with
junction areas and estimated wire loads. Each row names its bench, and a
corner where the row is not set reads "not run". INL and DNL are the worst
of 20 mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ramp code error (`ramp`) | at most 0.5 LSB | 0.0007 LSB | 0.0008 LSB | 0.0007 LSB |
| SFDR at 5/128 fs (`sfdr_lf`) | at least 44 dBc | 47.11 dBc | 47.11 dBc | 47.12 dBc |
| SFDR at 61/128 fs (`sfdr_nyq`) | at least 38 dBc | 43.23 dBc | 43.23 dBc | 43.23 dBc |
| Full-scale settling (`settle`) | at most 1.2 ns | not run | 0.89 ns | not run |
| INL (`linearity`) | at most 0.25 LSB | 0.054 LSB | 0.067 LSB | 0.045 LSB |
| DNL (`linearity`) | at most 0.2 LSB | 0.057 LSB | 0.069 LSB | 0.047 LSB |
| Unit-cell output resistance (`rout`) | at least 500 kohm | 56.3 Mohm | 77.1 Mohm | 28.6 Mohm |
| Crossing spread (`crossing`) | at most 10 ps | 0.88 ps | 1.03 ps | 0.86 ps |
| Turn-on against turn-off (`crossing`) | at most 20 ps | 0.97 ps | 1.11 ps | 0.95 ps |
| CLK edge to output crossing (`crossing`) | at least 0 ps | 523 ps | 683 ps | 448 ps |
| Supply power at 61/128 fs (`sfdr_nyq`) | at most 30 mW | 18.9 mW | not run | not run |
| Full scale per side (`ramp`) | 140 to 180 mV | 162.2 mV | 161.6 mV | 160.1 mV |
| Latency and polarity (`ramp`) | 1 cycle, rising | 1, rising | 1, rising | 1, rising |
| Code during reset (`ramp`) | 31.5 to 32.5 | 32.00 | 32.00 | 32.00 |

The ideal held 6-bit tone reads 47.09 and 43.22 dBc, so on the schematic the
SFDR is set by the quantizer. The rows that the specification sets on the
extracted array (SFDR, settling and crossing spread) are judged here on the
schematic with estimated wire loads, because the array is not drawn yet. The
real-number model and the decoder's testbench, reset test and flow are not
built yet, so their rows are open (see `signoff/pending`). The logic's own
power is not in the power figure, because d_cosim does not simulate it.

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
| `signoff/khavo.toml` | models | Every row of the specification on the whole DAC, with the array extracted, and the unit-cell fault |
| `signoff/khavo_array.toml` | analog | The drawn array: DRC in the kit's KLayout deck and Magic, LVS, capacitance extraction, the crossing spread around the extracted array, and the layout fault |

## 6 Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, Tcl, Magic, netgen,
KLayout and the SKY130 kit under `$PDK_ROOT`.

```
make               # typical whole-DAC simulations side by side: ramp, sfdr_lf, sfdr_nyq
make layout        # the array's GDS under build/layout, with each tree net's length
make array-caps    # extracted capacitance of the twenty data nets
make test          # SFDR script tests, then signoff run on every configuration
```

`.ci/run` installs what is missing and runs `make test`.
