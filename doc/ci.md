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
| 75f0498 | 2026-12-22 | 8 cores | 10 min 9 s and 9 min 48 s | 30.6 min and 29.3 min | two clean clones run at the same time, one with `$PYTHON_EXE` set (klayout module 0.30.12 of /opt/eda/bin/python3) and one with it unset (python3, here pyenv's 3.11.7, also 0.30.12); signoff spec 341 s and 331 s, faults, make test, make specs; SIGNOFF OPEN in both. The layout's Python tests pass with /usr/bin/python3's module 0.30.8 too, run apart from CI |
| 27a9f3b | 2026-12-22 | 8 cores | 6 min 31 s | 27.5 min | a clean clone with `$PYTHON_EXE` set; the whole sign-off of the compact gm_cell and the one-row bias cell with wire resistance (spec and faults), then `make specs` |
| 9bc4410 | 2026-12-22 | 8 cores | 10 min 46 s | 36.0 min | a clean clone with `$PYTHON_EXE` set, while sizer runs and their tests used other cores; the cell of 97.5 uS that the search chose; `make test` about 2.5 min (the search's tests 50 to 70 s, the sizer's run of the locked specification in size.test and the proof about 15 s each); SIGNOFF OPEN with the three faults caught; the stretch row newton_tunemc counted 11 fallbacks in mismatch sample 28 |
| 5e172bf | 2026-12-23 | 8 cores | 9 min 16 s | 34.4 min | a clean clone with `$PYTHON_EXE` set, alone on the machine; as above, with the device stage's operating points kept; SIGNOFF OPEN with the three faults caught; fallbacks in the stretch rows of cmshare (sample 24) and trim (tt) only |
| 4b2f016 | 2026-12-23 | 8 cores | 19 min 29 s | 61.3 min | a clean clone with `$PYTHON_EXE` set, alone on the machine; the trim centred on the resonator and the reson bench; signoff spec 393 s and faults 309 s as signoff printed them; SIGNOFF OPEN with the three faults caught and no fallback from Newton in any bench; the sizer's runs, now 36 to 42 s each for the locked specification, take a larger share in `make test`, `make views` and `make specs`, which this run did not time apart |

From 1e58e79 to c24fcb3 the extraction was capacitance only (parasitics "c"), because with wire resistance the full cell's benches ran 5 to 29 minutes a corner; from 0b5788c on it is wire resistance and capacitance ("rc") again. The wall times of the checks are those that signoff printed in that run. On a 2-core machine the CPU time stays the same and the wall time grows to roughly the CPU time over two.

## The sign-off of gm_cell and the bias cell with wire resistance

The whole `signoff run signoff/bpf.toml` at commit 9cb2476, alone on the 8-core machine, took 329 s of wall time and 23.8 CPU-minutes (user 1380.8 s plus system 44.3 s, by /usr/bin/time), against the 25 CPU-minutes that gm_cell and the bias cell may spend: spec 178 s and faults 150 s of wall time as signoff printed them, extraction 28 s, DRC 6 s, LVS 2 s. In the same run each ngspice run took, from its deck's creation to its log's last write (seconds, tt, ss_hot, ff_cold): gm 17, 7, 22; gmcm 8, 6, 12; gmswing 4, 3, 9; gmnoise 7, 3, 5; gmphase 1, 1, 5; gmtone 58, 56, 60; gmtone0 54, 51, 55; cmloop 29, 32, 43; tune 5, 6, 34; trim 51, 38, 76; newton 2, 2, 8; cmshare 121 and tunemc 229 for their 30 mismatch samples at tt; and for the faults gmtone 50 to 60 a corner (halve_degeneration) and gmphase 1 to 3 (swap_outputs).

The whole run at commit 85699b6, on the compact layouts of gm_cell and the bias cell (the bias cell went back to its one-row layout at commit 9618b9f) and with the nodesets that follow the code on the pins, took 290 s of wall time and 24.3 CPU-minutes (user 1412.9 s plus system 46.1 s, by the shell's time): spec 168 s and faults 127 s as signoff printed them. A whole run of the working tree before commit 58d0d2a, with the compact gm_cell but the old bias cell and without the nodesets of the newton, tune and trim benches' codes, took 441 s and 29.2 CPU-minutes, spec 329 s, because the tune and trim benches fell to gmin stepping at ff_cold (8 and 33 operating points).

The whole run at commit 9618b9f, with the compact gm_cell and the one-row bias cell, took 277 s of wall time and 23.0 CPU-minutes (user 1336.0 s plus system 45.1 s): spec 154 s as signoff printed it.

The whole run at commit 886f2ea, the cell of 97.5 uS with every code of the tune, tunemc and trim benches solved to reltol 1e-6, abstol 1e-15 and vntol 1e-9, alone on the machine (a second run of the same tree), took 438 s of wall time and 31.8 CPU-minutes (user 1853.1 s plus system 55.7 s, by /usr/bin/time): over the 25 CPU-minutes that the architecture's Budgets section allows the sign-off of gm_cell and the bias cell, a listed miss. From each deck's creation to its log's last write, summed over its corners or samples (s): tunemc 525 (one sample, 28, took 128 s with 11 fallbacks, the others 6 to 26 s), cmshare 217, trim 209, gmtone0 186, gmtone 183, cmloop 143, tune 60, gm 32, gmswing 23, newton 20, gmnoise 19, gmcm 14, gmphase 5; faults 136 s as signoff printed it. The tighter tolerances cost no time of their own: a deck of mismatch sample 1 of tunemc took 10.0 s of CPU with them and 10.2 s without, sample 28 137.7 s and 135.1 s, and the trim deck at ff_cold 56.7 s and 59.0 s. The extra time against the 23.0 CPU-minutes of the run at 9618b9f (100 uS) is not taken apart here; the bench times above are all above those of the run at 9cb2476 (the table below), the 30 samples of tunemc most.

The whole run at commit 6ce98ce, with the trim centred on the resonator, the reson bench and the nodesets of the DAC's unit sources, alone on the machine, took 553 s of wall time and 39.2 CPU-minutes (user 2310.7 s plus system 42.2 s, by /usr/bin/time): spec 293 s and faults 259 s as signoff printed them, over the 25 CPU-minutes of the Budgets section, a listed miss (open:signoff_time). From each deck's creation to its log's last write, summed over its corners or samples (s): gmtone0 379, gmtone 350, tunemc 266, trim 216, reson 215, cmloop 176, cmshare 124, tune 66, gm 36, gmcm 21, newton 18, gmswing 18, gmnoise 10, gmphase 8. No bench fell back from Newton, and tunemc's 30 samples took half of their time at 886f2ea. A run of the tree of commit 6b62c01 took 34 min 20 s of wall time, because the gm bench at ff_cold ran into signoff's 30-minute limit (the gm_cell notes, section Operating points and wire resistance).

The whole run at commit f6869ed, with bit 2 in whole fingers, the strings sized with the quad and a 16/1 um quad, took 470 s of wall time and 34.9 CPU-minutes (user 2054.2 s plus system 40.1 s, by /usr/bin/time), with a `signoff sim` of three benches at one crossing running beside it for part of the time; that is still over the 25 CPU-minutes of the Budgets section (open:signoff_time).

One run of each bench at tt, in CPU seconds. Before: commit c24fcb3, with the decks of that commit; the "c" figures are ngspice on the deck that signoff wrote, and the "rc" figures `signoff sim` with parasitics "rc", which include about 39 s of extraction of both cells; both were counted in this landing's work on a copy of c24fcb3, and the runs that reached signoff's 30-minute limit are marked as such. After: commit 9cb2476, `signoff sim` of each bench at tt (cmshare and tunemc one nominal run, `--samples 0`); "c" with signoff/bpf.toml copied to build/bpf_c.toml with `parasitics = "c"` (about 3 s of it is extraction and parsing, as the newton bench shows), "rc" from the whole run above.

| bench | before, c | before, rc | after, c | after, rc |
| --- | --- | --- | --- | --- |
| gm | 239 | over 1788 (limit) | 15.7 (gm, with the swing, noise and common-mode ends in the three rows below) | 17 |
| gmcm | | | 5.5 | 8 |
| gmswing | | | 4.9 | 4 |
| gmnoise | | | 4.3 | 7 |
| gmphase | 1.9 | 47 (8 without extraction) | 4.1 | 1 |
| gmtone (before: three cells) | 102 | 1606 | 20.9 | 58 |
| gmtone0 | | | 21.9 | 54 |
| cmshare, one sample | 19 | 455 | 5.1 | 4 (121 for 30) |
| cmloop | 48 | 980 | 8.5 | 29 |
| tune | 260 | over 1780 (limit) | 5.5 | 5 |
| tunemc, one sample | 10 | 217 | 5.7 | 8 (229 for 30) |
| trim | 36 | 637 | 29.0 | 51 |
| newton | | | 4.1 | 2 |

The largest costs left are the two-tone transients, 2800 steps of 2 ns each, which the faults run again, and the 30 mismatch samples of tunemc and cmshare. Gm at tt with "rc" is 99.55 uS at −0.96°, against 100.77 uS at −0.88° with "c" (the gm bench at 9cb2476, as above).
