# Array data net capacitance

## 1 First cut

The first drawn array gave every data net the same length on each layer
(265.02 um of metal2 and 132.25 um of metal3), but `make array-caps` on commit
5cfa0e4 read 72.12 fF (SWN10) to 86.25 fF (SWN2), a spread of 14.13 fF against
the 1 fF goal. Coupling to other data nets made up 44 to 72 fF of each net,
with up to 18.3 fF to a single net of another segment. Most of it came from
the metal2 padding, which ran on as spine extensions on a 0.45 um pitch in
zones that several segments shared, so every net had different neighbours
over different lengths, and the two edge trunks (SWP1 and SWN10) had a
neighbour on one side only. The metal3 shortfall was made up by open stubs at
the trunk tops, up to 56 um long and past the ring.

## 2 Fix

Each segment's SWP and SWN now run as a pair with a VSS shield outside each
line, in fixed zones, so that every line has the same neighbours wherever
it runs. The padding moved to a strip above the ring, where each pair has its
own column of shielded serpentines. With equal lengths and no trims the spread
was 1.52 fF (74.81 to 76.34 fF, `make array-caps` on commit 1adf31a), and the
largest coupling to another segment fell to 0.6 fF. The rest of the spread
comes from each net's own crossings, corners and leaves, and from its
coupling to the outputs, which ranges from 0.3 to 3.5 fF.

Trim stubs at the ports, set from the extraction, bring the spread to 0.12 fF
(76.34 to 76.46 fF, `make array-caps` on commit 65378fb). In one run before
that commit a shield chain in the T6 column floated and coupled 14.8 fF to
SWN6 as a net of its own, which the trims had hidden. The script now reports
any shield that reaches no VSS rail or strap.
