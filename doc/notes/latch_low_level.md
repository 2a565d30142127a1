# Driver low level and history

## 1 Failure

The driver's low level is the threshold of a diode-connected nfet_01v8 above
each pull-down. With no current left in the diode, a low output kept creeping
down while its code was held, so the next switching edge came earlier. The
crossing bench toggles each segment away and back two periods later, and its
first run (`signoff sim signoff/khavo.toml crossing --corner tt`, schematic)
read every first toggle near 519.8 ps and every
second near 525 ps after the CLK edge. The per-segment spread and the
turn-on against turn-off figure (5.6 and 5.7 ps) were this history effect,
not a difference between segments, and such a data-dependent delay folds
into distortion near Nyquist.

## 2 Fix

A pfet_01v8 of 0.42/4 with its gate on VSS feeds a few uA into each output,
so the diode stays on and the low level sits at a fixed point of its curve.
The crossing bench then read a spread of 0.88 ps and a largest turn-on
against turn-off difference of 0.97 ps (`signoff sim signoff/khavo.toml
crossing --corner tt`, schematic).
