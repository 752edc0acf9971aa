# Review table

Each finding of the design review of the architecture is listed with the test or run that covers it now, or with the step of the architecture's order of work that will build that test. A finding whose cover is not built yet also stands in signoff/pending under the named key.

## Design review of the architecture

| finding | subject | covered by | state |
| --- | --- | --- | --- |
| O1 | terminations of 1/gm cannot give the passband | a sizer case for the divider ratios and an ac run for gain and bandwidth at tt (steps 2 and 4) | not built, plan:sizer, plan:dividers, plan:bench_ac |
| O2 | only the ac bench selected the tuning code | the shared tuning script run first in every filter bench, and each bench printing its codes (step 4) | not built, plan:tuning_script |
| O3 | no bench selected the Q and phase trim | the trim bench over all codes and the gain row at every corner (steps 3 and 4) | not built, plan:bench_trim, bpf:spec:gain |
| O4 | the Cb fault could miss f0 and never reached the schematic | the fault entries on resonator 2's Cb (step 6); the annotate step that such a fault rebuilds with is built, and `[[rebuilt]]` holds xschem/gm_cell.sch equal to the annotator's output | annotator built, faults not built, plan:fault_cb_f0, plan:fault_cb_bandwidth |
| O5 | the equation-3 fault could not pass on a clean copy | the fault entry with `make proof` (step 2) | not built, plan:fault_eq3 |
| L1 | tuning code chosen by one bench only | as O2 | not built, plan:tuning_script |
| L2 | phase error can make the filter unstable unseen by AC | the settle bench with its ring-down row at every corner (step 4) | not built, plan:bench_settle, plan:row_ring_decay |
| L3 | the common-mode loop sized at an unstated corner and never exercised | Ca sized at ff_cold, bcs, 3.6 V by the sizer, and the settle bench with its settling row (steps 2 and 4); gm_cell's own loop is exercised now by the cm_error row at all three corners and by the shared_cm_error row over 30 mismatch samples | partly built, plan:bench_settle, plan:row_cm_settle |
| L4 | the equation-3 fault judged against a 3 dB window | as O5 | not built, plan:fault_eq3 |
| L5 | halving the degeneration detunes the filter before it lowers IP3 | the own IIP3 row on gm_cell and its fault entry (step 3), and the sfdr fault entry (step 6) | not built, plan:row_gm_iip3, plan:fault_degeneration_gm_iip3, plan:fault_degeneration_sfdr |
| B1 | the SFDR estimate used a wrong fZH | the sizer's fZH case and the sfdr row (steps 2 and 5) | not built, plan:sizer, bpf:spec:sfdr |
| B2 | terminations force a 7.65:1 node scaling | as O1 | not built, plan:dividers |
| B3 | the supply current would include the replica | the idd row on the op bench with the replica on its own supply, and the proof (steps 4 and 9) | not built, bpf:spec:idd, plan:replica; the gm bench prints the current of one cell (idd_ua), 177 uA at tt |
| B4 | the tuning range and step missed the kit corners | the tune_low and tune_high rows and a monotonicity case (step 3) | not built, plan:tuning_array |
| B5 | CI needed about twice its budget | the recorded CI time of every landing (docs/ci.md) | built, recorded for this landing |

## Second review of the plan

These cases were raised by a second reading of the plan. Each entry says whether it held and how it is handled.

| case | subject | held | handling |
| --- | --- | --- | --- |
| C1 | the pads have no vdd-to-vss clamp, so a positive strike on a pad has no return path to vss | yes, the plan's pad has only two diodes, a series rppd and a secondary clamp behind the resistor | not built; the input path must add a rail clamp sized for the stated ESD current and a bench that drives that current from a pad to each rail in both polarities and checks the core voltage (plan:inpath_rail_clamp) |
| C2 | up to three CMFB loops drive one filter node and pull against each other under mismatch | yes in kind; in this gm_cell the effect is smaller than the case assumed, because the loop gain is near 170 rather than very high | fixed in gm_cell: the load gate node cmc is a port, and the cells of one node join it, so one set of diodes drives all loads of the node; the cmshare bench shows the joined node within 4.9 mV over 30 samples and the separate gates spreading by up to 14 mV (shared_cm_error row); gain and SFDR over mismatch wait for the ac bench (plan:bench_ac) |
| C3 | the filter has no stated input common-mode range behind a multiplexer rated for 0.5 V to 2.8 V | yes; the gm bench's input common-mode sweep shows Gm 10% low at an input common mode of 1.0 V, 8 uS at 0.5 V and 62 uS at 2.8 V (tt), so the cell wants its inputs between about 1.25 V and 2.5 V | not built; the bpf port table and datasheet must state the range and the ac and twotone benches must run at both ends, or the input is AC-coupled and biased inside (plan:input_common_mode) |
| C4 | the replica has no bias or trim DAC, and bpf exports none | yes, the plan allows two readings that do not fit together | not built; the replica must carry its own copy of the bias cell with iref, tune and qtrim pins and a port table, and benches drive only those pins with the same codes as bpf (plan:replica) |
