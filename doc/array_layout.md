# Khavo Unit-Cell Array Layout

## 1 Design

The array is drawn by the Magic script `layout/khavo_array.tcl` from the kit's
device generators. The unit cell is 7.0 by 9.1 um. It holds its own substrate
tap at one side, the 16/1.6 current source beside it, and the 8/0.35 cascode
under the lvt 3/0.15 switch pair, which sits in the corner that faces the quad
centre. VBN, VCN and VSS run across every cell on metal1, so a row of cells
joins by abutment. The dummy cell keeps the source and cascode geometry with
every terminal on VSS, and the bias rails pass over it unconnected. The VSS
return is described in section 4.

The core is 8 by 8 cells in sixteen 2 by 2 quads, each quad mirrored about its
own centre. The thermometer segments take point-symmetric quad pairs, and the
binary pair takes the top-left and bottom-right corner quads, which lie next
to the fill-in rows. A dummy ring of one cell surrounds the core and the two
fill-in rows. The supply straps, IOUTP and IOUTN leave on the right side, where
VSS and VDD also run on metal5, so that a second sub-DAC can join on that
side. The data ports sit at the top of the trunks, at the foot of a padding
strip above the ring, and the latches will be placed above that strip.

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
metal1. The top fill-in row holds B0, B0, B0, B1, B1, B1, B2, B2 from left to
right, which puts every binary segment's fill-in cells on the side of its own
spine, and the bottom row is its point image.

The ports of the array are listed in the table below.

| Port | Layer | Place |
|---|---|---|
| SWP1 to SWP10, SWN1 to SWN10 | metal2 | Top of each trunk, 0.3 um below its turn into the padding |
| VDD, VBN, VCN | metal2 | Top of the strap column, x = 66.0 to 69.0 um |
| VSS | metal5 | x = 64.5 um on the right VSS bus, at y = -10, 15, 40, 65 and 88 um |
| IOUTP, IOUTN | metal4 | Right edge, y = 34.5 and 32.5 um |

## 2 Data trees

Every data run carries its segment's SWP and SWN side by side, with a VSS
shield outside each line. Metal2 runs vertically on a 0.4 um pitch (0.2 um
lines) and metal3 horizontally on a 0.7 um pitch (0.3 um lines), so every
line sees its partner on one side and a shield on the other at one spacing,
and no tree crosses itself. Lines of two segments meet only where one crosses
the other on the other layer.

Vertical runs use fixed zones beside the quads. A zone starts at a core
VSS strap and grows towards the quads it feeds, with a shield on every third
track and a pair on the two tracks between. The script names the zones by
quad column and side, as listed in the table below.

| Zone | Tracks (x, um) | Carries |
|---|---|---|
| c0L | 0 to 4.8 | Binary spines to the first binary quad |
| c0R, c1L | 14 down to 9.2, 14 up to 18.8 | Spines of quad columns 0 and 1 |
| ccL, ccR | 28 down to 23.2, 28 up to 32.8 | Eight trunks |
| c2R, c3L | 42 down to 37.2, 42 up to 46.8 | Spines of quad columns 2 and 3 |
| c3R | 56 down to 51.2 | Binary spines to the second binary quad, trunks of T5 and T6 |

Each trunk is 59.40 um of metal2 and lands on its segment's bar, a horizontal
pair that runs to the spines of both arms. The bars sit where they keep
1.1 um from the metal4 summation lines and clear of the quad node stacks:
30.6, 35.6, 37.7 and 48.8 um for T1 to T4, 53.8 and 55.9 um for T5 and T6,
and 67.0 to 73.3 um for T7 and the binary segments (lower line of each pair).
A spine ends in a feeder pair across its quad, 10.3 and 11.0 um above the
quad's lower edge, or 7.9 and 8.6 um for the binary cells whose leaves run
down, and the binary spines go on to feeders in the ring rows next to the
fill-in cells. Leaves are drawn as wide as their via pads.

Because the bars sit where the summation lines leave room rather than at the
array centre, the two arms of a segment are not equal. The largest
differences are 67.9 um of metal2 (SWN9) and 38.4 um of metal3 (SWN6), and
the length print-out lists each arm. The capacitance-only extraction cannot
see this skew, so the resistance extraction of the architecture, section 8,
must include it.

A quad's four OUTP drains join on metal1 bars and metal2 risers, and its four
OUTN drains on metal2. The sixteen quad nodes merge through two levels of H on
metal4 (horizontal) and metal5 (vertical). IOUTN's tree is IOUTP's moved by
3.5 um right and 2 um down, so the two trees never cross on one layer.

## 3 Padding

The padding sits in a strip above the ring. Each pair turns off its trunk top
towards its own column, the outermost trunk first, so that no run crosses
another. In its column it climbs a metal2 serpentine of vertical legs on a
1.2 um pitch and then a metal3 serpentine of horizontal legs on a 2.1 um
pitch, both with their shields, and ends in a rise. Neighbouring columns
keep 0.8 um apart, so that their shields never meet. The column of each net
is set in the script, and the script sizes the serpentines to one metal2 and
one metal3 target, which the longest net with its own shortest padding sets.
Each line's last metal3 run and final rise then take up what it still lacks,
so every net has exactly the same length on each layer.

Equal lengths leave the nets apart in capacitance, through their own
crossings, corners, leaves and nearness to the outputs, and through the
length each runs over the VSS rails inside the array. A table of stub
lengths in the script trims these differences. Each stub steps 1.2 um
sideways on metal3 above the shield of its pair's last run and rises on
metal2 into free space above the strip. The stubs are set from
`make array-caps` and must be set again whenever the trees change, although
the padding itself follows any change of the trees.

The port of each data net is labelled at its trunk top, where the padding
leaves it, so the padding and the trim stub hang beyond the port as dead
ends. They add the same capacitance to every net without putting their
resistance between the latch and the tree. With the ports at the ends of the
padding, a resistance extraction put the thermometer segments about 20 ps of
Elmore delay behind the binary ones (design note Resistance extraction of
the array).

## 4 VSS Mesh

The VSS rail of a cell fills the 2.55 um between the foot strap and the
output pads (3.26 to 5.81 um above the cell edge), and both source strips are
contacted every 0.4 um through 0.23 um metal1 fingers, the outer one from
1.04 to 6.90 um and the inner one above the rail. The fingers stop 0.185 um
short of the VDD rail that crosses the fill-in rows at the OUTP pad level.
A source strip's li is 0.17 um wide and 8 um long, so a single contact at the
rail would leave the strip's ends well above the rail.

Every rail meets the core straps at the quad column edges (x = 0, 14, 28, 42
and 56 um) and every zone shield through up to three via1 cuts, except where a
cut pad would come within metal2 spacing of a data via or a quad node stack.
In both ring columns each rail rises through via arrays 5.8 um long to
metal5. At the right ring column the row whose rail lies under the two
output roots has no stack, because the roots cross there on metal4. The rails
also join the 1 um metal2 strap at x = 64.5 um through via1 arrays.

Metal5 carries the return to the port. It is laid out as listed in the table
below, keeping 1.6 um from every summation line, and the right band merges
with the VSS strap of the open side.

| Part | x (um) | y (um) |
|---|---|---|
| Bottom plate | -7.0 to 68.6 | -18.7 to 2.8 |
| Top plate | -7.0 to 68.6 | 64.2 to 91.5 |
| Left band | -7.0 to 9.85 | -18.7 to 91.5 |
| Inner bands | 18.15 to 23.85, 32.15 to 37.85 | -18.7 to 91.5 |
| Right band | 46.15 to 68.6 | -18.7 to 91.5 |

The VSS port is labelled on metal5 only. Magic's resistance extraction puts
the port node on the tile under a label, and a label on the metal2 strap
left 3.6 mV between the port and the nearest cell. The five labels sit on the
right band, where the next level will strap VSS. The top of the metal2 strap
keeps a via stack to the top plate.

## 5 Figures

The figures below come from commit 1336a02. The layout and capacitance
figures are from `make layout` and `make array-caps`, the others from the
runs named in the table below. A resistance run is the linearity bench
(`signoff sim signoff/khavo.toml linearity --corner tt --samples 0`) with
`parasitics = "rc"` set on the khavo_array cell, and the VSS rise is read
from an operating point of that bench at code 63.

| Figure | Value | Run |
|---|---|---|
| Dummy ring outline | 70.0 by 109.2 um | `make layout` |
| Drawn extent | 92.17 by 235.87 um, 21,740 um2 | `make layout` |
| Drawn extent without the trim stubs | 92.17 by 180.37 um, 16,625 um2 | `make layout`, trim table set to zero |
| Every data net, metal2 | 197.32 um (59.40 um trunk) | `make layout` |
| Every data net, metal3 | 138.00 um | `make layout` |
| Trim stubs | 0 to 73.0 um of metal2, with a 1.2 um metal3 step | `make layout` |
| IOUTP and IOUTN, metal4 and metal5 | 213.75 um and 109.20 um each | `make layout` |
| Data net capacitance without the trim stubs | 76.57 to 82.14 fF, 5.57 fF spread | `make array-caps`, trim table set to zero |
| Data net capacitance | 82.17 to 82.62 fF, 0.44 fF spread | `make array-caps` |
| VSS rise over the port, code 63 | 0.03 to 1.55 mV | Resistance run, operating point |
| Full scale per side | 156.20 mV (157.95 mV without resistance) | Resistance run and the plain linearity bench |
| INL | 0.010 LSB (2e-6 LSB without resistance) | Resistance run and the plain linearity bench |

Of each net's 82.2 fF, 31.5 to 33.2 fF is coupling to its partner and 42.4 to
46.2 fF to VSS, mostly through the shields and the rails. Coupling to IOUTP
and IOUTN is 0.3 to 3.4 fF, where feeders and leaves pass the quad outputs,
and coupling to any other segment's net is at most 0.6 fF.

The highest VSS nodes are source terminals, which sit up to 0.8 mV above the
metal under them through the li of their strips. The metal itself stays
within 0.74 mV of the port.

## 6 Building

`make layout` writes `build/layout/khavo_array.gds` and prints each tree net's
length per layer, with its trim stub listed apart. It then extracts the
flattened array with `layout/khavo_array_extract.tcl` into
`build/layout/khavo_array.spice`, with the fingers of each device merged,
which is the netlist that every whole-DAC bench simulates. The log also reports any
padding that does not fit its column and any shield that reaches no VSS rail
or strap, and neither may appear in a committed layout. `make array-caps`
extracts the array with `signoff extract` and prints the total capacitance of
the twenty data nets, coupling included. The picture `doc/khavo_array.png` is
made by `make doc/khavo_array.png`, which draws the built GDS with KLayout in
batch through `scripts/array_png.py`.

![Drawn array](khavo_array.png)
