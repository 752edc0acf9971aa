# CI time

`.ci/run` prints the CPU time of the whole run (user plus system, the shell and all its children) on its last lines. Every landing records it here. The architecture's Budgets section limits CI to 100 CPU-minutes and 60 minutes of wall time.

| commit | date | machine | wall time | CPU time | largest parts |
| --- | --- | --- | --- | --- | --- |
| 660bd53 | 2026-12-21 | 8 cores | 29 s | 2.6 min | signoff spec (gm and cmshare benches, 30 mismatch samples) 23 s, drc 8 s |
| de6ed99 | 2026-12-21 | 8 cores | 37 s | 3.3 min | as above |
| df4dd4f | 2026-12-21 | 8 cores | 32 s | 3.0 min | as above, with the input common-mode sweep in the gm bench |
| 32ff827 | 2026-12-21 | 8 cores | 38 s | 2.4 min | signoff spec (gm, cmshare with 30 mismatch samples, cmloop) 29 s, drc 5 s |
| 6b897d9 | 2026-12-21 | 8 cores | 34 s | 2.2 min | as above, spec 25 s |
| dab5911 | 2026-12-21 | 8 cores | 71 s | 4.3 min | signoff spec (gm with five cells, cmshare with 30 mismatch samples, cmloop) 34 s, faults (swap_outputs rebuilds netlist and layout) 26 s, drc 5 s |
| 2ba8544 | 2026-12-22 | 8 cores | 6 min 36 s | 22.8 min | faults 249 s (the gm bench's transient of eight cells again for swap_outputs and halve_degeneration), spec 121 s (the gm bench's two-tone transient), make specs about 30 s, drc 5 s |
| bbd5e4e | 2026-12-22 | 8 cores | 5 min 44 s | 19.2 min | as above |
| 1e58e79 | 2026-12-22 | 8 cores | 17 min 55 s | 68.8 min | signoff spec 812 s (the gm bench of six cells with their bias cells, the tune bench's 128 codes at three corners, cmshare and tunemc with 30 mismatch samples each, gmtone's transients), faults 194 s (gmtone again for halve_degeneration), make test about 35 s, make specs about 45 s, drc 6 s |

From 1e58e79 on, the extraction is capacitance only (parasitics "c"), because with wire resistance the full cell's benches ran 5 to 29 minutes a corner. The wall times of the checks are those that signoff printed in that run. On a 2-core machine the CPU time stays the same and the wall time grows to roughly the CPU time over two.
