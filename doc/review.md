# Review table

Each finding of the design review of the architecture is listed with the test or run that covers it now, or with the part of the architecture's Order of work that will build that test. A finding whose cover is not built yet also stands in signoff/pending under the named key.

## Design review of the architecture

| finding | subject | covered by | state |
| --- | --- | --- | --- |
| O1 | terminations of 1/gm cannot give the passband | the sizer's termination and divider cases (sizer/tests/filter.test, filter-4.x) and its predicted gain and bandwidth at each corner (doc/sizer.md); an ac run for gain and bandwidth at tt (the filter with its benches) | sizer built, gain 0.00 dB and bandwidth 1.007 MHz predicted at tt (`make size` at commit 32ff827); the dividers are not drawn (plan:dividers) and the ac bench is not built (plan:bench_ac) |
| O2 | only the ac bench selected the tuning code | the shared tuning script run first in every filter bench, and each bench printing its codes (the filter with its benches) | not built, plan:tuning_script |
| O3 | no bench selected the Q and phase trim | the trim bench over all codes and the gain row at every corner (the full transconductor, then the filter with its benches) | not built, plan:bench_trim, bpf:spec:gain |
| O4 | the Cb fault could miss f0 and never reached the schematic | the fault entries on resonator 2's Cb (the filter layout and its faults); the annotate step that such a fault rebuilds with is built, `[[rebuilt]]` holds xschem/gm_cell.sch equal to the annotator's output, and the sizer writes the replica its own sizes entry | annotator and sizes built, faults not built, plan:fault_cb_f0, plan:fault_cb_bandwidth |
| O5 | the equation-3 fault could not pass on a clean copy | the proof's first part, `make proof`, which needs no simulation, and the fault entry drop_eq3_6db that runs it | built, caught by signoff's faults check |
| L1 | tuning code chosen by one bench only | as O2 | not built, plan:tuning_script |
| L2 | phase error can make the filter unstable unseen by AC | the settle bench with its ring-down row at every corner (the filter with its benches) | not built, plan:bench_settle, plan:row_ring_decay |
| L3 | the common-mode loop sized at an unstated corner and never exercised | Ca sized by the sizer at ff_cold, bcs, 3.6 V (the device stage of the sizer), the settle bench with its settling row (the filter with its benches); the cmloop bench now measures the loop of one gm_cell against Ca at all three corners, and the sizer splits every node into Ca and Cb by the number of cells that drive it | partly built: the cell needs about 2.3 pF of Ca (cmloop bench in the CI run at commit 32ff827) where the filter holds at most 0.98 pF a cell on node 1 (bpf:spec:cm_peaking); cm_error and shared_cm_error are operating points, so start-up and settling are not exercised (plan:bench_settle, plan:row_cm_settle) |
| L4 | the equation-3 fault judged against a 3 dB window | as O5, with the equations held within 0.1 dB | built |
| L5 | halving the degeneration detunes the filter before it lowers IP3 | the own IIP3 row on gm_cell and its fault entry (the full transconductor), and the sfdr fault entry (the filter layout and its faults) | not built, plan:row_gm_iip3, plan:fault_degeneration_gm_iip3, plan:fault_degeneration_sfdr |
| B1 | the SFDR estimate used a wrong fZH | the nodal model's fZH near 11.4 MHz (sizer/tests/nodal.test, nodal-6.2, and size-5.2) and its check against ngspice (spice.test), the proof's point of 69.52 dB for 45 dB at fZH = 11.4 MHz, and the sfdr row (the twotone benches) | sizer built, sfdr row not built (bpf:spec:sfdr) |
| B2 | terminations force a 7.65:1 node scaling | as O1; every node carries the same C0 and the terminations load it through their strings | sizer built, plan:dividers |
| B3 | the supply current would include the replica | the idd row on the op bench with the replica on its own supply (the filter with its benches), and the proof; the sizer predicts the current at the ss_hot code without the replica, 2.41 mA (`make size` at commit 32ff827) | prediction built, bpf:spec:idd, plan:replica; the gm bench prints the current of one cell (idd_ua), 177 uA at tt |
| B4 | the tuning range and step missed the kit corners | the tune_low and tune_high rows and a monotonicity case (the full transconductor); the sizer prints the Gm factor that each corner's code must reach, 1.259 at ss_hot and 0.810 at ff_cold (same run) | not built, plan:tuning_array |
| B5 | CI needed about twice its budget | the recorded CI time of every landing (doc/ci.md) | built, recorded for this landing |

## Second review of the plan

These cases were raised by a second reading of the plan. Each entry says whether it held and how it is handled.

| case | subject | held | handling |
| --- | --- | --- | --- |
| C1 | the pads have no vdd-to-vss clamp, so a positive strike on a pad has no return path to vss | yes, the plan's pad has only two diodes, a series rppd and a secondary clamp behind the resistor | not built; the input path must add a rail clamp sized for the stated ESD current and a bench that drives that current from a pad to each rail in both polarities and checks the core voltage (plan:inpath_rail_clamp) |
| C2 | up to three CMFB loops drive one filter node and pull against each other under mismatch | yes in kind; in this gm_cell the effect is smaller than the case assumed, because the loop gain is finite | handled in gm_cell by the cmc port, which the cells of one node join, so one set of diodes drives all loads of the node; in the CI run at commit 32ff827 the cmshare bench shows the joined node within 4.84 mV over 30 samples (shared_cm_error row), and the node of separate gates within 5.15 mV (split_cm_error_mv) while its load gates spread by up to 14 mV, so the joined pin keeps the loads from pulling against each other but does not yet show a smaller common-mode error; joined loops add, which is why the sizer gives node 1 three cells' Ca; gain and SFDR over mismatch wait for the ac bench (plan:bench_ac) |
| C3 | the filter has no stated input common-mode range behind a multiplexer rated for 0.5 V to 2.8 V | yes; the gm bench's input common-mode sweep shows Gm 10% low at an input common mode of 1.0 V, 8 uS at 0.5 V and 62 uS at 2.8 V (tt), so the cell wants its inputs between about 1.25 V and 2.5 V | not built; the bpf port table and datasheet must state the range and the ac and twotone benches must run at both ends, or the input is AC-coupled and biased inside (plan:input_common_mode) |
| C4 | the replica has no bias or trim DAC, and bpf exports none | yes, the plan allows two readings that do not fit together | not built; the replica must carry its own copy of the bias cell with iref, tune and qtrim pins and a port table, and benches drive only those pins with the same codes as bpf (plan:replica) |
