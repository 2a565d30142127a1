# Switch driver against the drawn tree

## 1 Failure

The first drawn array was put into the whole-DAC crossing bench (`signoff sim
signoff/khavo.toml crossing --corner tt` on a scratch copy with the array's
`layout` key set, extracted array). Its data nets carry 72.1 to 86.3 fF of
extracted wiring, where the schematic had estimated 25 fF, and the crossings
came about 120 ps later than on the schematic. The spread read 35.7 ps and the
largest turn-on against turn-off difference 12.5 ps, against rows of 10 ps and
20 ps.

A scratch deck of one latch driving eight unit cells, with equal capacitors
added on SWP and SWN, gave the driver's sensitivity to its load. The table
below lists the delay slope between 75 and 100 fF (schematic, `ngspice -b`
with the kit's models, one run for each driver size and corner).

| Driver size | tt | ss_cold |
|---|---|---|
| As first drawn (pull-up 4, diode and pull-down 0.8 um) | 1.6 ps/fF | 1.9 ps/fF |
| Twice as wide | 0.7 ps/fF | 0.8 ps/fF |
| Three times as wide | 0.4 ps/fF | 0.4 ps/fF |

The driver was sized for a load of about 65 fF, gates included, but the drawn
nets carry about 120 fF.

## 2 Fix

The driver's pull-ups, diodes and pull-downs are twice as wide. Three times
as wide loads the slave latch enough to add about 40 ps of delay at ss_cold
for little gain. On the same scratch copy at tt the spread fell to 16.4 ps and
the turn-on against turn-off figure to 5.9 ps.

The spread that remains is set by the layout. The extracted coupling between
SWP and SWN of one segment is 9.3 and 12.0 fF for segments 5 and 4 and 15.8
to 18.5 fF for the others. The two nets switch in opposite directions, so
this coupling counts twice, and those two segments crossed about 10 ps early.

With the wider diode the bleeders' few uA gave it half the current density,
so its low level crept further while a code was held. At ss_cold the whole-DAC
crossing bench read 4.4 ps between a segment's toggle after a long hold and
after a one-period hold (`history_ps`, extracted array, scratch rerun of the
bench's deck with `ngspice -b`). The bleeders are now twice as wide too, which
brought it to 3.4 ps in the same run.
