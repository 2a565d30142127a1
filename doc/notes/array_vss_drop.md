# Array VSS drop

## 1 Failure

The first resistance extraction of the drawn array (commit 2212283, the
linearity bench at tt with `parasitics = "rc"` set on the khavo_array cell)
read a full scale of 130.43 mV per side and an INL of 0.040 LSB, against
157.95 mV and 2e-6 LSB with capacitance only. An operating point of the same
bench at code 63 put the array's VSS nodes 9.9 to 28.3 mV above the VSS port,
so the unit sources lost up to 28 mV of gate drive. The budget in the
architecture, section 6, is 0.2 mV.

The return current left every cell through a 0.3 um metal1 rail, one contact
per source strip, and 0.2 um metal2 straps that only joined the rails to each
other. All of it reached the port along the rails to the 1 um metal2 strap on
the open side and then up that strap to the port label at its top. At about
0.125 ohm per square on both layers each of these paths is tens of ohm.

## 2 Fix

The rails are now 2.55 um wide, the source strips are contacted every 0.4 um
through metal1 fingers, every rail rises to metal5 through via arrays in both
ring columns, and metal5 forms two plates and four bands around the summation
lines. The array layout description, section 4, gives the geometry. The steps
were measured as listed in the table below, with the VSS rise read from the
code 63 operating point and the full scale and INL from the resistance run of
the linearity bench.

| Step | VSS rise (mV) | Full scale (mV) | INL (LSB) |
|---|---|---|---|
| As drawn on commit 2212283 | 9.88 to 28.32 | 130.43 | 0.040 |
| Wide rails with tabs beside the tap, three cuts per strap crossing, ring column stacks, metal5 plates and bands | not read | 147.56 | 0.011 |
| Via stack under the metal2 port label | 3.60 to 6.02 | not run | not run |
| Five more VSS labels on metal5, metal2 label kept | 3.60 to 6.02 | not run | not run |
| One VSS label on metal5, none on metal2 | 0.08 to 1.71 | not run | not run |
| Five VSS labels on metal5 | 0.03 to 1.69 | not run | not run |
| Finger on the inner source strip | 0.03 to 1.47 | 156.28 | 0.009 |
| Tabs removed | 0.03 to 1.77 | not run | not run |
| Fingers on both source strips, no tabs (commit 1336a02) | 0.03 to 1.55 | 156.20 | 0.010 |

Magic's resistance extraction ties the port to the tile under its label, so
while the label sat on the metal2 strap every cell saw at least 3.6 mV. The
port is now labelled on metal5 only. Five labels on the right band gave
0.02 mV less than one, which is close to the noise of the extraction.

The tabs beside the tap gave 0.3 mV less rise than no tabs, but added
2.2 fF to the spread of the data net capacitance, because the spines next
to the quad edges run over them. Narrow fingers gave most of that gain for
0.3 fF. The full scale with resistance is now 1.1% below the
capacitance-only figure.

On commit 1336a02 the data nets measure 82.17 to 82.62 fF after re-trimming,
against 76.57 to 82.14 fF with no trim stubs. The highest VSS nodes are
source terminals, up to 0.8 mV above the metal beside them, and the metal
stays within 0.74 mV of the port. Both still exceed the 0.2 mV budget of
the architecture, section 6.
