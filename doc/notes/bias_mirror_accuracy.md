# Bias mirror accuracy

## 1 Failure

The bias with uncascoded mirrors gave a unit current of 97.6 uA at ss_cold
and 107.8 uA at ff, 105 C, 1.9 V (`rout`, `signoff sim` with a scratch
configuration of eight corners, schematic). At ff_hot the PMOS feeds ran at
1.07 V Vsd against 0.64 V in the mirror diode, and the copy at 1.26 V Vds
against 0.81 V in the reference, so the feeds read +5.6% and the copy +1.9%.
At ss_cold the feeds ran at less Vsd than the diode, so no fixed shift could
remove the error. With high resistors at ff, 105 C, 1.9 V, this put full
scale at 184.1 mV per side.

## 2 Attempts

Each attempt below was run as the op deck (bias and one unit cell, output at
VDD - 0.17 V, on gate at VDD, schematic) at the eight corners.

| Attempt | Worst unit current | Cause |
|---|---|---|
| Cascoded lvt PMOS, 24/0.35 upper devices, 0.3 V shift | 102.8 uA, ff_hot | The lvt threshold falls to about 0.18 V at ff and 105 C, so the diode's upper device ran 0.1 V into triode |
| Upper gates on PGATE (self-cascode), 24/0.35 | 105.5 uA, ff_hot | The lower devices are always in triode, and the upper device's DIBL at L = 0.35 moved the feeds' middle node by 28 mV |
| Upper devices in pfet_01v8 | 96.7 uA, ss_cold_rlow | The 1 V threshold pushed every lower device 0.3 to 0.46 V into triode and raised the VCN current to 150 uA a branch |
| Lower devices 12/0.5 for a faster PGATE | 103.4 uA, ff_hot | A 41 mV difference between the middle nodes moved the short lower devices by 3% |
| VCN decoupling tied to VDD | 43 mV VCN kick, tt | An nfet_01v8 capacitor with its gate below its source is depleted and loses most of its capacitance |

## 3 Fix

The shift below PGATE is 0.2 V, about 0.1 V more than the upper devices'
overdrive, and the upper devices are 96/0.35, so the diode's upper device
stays within 0.09 V of saturation at ff and 105 C while the lower devices
keep 0.12 V or more of margin at every corner. The lower devices stay
24/0.8. The NMOS reference and copies use the same Vds through the 0.3 V
shift on their cascode gates, and the VBN diode is made of unit stacks, so
it sees the cell's own Vds.

Start-up was brought from 36 ns to 22 ns at tt (start-up bench, schematic)
by five copies instead of two, which pull PGATE down 2.5 times faster, a
reference and copies of 8/0.8 rather than 16/1.6, which quarter NGATE's
load, six VCN branches instead of three, and fifteen VBN stacks instead of
ten.
