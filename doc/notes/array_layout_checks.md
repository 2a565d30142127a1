# Array layout DRC and LVS

## 1 Via enclosures and small pads

The first check of the drawn array (`signoff run signoff/khavo_array.toml
--only drc,lvs` on the first layout commit) matched by LVS but failed DRC in
both decks. Magic's via outlines (0.26 um for via1, 0.28 um for via2) leave
0.055 and 0.04 um of metal past the cut, while the kit's KLayout deck wants
0.085 um on two adjacent edges (via.5a, m2.5, via2.5) and Magic's own rules
want a little more in one direction. The switch gate pads were also under the
metal1 minimum area, met3 feeders at a 0.6 um pitch came within 0.3 um of the
via pads on the next track, and the metal5 runs ended at a via4 centre, so the
via's outline made them narrower than 1.6 um there.

Every via now carries its own square pads (0.32 um on metal1 and metal2 for
via1, 0.32 by 0.4 um on metal2 and 0.37 um on metal3 for via2), metal3 tracks
sit on a 0.7 um pitch, and metal4 and metal5 run 0.6 and 0.8 um past their end
vias. Leaves are drawn as wide as their pads, so no notch is left between a
leaf and its vias.

## 2 Binary leaves on the output vias

The run after that fix failed LVS with SWN9, SWN10 and IOUTN shorted. A binary
quad needs four feeders above its mid-line, and the two on the upper slots
(11.1 and 11.8 um) carried N leaves. An N leaf runs at 6.465 um from the quad
edge, under the via that takes the top cells' OUTN up at 12.045 um, so the
leaf on the 11.8 um feeder touched IOUTN. The N leaves now take the lower
feeders in every quad, and the P leaves, which have no via above them, take
the upper ones.

The same run showed metal2 spacing errors where the OUTN bars were narrower
than their via pads and where a spine track 0.45 um from a core VSS strap met
the strap's vias. The bars are now as tall as the pads, and the spine tracks
start 0.9 um from the strap. The next run passed DRC in both decks and LVS.

## 3 Shielded trees and padding

The first check of the shielded trees failed DRC where a data via's metal2 pad
on the first track beside a core strap came 0.09 um from the 0.3 um strap. The
core straps are now 0.2 um wide, like the other shields. Shields are tied to
VSS by a via wherever a metal3 shield crosses a metal2 one, and cuts on one
line keep 0.7 um apart, because pads 0.45 to 0.6 um apart leave a notch
narrower than the metal3 spacing. A bar shield whose every crossing lay next
to a rail cut was skipped each time and floated, which showed in the
extraction as a net of its own.

In the padding strip, neighbouring columns first shared their edge shield,
and their metal3 legs, at unrelated heights, met it from both sides too
close together. Columns now keep 0.8 um apart. A metal3 leg whose turn shield
ended 0.36 um from a metal2 serpentine's shield put two cuts too close, so the
metal3 serpentine starts one pitch above the metal2 one. A line end that had
to give way to its partner once left a metal3 tail under the minimum area,
and such tails are now at least 0.8 um long.
