# Crossing at a segment's own code

## 1 Failure

The crossing bench (`crossing`) toggles each segment alone around mid-scale
code 32, with the other segments held, on nominal devices. That is the
crossing time of the architecture's Measurement Definitions, and it gives
the signed-off spread of at most 2.76 ps (README section 3). In use the
decoder toggles a segment alone only at that segment's own code: Tk between
codes 8(k-1) and 8k, and the binary segments from code 0.

Runs outside CI drove each segment at its own code through the decoder, with
the array extracted and the specification's load. Their decks are not in
the project and no project bench repeats them. They showed each crossing
moving with the code. Turn-on came later and turn-off earlier as more of the
array sat on IOUTN, and B0 and B1 at codes 0 to 3 turned off later than
they turned on. The spread over those toggles met the 10 ps row at tt,
ss_cold and ff_hot but failed the 5 ps stretch limit, and two mismatch
samples at tt moved single segments further.

## 2 Cause

The `crossing` bench holds the other segments near code 32, so every
segment is timed at one state of the output. A segment toggled at its own
code is timed at the state of that code, which moves its crossing.

## 3 Fix

The circuit is unchanged. The README and the datasheet state the bench's
conditions beside the crossing rows, and the open item `crossing_own_code`
in `signoff/pending` stands until a bench drives each segment at its own
code through the decoder, with mismatch samples.
