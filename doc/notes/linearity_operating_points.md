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

## 3 Held master nodes

At ff, -40 C and 1.9 V the operating points fell back to gmin stepping at
every code, lost the `.nodeset` guess and left each master latch at 0.84 V on
both nodes, so every code read the same output (`signoff sim` with a scratch
configuration, `--samples 0`, schematic). At ff, 105 C, 1.9 V with high
resistors some codes failed the same way and the INL read 21.5 LSB. Each
master node is now held at its code's rail by a source, which is the level
that a holding latch keeps anyway. The slave latches are open and follow.

## 4 Deck without the core

The deck holds only the bias, the array, the termination with its pad and
far-end load, and the ten latches with their clock held high through 50 ohm.
The clock tree, the segment buffers and the logic are left out, because they
set no static level. With `alterparam` and `reset` for each code the nominal
run at tt took 54 s of CPU time, about 0.7 s of each code's 0.85 s going on
`reset`, which parses the kit's model files again.

Because the held masters give every code a unique operating point, the deck
no longer needs `.nodeset` or `reset`. Each code alters the data and hold
sources in place and runs one operating point. The nominal run at tt then
read an INL of 1.8e-6 LSB, an LSB of 5.014 mV and a full scale of 157.95 mV
per side, and took 9.4 s of CPU time (`signoff sim signoff/khavo.toml
linearity --corner tt --samples 0`, schematic array, alone on the machine).
The 20 mismatch samples at tt read an INL of 0.018 to 0.047 LSB and a DNL of
0.019 to 0.059 LSB in 3.5 CPU minutes (same command without `--samples 0`).
