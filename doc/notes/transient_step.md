# Transient step and tolerance

## 1 Method

Each transient bench was run at tt on the schematic, as the design stands
with the array's estimated wire loads dropped, with `signoff sim
signoff/khavo.toml BENCH --corner tt` (the array's bench with `signoff sim
signoff/khavo_array.toml crossing --corner tt --schematic`) on a copy of the
project whose deck options and maximum step were edited. The reference run
of every bench uses reltol 1e-5, a 5 ps maximum step and the trtol that
ngspice sets itself (1 with the d_cosim logic present, 7 without). The
candidates use reltol 1e-4, with `xtrtol=7` where the logic is present.

A step is kept only where every figure stays close to the reference: SFDR
within 0.05 dB, crossing delays and spread within 0.3 ps, settling within
10 ps, and code error and full scale unchanged in their printed digits. CPU
times are from `/usr/bin/time` around `signoff sim`, with three runs of this
work at a time on the 8 cores beside other work.

## 2 Whole-DAC benches

The ramp reads the same figures at every step tried, so it takes 50 ps.

| Figure | 1e-5, 5 ps | 1e-4, 20 ps | 1e-4, 50 ps |
|---|---|---|---|
| Code error | 0.0020135 LSB | 0.0020135 LSB | 0.0020135 LSB |
| Full scale per side | 162.177 mV | 162.177 mV | 162.177 mV |
| Latency, polarity | 1, +1 | 1, +1 | 1, +1 |
| Code during reset | 32.0022 | 32.0022 | 32.0022 |
| CPU | 1106 s | 322 s | 293 s |

Both tones stay well inside 0.05 dB at 50 ps, so they take 50 ps. The tone
delay is the output's delay printed by the SFDR script.

| Figure | 1e-5, 5 ps | 1e-4, 10 ps | 1e-4, 20 ps | 1e-4, 50 ps |
|---|---|---|---|---|
| SFDR at 5/128 fs | 47.106 dBc | not run | 47.107 dBc | 47.111 dBc |
| Tone delay at 5/128 fs | 490.18 ps | not run | 490.23 ps | 490.31 ps |
| CPU, `sfdr_lf` | 1011 s | not run | 322 s | 289 s |
| SFDR at 61/128 fs | 43.224 dBc | 43.224 dBc | 43.225 dBc | 43.241 dBc |
| Tone delay at 61/128 fs | 494.39 ps | 494.39 ps | 494.38 ps | 494.20 ps |
| Power at 61/128 fs | 18.776 mW | 18.776 mW | 18.775 mW | 18.774 mW |
| CPU, `sfdr_nyq` | 1156 s | 326 s | 311 s | 270 s |

Settling needs 20 ps. At 50 ps the band exit moves by 136 ps. The exit is
interpolated between time points, because the last point outside the band
alone moved the figure by 14 ps at 20 ps.

| Figure | 1e-5, 5 ps | 1e-4, 10 ps | 1e-4, 20 ps | 1e-4, 50 ps |
|---|---|---|---|---|
| Settling, 0 to 63 | 0.6212 ns | 0.6191 ns | 0.6206 ns | 0.4849 ns |
| Settling, 63 to 0 | 0.6212 ns | 0.6191 ns | 0.6210 ns | 0.4801 ns |
| First-period error, worse step | 0.00165 LSB | 0.00165 LSB | 0.00163 LSB | 0.00167 LSB |
| CPU | 764 s | 296 s | 238 s | 183 s |

## 3 Crossing benches

The crossing bench has no logic, so trtol is 7 in every run and the step
alone moves its figures. At 20 ps single delays moved by up to 1.3 ps, while
reltol 1e-4 with a 5 ps step matched the reference exactly (on the first
version of the schedule, 275 s), so the bench takes 10 ps.

| Figure | 1e-5, 5 ps | 1e-4, 10 ps | 1e-4, 20 ps |
|---|---|---|---|
| Spread | 0.42 ps | 0.40 ps | 0.60 ps |
| Turn-on against turn-off | 0.54 ps | 0.54 ps | 0.65 ps |
| History | 0.40 ps | 0.43 ps | 0.67 ps |
| Earliest crossing | 488.10 ps | 488.24 ps | 489.02 ps |
| Largest change of one delay | | 0.2 ps | 1.3 ps |
| CPU | 336 s | 106 s | 124 s |

The array's own crossing bench takes the same step. Every delay moves by
0.21 to 0.24 ps, nearly all of it common.

| Figure | 1e-5, 5 ps | 1e-4, 10 ps |
|---|---|---|
| Spread | 0.34 ps | 0.36 ps |
| Earliest crossing | 184.62 ps | 184.83 ps |
| CPU | 155 s | 87 s |

## 4 Tolerance check

The tone at 61/128 fs was run once more at tt with the chosen settings
(xtrtol 7, 50 ps step) at reltol 1e-5, against the same settings at reltol
1e-4. The two agree within 0.02 dB, inside the 0.3 dB that the Khavo
Architecture, section 9, allows.

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| SFDR at 61/128 fs | 43.241 dBc | 43.221 dBc |
| Tone delay | 494.20 ps | 494.28 ps |
| Power | 18.774 mW | 18.776 mW |
| CPU | 270 s | 717 s |

## 5 Device bypass

ngspice can skip the evaluation of a device whose terminal voltages barely
moved (`bypass=1`). It was tried once with the array extracted, on copies of
two run decks run with `ngspice -b` on commit 0e8da5d, and it is not used.

| Figure | Without bypass | With bypass |
|---|---|---|
| `crossing` at ss_cold, analysis time (each run alone) | 152 s | 126 s |
| `crossing` at ss_cold, history | 4.41 ps | 4.38 ps |
| `sfdr_nyq` at tt, SFDR | 43.220 dBc | 43.260 dBc |
| `sfdr_nyq` at tt, fundamental | 105.611 mV | 105.549 mV |
| `sfdr_nyq` at tt, power | 21.279 mW | 21.270 mW |

The saving of about 17% comes with an SFDR shift of 0.04 dB, twice the
whole difference between reltol 1e-4 and 1e-5, and a 0.06% shift of the
fundamental.
