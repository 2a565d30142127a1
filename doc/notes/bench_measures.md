# ngspice control pitfalls

## 1 Failures

Two bench errors were met while the whole-DAC benches were written.

- `meas` does not take the differential form v(IOUTP,IOUTN) and reports
  "no such vector". Every bench now makes `let output = v(ioutp) - v(ioutn)`
  after the transient and measures that vector.
- In the control language, `>` and `<` redirect output, so a vector
  comparison such as `time > edge` silently produced nothing. Benches use
  `gt`, `lt` and `le` in expressions and conditions.

## 2 Guard

A failed `meas` keeps the value of an earlier one, so the crossing bench
sets each crossing time to zero before it measures. A crossing that is not
found then reads as a large negative delay, which fails the crossing rows.
