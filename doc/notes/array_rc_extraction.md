# Resistance extraction of the array

## 1 Method

Sign-off simulates the array's capacitance-only extraction, in which every
net is one node. The array was extracted once with resistance as well, by
setting `parasitics = "rc"` on the khavo_array cell of a scratch copy of both
configurations, and the linearity and crossing benches were compared with
the capacitance-only runs of the same commit. Neither configuration of the
project uses resistance extraction.

## 2 Static transfer

The table below gives the linearity bench at tt, nominal sample (`signoff sim
signoff/khavo.toml linearity --corner tt --samples 0`).

| Layout | Extraction | Full scale per side | INL | DNL |
|---|---|---|---|---|
| Before the VSS mesh (commit 0e8da5d) | capacitance | 157.95 mV | 1.8e-6 LSB | 2.8e-7 LSB |
| Before the VSS mesh (commit 0e8da5d) | resistance | 130.43 mV | 0.040 LSB | 0.039 LSB |
| VSS mesh (commit 1336a02) | capacitance | 157.95 mV | 1.8e-6 LSB | not read |
| VSS mesh (commit 1336a02) | resistance | 156.20 mV | 0.010 LSB | not read |

The first resistance run showed a VSS drop of up to 28 mV across the array,
which capacitance-only extraction cannot see. The mesh that fixed it is
described in the design note Array VSS drop. The remaining 1.1% of full
scale and 0.010 LSB of INL come from the drop that is left, up to 1.55 mV.

## 3 Crossings

The crossing benches were run with resistance at ss_cold on commit 0e8da5d.
Both stopped at the benches' 30-minute limit in `signoff sim`, against 1.8
minutes (array bench) and 6.4 minutes (whole DAC) with capacitance only,
because the extraction holds 15,891 resistors. The array bench's deck was
then run on its own with `ngspice -b` and no limit.

The table below compares the array bench's delays at ss_cold (commit
0e8da5d; capacitance run `signoff sim signoff/khavo_array.toml crossing
--corner ss_cold`, resistance run the same deck with `ngspice -b`, which took
29 minutes of wall time beside a CI run). The whole-DAC crossing bench was not finished with
resistance, so its turn-on against turn-off figure was not compared.

| Segment | Capacitance, on / off | Resistance, on / off |
|---|---|---|
| T1 | 334.80 / 335.24 ps | 360.80 / 360.75 ps |
| T2 | 335.27 / 335.66 ps | 361.91 / 361.82 ps |
| T3 | 335.23 / 335.68 ps | 361.17 / 361.36 ps |
| T4 | 335.08 / 335.64 ps | 361.83 / 362.12 ps |
| T5 | 334.89 / 335.29 ps | 358.27 / 358.23 ps |
| T6 | 335.50 / 335.93 ps | 359.10 / 359.17 ps |
| T7 | 335.17 / 335.64 ps | 359.06 / 359.15 ps |
| B2 | 334.17 / 335.21 ps | 344.96 / 344.44 ps |
| B1 | 334.89 / 335.26 ps | 344.70 / 344.05 ps |
| B0 | 335.34 / 335.63 ps | 349.76 / 348.04 ps |
| Spread | 1.33 ps | 18.07 ps |

With resistance the binary segments cross 10 to 17 ps before the thermometer
segments. The Elmore delay from each data port to its switch gates, computed
from the same resistance netlist with 5 fF per gate, explains it: 32.6 to
34.4 ps for T1 to T4, 29.1 to 30.5 ps for T5 to T7 and 10.2 to 13.1 ps for
the binary nets. The padding that levels the nets' capacitance runs in
series between the port and the tree, as metal2 and metal3 serpentines of
0.2 and 0.3 um lines. The thermometer nets carry up to about 110 um of
metal2 padding and the binary nets, which are the longest trees, almost
none, so the thermometer gates see the padding's resistance in front of the
whole net's capacitance. Within one segment the gates lie within 1.6 ps of
each other.

## 4 Fix

The data ports are now labelled at the trunk tops, so the padding and the
trim stubs hang beyond the port as dead ends (commit a8355e6). The
capacitance-only netlist is unchanged, with every net one node, and LVS still
matches. The table below gives the Elmore delay from each port to its switch
gates in the resistance extraction, before and after the move (5 fF per
gate, the latch not included).

| Nets | Ports at the padding ends (commit 0e8da5d) | Ports at the trunk tops (commit a8355e6) |
|---|---|---|
| T1 to T4 | 32.5 to 34.4 ps | 8.9 to 9.4 ps |
| T5 to T7 | 28.8 to 31.3 ps | 9.0 to 10.4 ps |
| B2, B1, B0 | 10.2 to 13.1 ps | 8.8 to 12.2 ps |

The array bench's deck at ss_cold was run again with the new resistance
extraction, on its own with `ngspice -b` (the same bias, latches and bench,
38 minutes of wall time beside a CI run), and compared with the
capacitance-only run of the same layout in that CI run. The table below
gives the delays.

| Segment | Capacitance, on / off | Resistance, on / off |
|---|---|---|
| T1 | 339.82 / 340.27 ps | 348.56 / 348.78 ps |
| T2 | 340.61 / 341.01 ps | 349.32 / 349.49 ps |
| T3 | 341.14 / 341.56 ps | 350.02 / 350.24 ps |
| T4 | 340.17 / 340.80 ps | 348.91 / 349.36 ps |
| T5 | 339.77 / 340.19 ps | 349.07 / 349.37 ps |
| T6 | 340.86 / 341.28 ps | 350.07 / 350.36 ps |
| T7 | 340.16 / 340.61 ps | 349.34 / 349.53 ps |
| B2 | 338.43 / 339.47 ps | 347.64 / 348.15 ps |
| B1 | 339.43 / 339.83 ps | 348.76 / 348.65 ps |
| B0 | 340.13 / 340.26 ps | 348.98 / 347.72 ps |
| Spread | 2.71 ps | 2.64 ps |

Resistance delays every segment by about 8.7 ps, a shift common to all of
them. The spread differs by 0.07 ps, and the largest turn-on against
turn-off difference of one segment reads 1.04 ps with capacitance only and
1.26 ps with resistance.

## 5 Decision

With the ports at the padding ends the spread differed by 16.7 ps between
the two extractions, well past the 2 ps at which the Khavo Architecture,
section 8, moves the array to resistance extraction. With the ports at the
trunk tops the spread and the turn-on against turn-off figure differ by
0.07 ps and 0.22 ps, and the rest is a common shift, so the array stays at
capacitance-only extraction. The whole-DAC crossing bench was not run with
resistance, and the comparison was made at ss_cold only.
