# Khavo Unit-Cell Array Layout

## 1 Design

The array is drawn by the Magic script `layout/khavo_array.tcl` from the kit's
device generators. The unit cell is 7.0 by 9.1 um. It holds its own substrate
tap at one side, the 16/1.6 current source beside it, and the 8/0.35 cascode
under the lvt 3/0.15 switch pair, which sits in the corner that faces the quad
centre. VBN, VCN
and VSS run across every cell on metal1, so a row of cells joins by abutment.
The dummy cell keeps the source and cascode geometry with every terminal on
VSS, and the bias rails pass over it unconnected.

The core is 8 by 8 cells in sixteen 2 by 2 quads, each quad mirrored about its
own centre. The thermometer segments take point-symmetric quad pairs, and the
binary pair takes the top-left and bottom-right corner quads, which lie next
to the fill-in rows. A dummy ring of one cell surrounds the core and the two
fill-in rows. The supply straps, IOUTP and IOUTN leave on the right side, and
the data ports sit at the top, where the latches will be placed.

The placement of the segments is given in the table below, with quads counted
from the bottom-left quad (0, 0).

| Segment | Data nets | First quad | Second quad |
|---|---|---|---|
| T1 | SWP1, SWN1 | (1, 2) | (2, 1) |
| T2 | SWP2, SWN2 | (2, 2) | (1, 1) |
| T3 | SWP3, SWN3 | (0, 2) | (3, 1) |
| T4 | SWP4, SWN4 | (3, 2) | (0, 1) |
| T5 | SWP5, SWN5 | (1, 3) | (2, 0) |
| T6 | SWP6, SWN6 | (2, 3) | (1, 0) |
| T7 | SWP7, SWN7 | (3, 3) | (0, 0) |
| B2, B1, B0 | SWP8 to SWP10, SWN8 to SWN10 | (0, 3) | (3, 0) |

In the second binary quad the B0 place holds XF0B1, whose outputs join VDD on
metal1. The top fill-in row holds B1, B1, B1, B2, B2, B0, B0, B0 from left to
right, and the bottom row is its point image.

## 2 Trees

Each data net comes down from its port on its own metal2 trunk to its own
metal3 split bar, which carries it left and right to metal2 spines beside its
two quads and, for the binary nets, beside their fill-in cells. A spine meets
a metal3 feeder that ties the metal2 leaves of one quad or fill-in row. Both
arms of a net are padded to equal length on each layer, and every arm is
padded on metal2 to the longest arm by running its outermost spine on. The
metal3 shortfall of a net against the longest net is a stub at its trunk top.

A quad's four OUTP drains join on metal1 bars and metal2 risers, and its four
OUTN drains on metal2. The sixteen quad nodes merge through two levels of H on
metal4 (horizontal) and metal5 (vertical). IOUTN's tree is IOUTP's moved by
3.5 um right and 2 um down, so the two trees never cross on one layer.

## 3 Figures

The figures below come from `make layout` and `make array-caps`.

| Figure | Value |
|---|---|
| Dummy ring outline | 70.0 by 109.2 um |
| Drawn extent with straps, ports and padding | 115.45 by 129.1 um, 14,905 um2 |
| Every data net, metal2 | 265.02 um (101.16 um per arm, 62.70 um trunk) |
| Every data net, metal3 | 132.25 um |
| IOUTP and IOUTN, metal4 and metal5 | 213.75 um and 109.20 um each |
| Extracted data net capacitance | 72.1 to 86.3 fF |

The data nets have equal drawn lengths on each layer, but their extracted
capacitances spread by 14.1 fF against the 1 fF goal of the architecture,
section 8. Most of each net's capacitance is coupling to other data nets,
largely from the metal2 padding, which runs beside other spines in the shared
zones for up to 85 um. The padding must move to places where every net sees
the same neighbours before the goal can be met.

## 4 Building

`make layout` writes `build/layout/khavo_array.gds` and prints each tree net's
length per layer. `make array-caps` extracts the array with `signoff extract`
and prints the total capacitance of the twenty data nets, coupling included.
The picture `doc/khavo_array.png` is made by `make doc/khavo_array.png`, which
draws the built GDS with KLayout in batch through `scripts/array_png.py`.

![Drawn array](khavo_array.png)
