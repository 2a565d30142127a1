# Unit cell headroom at the crossings

## 1 Stack margins

The unit cell was checked with its output at VDD - 0.17 V (1.53 V at 1.7 V,
full scale at ss_cold) and the on switch's gate at VDD, with the cascoded bias
in place. The runs are operating points of a scratch op deck (bias and one
unit cell), run with `signoff sim --schematic` and a scratch configuration of
eight corners, schematic. The table below gives the unit current and the
smallest margin Vds - Vdsat in the cell and in the bias.

| Corner | Unit current | Smallest unit-cell margin | Smallest bias margin |
|---|---|---|---|
| tt | 100.3 uA | 0.178 V, source | 0.066 V, copy source |
| ss_cold | 99.5 uA | 0.208 V, source | 0.081 V, copy cascode |
| ss, 105 C, 1.7 V | 99.9 uA | 0.140 V, source | -0.004 V, VCN feeds |
| ff_hot | 101.8 uA | 0.138 V, source | -0.041 V, diode's upper PMOS |
| ff, -40 C, 1.9 V | 100.5 uA | 0.197 V, source | 0.099 V, reference source |
| ff, 105 C, 1.7 V | 101.1 uA | 0.134 V, source | -0.065 V, diode's upper PMOS |
| ff, 105 C, 1.9 V, high res and cap | 101.7 uA | 0.188 V, source | -0.089 V, diode's upper PMOS |
| ss, -40 C, 1.7 V, low res and cap | 99.4 uA | 0.166 V, source | 0.050 V, copy source |

At ss, 105 C and 1.7 V the six PMOS devices that feed the VCN diodes sit
4 mV into triode. VCN is then set by the diodes with slightly less current,
which does not reach the unit current. At ff and 105 C the upper device of
the PMOS diode sits up to 0.09 V into triode, because the lvt threshold falls
to about 0.18 V there. Its lower device and every feed's lower device still
have 0.12 V of margin or more, so the mirror keeps its ratio, and the unit
current stays within 1.8% of IREF.

## 2 Off switch

The off switch's source is the shared tail, which the on switch sets at
VDD - Vth(on) - Vov(on). Its gate is at the driver's low level VL, so with
equal thresholds it sits VDD - VL - Vov(on) below threshold. The tail is not
above VL at every corner. At ss_cold the off gate is 9 mV above the tail, and
the switch is off only because its threshold is 0.77 V.

The figures below come from a scratch headroom deck, the linearity deck at
code 63 with its master nodes held, printing the levels and the switch
parameters of cell XT1A1 (`signoff sim --schematic` with the scratch
configuration, schematic). IOUTN is at full scale, 1.535 V at ss_cold.

| Corner | VDD | VL | Tail | Vov(on) | VDD - VL - Vov(on) | Vth(off) - Vgs(off) |
|---|---|---|---|---|---|---|
| ss_cold | 1.7 V | 0.789 V | 0.780 V | 0.144 V | 0.767 V | 0.757 V |
| ss, 105 C, 1.7 V | 1.7 V | 0.698 V | 0.824 V | 0.249 V | 0.753 V | 0.744 V |
| tt | 1.8 V | 0.725 V | 0.957 V | 0.190 V | 0.885 V | 0.872 V |

The off switch is at least 0.74 V below its threshold at both slow corners,
well beyond the 150 mV that section 5 of Khavo Architecture asks for. The two
columns differ by about 10 mV because the off switch's drain sits higher,
which lowers its threshold below the on switch's. The margin holds while VL
stays below VDD - Vov(on) - 0.15 V, which is 1.41 V at ss_cold and 1.30 V at
ss, 105 C, 1.7 V.
