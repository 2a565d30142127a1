# Unit cell headroom at the crossings

The unit cell was checked with its output at 1.53 V (full scale at ss_cold,
1.7 V less 6.3 mA in 26 ohm) and the on switch's gate at VDD, with the bias
generator in place. The runs are operating points of a scratch headroom bench
(`signoff sim --schematic` with two extra corners, ss at 105 C and 1.7 V, and
ff at -40 C and 1.9 V), schematic. The table below gives the unit current and
the smallest margin Vds - Vdsat.

| Corner | Unit current | Smallest unit-cell margin | Smallest bias margin |
|---|---|---|---|
| tt | 102.9 uA | above 0.155 V | 0.155 V, VBN diode sources |
| ss_cold | 97.6 uA | 0.183 V, source | 0.144 V, VCN feeds |
| ss, 105 C, 1.7 V | 101.1 uA | 0.143 V, source | -0.005 V, VCN feeds |
| ff_hot | 107.8 uA | above 0.113 V | 0.113 V, VBN diode sources |
| ff, -40 C, 1.9 V | 105.4 uA | above 0.144 V | 0.144 V, VBN diode sources |

At ss, 105 C and 1.7 V the three PMOS devices that feed the VCN diodes sit
5 mV into triode. VCN is then set by the diodes with slightly less current,
and every unit-cell device keeps at least 0.14 V of margin, so this is left
as it is.

The off switch is held far below threshold. The driver's low level is a
diode threshold, 0.82 V at ss_cold and 0.77 V at ss, 105 C, 1.7 V, and the
on switch's tail sits higher, so the off switch's Vgs - Vth measured
-0.74 V at ss_cold and -0.69 V at ss, 105 C, 1.7 V. These come from the
driver's design bench (the latch with its bleeders, driving eight stand-in
unit cells, schematic, run with `signoff sim` and an extra corner). The unit
cell tolerates a low level up to 1.39 V at ss_cold and 1.29 V at ss, 105 C,
1.7 V.
