# Linearity from operating points

## 1 Failure

A DC sweep was tried first, with the clock and the segment bits made from one
swept source so that each code passed the master and then the slave latch
while the sweep carried every latch's state to the next point. On a copy of
that run at tt (schematic) Newton failed at the clock steps and fell back to
gmin stepping, which lands in a metastable state (master nodes both at 0.83 V), so the sweep returned full
scale for every code with the clock high. Finer steps and a higher iteration
limit did not cure it. A clocked transient of all 64 codes worked, but it
took 227 s per sample (`signoff sim signoff/khavo.toml linearity --corner tt
--samples 0`, schematic), which is 3.8 CPU hours for the 60 samples of
the INL and DNL rows, and its first codes still carried the start-up of the
latches.

## 2 Fix

The clock is held high, so each slave passes its master's state, and each
code is one operating point after `alterparam code` and `reset`. The master
and slave nodes of all ten latches are given as `.nodeset` from the code's
bits, which is the starting guess that a holding latch needs, and the data
inputs agree with them. A run keeps its mismatch draw across `reset`. The
nominal run at tt read an INL of 2e-6 LSB and took 105 s for 64 codes
(`signoff sim signoff/khavo.toml linearity --corner tt --samples 0`).

## 3 Deck without the core

The deck now holds only the bias, the array, the termination with its pad
and far-end load, and the ten latches with their clock held high through
50 ohm. The clock tree, the segment buffers and the logic are left out,
because they set no static level. The nominal run at tt then read an INL of
2.1e-6 LSB, a DNL of 3.3e-7 LSB, an LSB of 5.148 mV and a full scale of
162.17 mV per side, and took 54 s of CPU time (same command, schematic,
two other transient runs sharing the machine).

Most of what is left is `reset`, which parses the kit's model files again
for every code (about 0.7 s of the 0.85 s per code, the operating point
itself taking 0.1 s). Two ways round it were tried on the same deck and
failed. A second operating point after altering the data and clock sources
starts again from the `.nodeset` guess, so the latches return to the first
code. A DC sweep of the clock source from low to high, with the data
sources altered, loses the master's state where the slave regenerates, as
in the sweep of section 1. The sample therefore stays near 0.9 CPU minutes.
