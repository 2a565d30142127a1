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
