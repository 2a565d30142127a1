# Bias generator start-up

## 1 Design

The 100 uA reference flows through a 3 kohm res_high_po strip into a
diode-connected stack of an nfet_01v8 8/0.8 source and an 8/0.35 cascode. The
cascode gates sit on the IREF pin, 0.3 V above the source gate (NGATE), so the
reference and its five copies run their sources at the same Vds of about
0.3 V. The copies sink 500 uA from a cascoded pfet_01v8_lvt diode of five
24/0.8 and 96/0.35 stacks, whose cascode gate (PCASC) sits 0.2 V below PGATE
through a 400 ohm strip. Fifteen matching cascoded feeds put 1.5 mA into a VBN
diode of fifteen unit source and cascode stacks, and six plain feeds put
600 uA into six VCN diodes. VCN keeps its 1.45 pF MOS capacitor, and VBN has
none.

Each mirror therefore compares devices at equal Vds, and the unit current
follows IREF within 2% at every corner and crossing (see the crossed-corner
note). Nothing in the bias feeds back on itself, so it has a single operating
point and needs no start-up circuit.

The bias draws about 2.6 mA, against 1.52 mA before, which adds about 2 mW to
the supply power. The IREF pin sits at 1.19 V at tt and 1.24 V at ss_cold
(op deck, schematic), so the reference source needs about 0.46 V of
compliance to VDD at 1.7 V.

## 2 Start-up and kick

The figures below come from a scratch start-up bench, run with `signoff sim
--schematic` and a scratch configuration of eight corners. It holds the bias,
the array, the termination, the pads and the far-end loads, and one extra
unit cell whose current is read through a 0 V source into IOUTP. The supply
ramps from zero in 1 ns. The switch gates are driven from sources at VDD and
0.8 V with 50 ps edges, holding code 0 until 60 ns and then alternating
between codes 0 and 63 every 2 ns. A cell's start-up time is the last time
that its current is more than 0.05% away from its average over 55 to 60 ns,
and a kick is the largest excursion of VBN or VCN from its average over
55 to 60 ns during the toggling. The bench uses reltol 1e-4 and a 20 ps step
cap.

The table below compares both biases on this bench at tt (schematic).

| Bias | Cell within 0.05% | VBN kick | VCN kick |
|---|---|---|---|
| Uncascoded mirrors, 1 mA VBN diode | 34.2 ns | 0.71 mV | 19.9 mV |
| Cascoded mirrors, 1.5 mA VBN diode | 22.0 ns | 0.57 mV | 19.5 mV |

The toggling here is every segment at once, so the kicks are larger than the
0.3 mV and 8.5 mV that the first start-up bench read.

The next table gives the cascoded bias at every corner and crossing
(schematic).

| Corner | Cell within 0.05% | VBN kick | VCN kick |
|---|---|---|---|
| tt | 22.0 ns | 0.57 mV | 19.5 mV |
| ss_cold | 20.8 ns | 0.56 mV | 21.1 mV |
| ff_hot | 23.5 ns | 0.71 mV | 20.6 mV |
| ss, 105 C, 1.7 V | 25.8 ns | 0.85 mV | 21.2 mV |
| ff, -40 C, 1.9 V | 19.0 ns | 0.60 mV | 21.6 mV |
| ff, 105 C, 1.7 V | 24.9 ns | 0.66 mV | 18.0 mV |
| ff, 105 C, 1.9 V, high res and cap | 23.5 ns | 0.61 mV | 20.9 mV |
| ss, -40 C, 1.7 V, low res and cap | 20.7 ns | 0.59 mV | 18.7 mV |

The sequence is the same at every corner. NGATE settles within 5 ns, PGATE
within about 10 ns, and VBN and VCN then charge from the feeds and settle
with time constants near 2 ns. Whole-DAC benches take their figures after
41 ns, and the ramp's code during reset at 29 ns, so every bench now sees
settled cells.

## 3 Earlier biases

The first bias made VBN on the IREF node itself, a diode-connected replica
of the unit source fed by the 100 uA reference, with 14.5 pF of decoupling
beside the 11.7 pF of array gates. Its time constant was 33 to 45 ns, and on
the first start-up bench (schematic, tt) the cells had not started by 100 ns.
A second attempt scaled the current through a PMOS mirror but put the
replica's cascode gate on VCN and used long PMOS devices. VCN started at
zero, the reference node ran up to 2 V, and the cell current needed 87 ns to
settle to 0.05%.

The bias that followed had uncascoded mirrors with one copy, ten VBN feeds
and three VCN branches, and settled in 34 ns. Its mirrors ran at unequal Vds
and moved the unit current by -2.4% to +7.8% over the corners. The first
cascoded version settled in 36 ns at tt, because PGATE and PCASC were pulled
down from VDD by only 200 uA and VCN was charged by 300 uA into about
3.5 pF. The changes that brought it to 22 ns are listed in the note on the
bias mirrors' accuracy.
