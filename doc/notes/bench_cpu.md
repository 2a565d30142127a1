# Bench CPU time

The table below gives the CPU time of each bench run in one `signoff run
signoff/khavo.toml` on 8 cores, with eight ngspice runs sharing the machine,
the KLU solver, reltol 1e-4 and a 5 ps maximum step in every transient. The
times are read from each run folder's first and last write, so they include
the model loading.

| Bench | Simulated span | Runs | CPU time each |
|---|---|---|---|
| `ramp` | 310 ns | 3 corners | 19 min |
| `sfdr_lf` | 340 ns | 3 corners | 20.5 min |
| `sfdr_nyq` | 340 ns | 3 corners | 18.5 to 21 min |
| `settle` | 215.5 ns | ss_cold | 10 min |
| `crossing` | 122 ns | 3 corners | 6 to 6.5 min |
| `linearity` | 64 operating points | 60 samples | 1 to 1.5 min |
| `rout` | one operating point and one AC point | 3 corners | 1 s |

The whole run took 37.5 minutes of wall time and 272 CPU minutes. On a
machine with 2 cores it would take about 2.3 hours, over the 120-minute CI
limit, so the transients must get shorter before the project moves to one.
Before the KLU solver was set, the crossing bench took 9.2 min at tt alone on
the machine, against 7.0 min with KLU.
