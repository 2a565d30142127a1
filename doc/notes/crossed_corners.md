# Crossed corners

## 1 Runs

Each block's shortest bench was run once at the five crossings below, which
CI does not run, with the cascoded bias. The runs use `signoff sim` with a
scratch configuration that lists the project's cells and benches and eight
corners, the three sign-off corners and these five. Every figure is from the
schematic with junction areas and the estimated wire loads, and from the
nominal sample.

| Crossing | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| ss hot | ss | 1.7 V | 105 C | typical |
| ff cold | ff | 1.9 V | -40 C | typical |
| ff hot, low supply | ff | 1.7 V | 105 C | typical |
| ff, high resistors | ff | 1.9 V | 105 C | high |
| ss, low resistors | ss | 1.7 V | -40 C | low |

## 2 Bias and unit cell

The table below gives the `rout` bench (`signoff sim CONFIG rout --corner
CORNER`), unchanged from the project's deck, with the output at 1.5 V and the
on gate at VDD. The unit current of the bias with uncascoded mirrors is
given for comparison, from the same bench and corners. The limit on output
resistance is 500 kohm.

| Corner | Unit current | Error against 100 uA | Uncascoded bias | Output resistance |
|---|---|---|---|---|
| tt | 100.26 uA | +0.26% | 102.94 uA | 64.3 Mohm |
| ss_cold | 99.48 uA | -0.52% | 97.62 uA | 77.6 Mohm |
| ff_hot | 101.79 uA | +1.79% | 107.78 uA | 35.5 Mohm |
| ss hot | 99.86 uA | -0.14% | 101.14 uA | 37.8 Mohm |
| ff cold | 100.53 uA | +0.53% | 105.39 uA | 64.2 Mohm |
| ff hot, low supply | 101.13 uA | +1.13% | 104.64 uA | 31.6 Mohm |
| ff, high resistors | 101.71 uA | +1.71% | 107.78 uA | 45.2 Mohm |
| ss, low resistors | 99.37 uA | -0.63% | 97.60 uA | 71.1 Mohm |

## 3 Array and termination

The table below gives the `linearity` bench (`signoff sim CONFIG linearity
--corner CORNER --samples 0`). Full scale per side is 31.5 times the printed
LSB, which is half the differential swing from code 0 to code 63. The runs
used a scratch copy of the deck that equals the committed one apart from
comments, with the master latches held (see the note on linearity from
operating points). The limit on full scale is 140 to 180 mV per side.

| Corner | LSB | Full scale per side | INL | DNL |
|---|---|---|---|---|
| tt | 5.014 mV | 158.0 mV | 1.8e-6 LSB | 2.8e-7 LSB |
| ss_cold | 5.227 mV | 164.6 mV | 1.8e-6 LSB | 2.8e-7 LSB |
| ff_hot | 4.799 mV | 151.2 mV | 3.1e-6 LSB | 4.8e-7 LSB |
| ss hot | 5.087 mV | 160.2 mV | 5.7e-6 LSB | 8.9e-7 LSB |
| ff cold | 4.971 mV | 156.6 mV | 1.1e-6 LSB | 1.8e-7 LSB |
| ff hot, low supply | 5.162 mV | 162.6 mV | 6.3e-6 LSB | 9.9e-7 LSB |
| ff, high resistors | 5.516 mV | 173.7 mV | 3.5e-6 LSB | 5.5e-7 LSB |
| ss, low resistors | 4.518 mV | 142.3 mV | 1.3e-6 LSB | 2.0e-7 LSB |

Both crossed resistor corners are inside the row. The high side has 6.3 mV
of room and the low side 2.3 mV. At equal unit current the termination reads
about 19% apart at these two corners, from the resistor corner and the
temperature together, so little of the row is left for the unit current's
spread. The uncascoded bias, at 97.60 uA with low resistors, would have
read about 139.8 mV there (scaled by the unit current, not run).

The deck as it stood before the master latches were held gave no usable
figure at ff cold, where every code read the same output, nor with high
resistors, where the INL read 21.5 LSB.

## 4 Latch and driver

The table below gives the `crossing` bench as it is on this branch
(`signoff sim CONFIG crossing --corner CORNER --schematic`). Each run took
3.5 to 5 minutes of wall time with one other ngspice run beside it. The
limits are a spread of at most 10 ps, turn-on against turn-off of at most
20 ps, and an earliest crossing of at least 0 ps.

| Corner | Spread | Turn-on against turn-off | Earliest crossing |
|---|---|---|---|
| ss hot | 1.07 ps | 1.04 ps | 680.8 ps |
| ff cold | 0.48 ps | 0.53 ps | 376.1 ps |
| ff hot, low supply | 0.87 ps | 0.94 ps | 478.9 ps |
| ff, high resistors | 0.68 ps | 0.75 ps | 416.5 ps |
| ss, low resistors | 0.70 ps | 0.70 ps | 644.6 ps |

## 5 Latch and driver on the drawn array

The switch driver and its bleeders were made twice as wide after the array
was drawn (design note Switch driver against the drawn tree), so the crossing
bench was run again at the five crossings on commit 0e8da5d with the array
extracted (`signoff sim CONFIG crossing --corner CORNER`, the scratch
configuration with the array's `layout` key). Each run took 5 to 8 minutes of
wall time with four to six ngspice runs beside it. The history figure is the
difference between a toggle after a long hold and one after a one-period
hold, which no row bounds.

| Corner | Spread | Turn-on against turn-off | History | Earliest crossing |
|---|---|---|---|---|
| ss hot | 1.48 ps | 1.16 ps | 6.38 ps | 817.3 ps |
| ff cold | 0.94 ps | 0.98 ps | 0.80 ps | 462.9 ps |
| ff hot, low supply | 1.37 ps | 1.58 ps | 3.28 ps | 589.7 ps |
| ff, high resistors | 1.17 ps | 1.28 ps | 1.78 ps | 516.4 ps |
| ss, low resistors | 1.29 ps | 0.96 ps | 3.38 ps | 764.0 ps |

The `rout` bench now drives the switch gates from a held latch, so it was run
again at the five crossings. At ff cold its latch settled with both outputs
at 1.85 V, because gmin stepping left the holding master at mid-rail, and the
row read 23.8 kohm with 33 uA in the cell. The bench now holds the master's
nodes at their rails, as the linearity bench does. The table below gives the
figures after that fix (commit 2212283 with the fix, schematic unit cell).

| Corner | Unit current | Driver low level | Output resistance |
|---|---|---|---|
| ss hot | 99.86 uA | 0.678 V | 37.8 Mohm |
| ff cold | 100.53 uA | 0.722 V | 64.2 Mohm |
| ff hot, low supply | 101.13 uA | 0.629 V | 31.6 Mohm |
| ff, high resistors | 101.71 uA | 0.656 V | 45.2 Mohm |
| ss, low resistors | 99.37 uA | 0.762 V | 71.1 Mohm |

The linearity bench was run again at the crossings with the array extracted
(same commit and configuration, `--samples 0`). Full scale per side read
159.98 mV at ss hot, 156.94 mV at ff cold, 162.87 mV at ff hot with low
supply, 174.04 mV with high resistors and 141.98 mV with low resistors, and
the INL stayed below 1e-5 LSB at each.

## 6 Not run

The whole-DAC tone, ramp and settling benches were not run at the crossings,
and no mismatch samples were run there.
