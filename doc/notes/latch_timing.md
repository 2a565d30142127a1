# Clock tap and master latch timing

## 1 Bench

The decoder's constraints need the clock tree's insertion delay to CKL, the
delay of the segment buffers and the setup and hold of the master latches.
The `latch_timing` bench takes them from the core's own cells: the CLK pin
driven through 50 ohm with 50 ps edges, the core's clock buffers with their
wire estimates, 5 fF on CKL for the register's clock pin, and ten buf_4 and
ten latches on CK. Each SWP and SWN carries 120 fF for the drawn data net and
its eight switch gates (design note Switch driver against the drawn tree).
Only segment 10 moves.

Setup and hold are found by bisection on the edge at the buffer's input T,
to within 0.5 ps. A run passes when the output pair crosses no more than
1 ps later than with the data settled 0.8 ns ahead (setup), or no more than
1 ps away from it (hold), and ends the period within 2% of that run's level.
The 1 ps bound is half of one term of the crossing budget, because a latch
that settles late moves its segment's crossing. The setup search drives T
with the slowest edge the decoder may give (a 0.25 ns ramp, 0.15 ns from 20%
to 80%, which the flow holds as a maximum transition), and the hold search
with the board's 50 ps ramp, which gives the fastest buffer. Setup is the
time from the T edge to the CK edge, and hold the time from the CK edge to
the T edge, both at 50%. A negative hold lets T change before CK.

## 2 Results

The runs were `signoff sim signoff/khavo.toml latch_timing --corner ss_cold`
and `--corner ff_hot`, on the schematic with estimated wire loads. Each took
about 13 CPU minutes (797 s and 740 s). CI does not run the bench, because
no row reads it. The table below lists its figures.

| Figure | ss_cold | ff_hot |
|---|---|---|
| CLK pin to CKL, rising | 370.8 ps | 219.1 ps |
| CLK pin to CK, rising | 371.3 ps | 223.5 ps |
| CK after CKL | 0.5 ps | 4.4 ps |
| CKL slew, 20% to 80% | 165.6 ps | 98.5 ps |
| Buffer delay, 0.25 ns ramp, rising and falling | 168.9, 242.0 ps | 108.7, 146.8 ps |
| Buffer delay, 50 ps ramp, rising and falling | 117.4, 174.6 ps | 78.0, 107.2 ps |
| Setup at T, rising and falling | 650.4, 728.4 ps | 383.9, 436.6 ps |
| Setup at the latch pin, rising and falling | 481.5, 486.4 ps | 275.3, 289.8 ps |
| Hold at T, rising and falling | -80.7, -173.8 ps | -63.1, -112.3 ps |
| Hold at the latch pin, rising and falling | 36.7, 0.8 ps | 14.9, -5.1 ps |

The decoder's constraints take the worse edge of each corner: a setup of
0.728 and 0.437 ns and a hold of -0.081 and -0.063 ns at T.

## 3 Master setup against the budget

The timing budget allows 0.20 ns for master setup less the clock insertion
credit, and 0.30 ns for the buffer. The master needs about 0.49 ns at
ss_cold before late data moves its crossing by less than 1 ps, and the
buffer takes 0.24 ns with the decoder's slowest edge, so 0.73 ns of the
period goes to the latch side against 0.50 ns budgeted. Why the master
settles so slowly was not examined. The decoder closes with this figure
with 0.09 ns of setup slack at the slow corner (design note Decoder flow),
so the latch is left as it stands. A faster master would widen that margin.
