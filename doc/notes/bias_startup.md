# Bias generator start-up

## 1 Failure

The first bias made VBN on the IREF node itself, a diode-connected replica of
the unit source fed by the 100 uA reference, with 14.5 pF of decoupling beside
the 11.7 pF of array gates. Its time constant, estimated from the schematic's
operating points at the three corners (26 pF against 0.6 to 0.8 mS), was 33
to 45 ns, and on the start-up bench (schematic, tt) the cells had not started
by 100 ns, because the 100 uA reference alone charged VBN. Every whole-DAC bench starts
from a supply ramp, so each would have spent most of its CPU time waiting, and
the slow node would also have turned any kick into a slow settling tail.

A second attempt scaled the current through a PMOS mirror but put the
replica's cascode gate on VCN and used long PMOS devices. VCN started at zero,
the reference node ran up to 2 V, VCN overshot by 300 mV, and the cell current
still needed 87 ns to settle to 0.05% (start-up bench, schematic, tt).

## 2 Fix

The reference now sets only a light gate node (IREF), which a copy device
mirrors into a PMOS mirror of pfet_01v8_lvt 24/0.8. Ten mirror outputs feed
1 mA into a VBN diode made of ten unit source and cascode stacks, and three
feed 300 uA into the VCN diodes. VBN needs no capacitor of its own, and VCN
keeps one MOS capacitor of 1.45 pF.

The table below gives the start-up bench's figures (a scratch bench with the
bias and all 80 unit cells, schematic, reltol 1e-4, run with `signoff sim`).

| Corner | Unit current | Bias current | Cell within 0.05% | VBN kick | VCN kick |
|---|---|---|---|---|---|
| tt | 102.9 uA | 1.52 mA | 34.0 ns | 0.28 mV | 8.5 mV |
| ss_cold | 97.6 uA | 1.44 mA | 33.2 ns | 0.24 mV | 7.9 mV |
| ff_hot | 107.8 uA | 1.58 mA | 35.3 ns | 0.34 mV | 8.9 mV |

The spread of unit current comes from the PMOS mirror's Vds difference and
the copy's Vds. It moves full scale, which the ramp's full-scale row bounds
(140 to 180 mV per side). Whole-DAC benches take their figures after 41 ns,
except the ramp's code during reset at 29 ns. That code is mid-scale, where
the output is one cell's current, so a bias still settling moves it by a
small fraction of an LSB.
