Design review table
===================

Every finding of the design review of the architecture, every case of the
second review of the plan and every finding of the review of gm_cell is listed
below with the case that fails, its
severity, the fix and the test or run that covers it. A cover that is not
built stands in signoff/pending under the key given in its row, and the work
that builds it is named after its step in the architecture's Order of work
(for example the full transconductor, or the filter schematic with the replica
and the shared tuning script).

Design review of the architecture
---------------------------------

Each reviewer of the architecture stopped at five serious faults. Every
finding is therefore serious, except where the review itself says that a
finding repeats another one.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run, and its state
   * - O1
     - Terminations of 1/gm cannot give the passband. With equal sections the
       end resonators need an external Q of g1 f0/B = 7.65, while a gm_cell
       wired as a resistor gives Q = 1.
     - serious
     - Each termination is a gm_cell that senses its node through an rppd
       divider (7.65/gm). The input cell is driven through a divider for
       0 dB of gain, and the divider noise is counted in the predicted noise.
     - The sizer's termination and divider cases (sizer/tests/filter.test,
       filter-4.x) and its predicted gain and bandwidth at each corner are
       built. ``make size`` at commit 32ff827 predicts a gain of 0.00 dB and
       a bandwidth of 1.007 MHz at tt (the sizer notes, section Design
       point).

       The dividers are drawn in no schematic or layout (plan:dividers). The
       ac run for gain and bandwidth at tt is not built (plan:bench_ac) and
       comes with the filter schematic, the replica and the shared tuning
       script.
   * - O2
     - Only the ac bench selected the tuning code. The other benches ran at a
       fixed code, so at ss_hot the filter sat near 8.2 MHz and at ff_cold
       near 12.5 MHz.
     - serious
     - One shared tuning script runs first in every filter bench, and each
       bench prints its codes.
     - The printed codes of every filter bench must agree at every corner.
       The shared tuning script is not built (plan:tuning_script). It
       belongs to the step of the Order of work that also builds the filter
       schematic and the replica.
   * - O3
     - No bench selected the Q and phase trim. The specification's gain row
       allows about 0.19° of integrator phase error, and the Rq/Cq lead moves
       about 20% between corners.
     - serious
     - The shared script also selects the trim on the replica, with 5 bits in
       steps of at most 0.1°.
     - The trim bench (gm_cell on the replica's capacitors, the tuning code
       found by bisection, all 32 trim codes) with the own rows trim_step (at
       most 0.1°) and trim_monotonic, and the reson bench (two cells in
       anti-parallel on the same capacitors) with the own rows reson_lag_end,
       reson_lead_end, reson_seam_lag and reson_seam_lead, which hold the
       resonator's lossless point inside the trim's range. Built and met at
       every corner (the gm_cell notes, section Q and phase trim, name the
       run). The gain row at every corner comes with the filter schematic,
       the replica and the shared tuning script, which are not built
       (bpf:spec:gain, plan:tuning_script).
   * - O4
     - The Cb fault could miss f0, and its patch never reached the schematic.
       A 20% cut in resonator 1 or 4 leaves f0 at 10.00 to 10.02 MHz. The
       sized attributes were written only by ``make size``, which would
       overwrite the patch, so LVS would fail before the f0 row ran.
     - serious
     - A separate annotate step copies the sizes into the schematics and is
       the fault's build. Resonator 2 is cut, which moves f0 to 10.26 to
       10.44 MHz, and the replica has its own sizes entry.
     - The annotate step is built (``make annotate``, sizer/annotate.tcl),
       and a ``[[rebuilt]]`` entry of signoff/bpf.toml holds xschem/gm_cell.sch
       equal to the annotator's output. The sizer writes the replica its own
       sizes entry.

       The fault entries on resonator 2's Cb are not built
       (plan:fault_cb_f0, plan:fault_cb_bandwidth) and come with the filter
       layout and its sign-off after extraction.
   * - O5
     - The equation-3 fault could not pass on a clean copy (equation 3 of
       "Realization of a 10 MHz integrated bipolar DECT band-pass filter",
       section III). The proof read a report that signoff empties at the
       start of a run, and the only SFDR figure used equation 4, so dropping
       the 6 dB term of equation 3 moved nothing.
     - serious
     - The proof's first part holds the equations at fixed points with no
       simulation (equation 3 at f1 = f0 - 2 MHz, within 0.1 dB), and its
       second part reads recorded figures.
     - The first part of ``make proof`` (sizer/proof/equations.test) and the
       fault entry drop_eq3_6db that runs it are built. The faults check of
       ``signoff run signoff/bpf.toml`` catches the fault.
   * - L1
     - The tuning code was chosen by one bench only, as O2 found from the
       corners.
     - repeats O2
     - As O2.
     - As O2, not built (plan:tuning_script).
   * - L2
     - A phase error at a corner can make the filter unstable unseen by AC.
       With a 1.1° lead the highest pole pair crosses into the right
       half-plane while the AC magnitude looks normal.
     - serious
     - The trim is selected per corner and sample (O3). The settle bench
       applies a differential impulse, and an own binding row holds the
       ring-down decay.
     - The trim that the shared script will select is built, and its
       range contains the lossless point of a resonator of two extracted
       cells at every corner (the reson bench, row G12). The settle bench with
       its ring-down row at every corner comes with the filter schematic, the
       replica and the shared tuning script. Neither is built
       (plan:bench_settle, plan:row_ring_decay).
   * - L3
     - The common-mode loop was sized at an unstated corner and its start-up
       was checked by no bench. At ff_cold cmim is 10% low and the devices
       are fast, and a CMFB latched at a rail after power-up was invisible to
       every bench.
     - serious
     - Ca is sized at ff_cold, bcs, 3.6 V by the device stage of the sizer.
       The settle bench ramps vdd from zero and steps the common mode, with
       own binding rows on settling. The sizer splits every node into Ca and
       Cb by the number of cells that drive it.
     - The cmloop bench measures the small-signal peaking of the loop of one
       gm_cell against Ca at all three corners. The hand first cut needed
       about 2.3 pF of Ca, more than the 0.98 pF a cell that node 1 holds
       (CI run at commit 32ff827). The device stage of the sizer now models
       the loop at every corner, takes the worst (ff_cold), and shortens
       the loads until the need fits node 1. The sized cell needs 0.5 to
       0.6 pF in the cmloop bench and draws 0.80 pF, and the cm_peaking
       row is met with no peaking at any corner (``signoff run
       signoff/bpf.toml`` at commit 2f7572e). Built.

       The cm_error and shared_cm_error rows are DC operating points. The
       loop's dynamics (start-up and settling) are not built
       (plan:bench_settle, plan:row_cm_settle) and come with the filter
       schematic, the replica and the shared tuning script.
   * - L4
     - The equation-3 fault was judged against a 3 dB window, as O5 found. A
       4 dB shift against that window also passes when the clean prediction
       is 1 dB low or more.
     - repeats O5
     - As O5, with the equations held at fixed points within 0.1 dB.
     - As O5, built.
   * - L5
     - Halving the degeneration detunes the filter before it lowers IP3. At
       gm R = 4 the transconductance rises by 5/3, beyond the tuning range,
       so the sfdr entry fails by detuning or not at all. Through IP3 alone a
       49 dB design loses only 3 dB.
     - serious
     - An own binding row on the transconductor's IIP3 has its own fault
       entry. The sfdr entry stays, and a miss is listed rather than the
       design weakened.
     - The own row gm_iip3 holds the two-tone IIP3 of gm_cell at no less
       than the sizer's prediction less 3 dB at every corner, and is met
       with 0.04 dB to 1.82 dB over the prediction (``signoff run
       signoff/bpf.toml`` at commit 2f7572e). The fault entry
       halve_degeneration halves R1 and R2 and is caught by that row at
       4.3 to 6.1 dB below the prediction (the faults check of that run).
       Built. The sfdr fault entry comes with the filter layout and its
       sign-off after extraction (plan:fault_degeneration_sfdr).
   * - B1
     - The SFDR estimate used a wrong fZH. For this Butterworth filter
       2 Vn1/Vin crosses 0 dB at 11.4 MHz, not 10.6 MHz, so equation 4 adds
       2.6 dB rather than 9.4 dB, and the first-cut numbers give 42.6 dB
       against the specification's SFDR of 45 dB.
     - serious
     - fZ is defined where the node-1 voltage returns to its value at f0 and
       is pinned by a sizer test. The sizer chooses gm first and targets
       IP3 - PN of at least 69.5 dB plus margin at ss_hot.
     - Built in the sizer: the nodal model's fZH near 11.4 MHz
       (sizer/tests/nodal.test, nodal-6.2, and sizer/tests/size.test,
       size-5.2), its check against ngspice (sizer/tests/spice.test), and the
       proof's point of 69.52 dB for 45 dB at fZH = 11.4 MHz
       (sizer/proof/equations.test).

       The sfdr row comes with the twotone benches and the SFDR script and is
       not built (bpf:spec:sfdr).
   * - B2
     - Terminations force a 7.65:1 node scaling, as O1 found, which costs
       about 12 dB of SFDR at the cell driven by the inner node.
     - repeats O1
     - As O1. Every node carries the same C0, and the terminations load it
       through their rppd strings.
     - As O1. The sizer is built, and the dividers are not drawn
       (plan:dividers).
   * - B3
     - The supply current would include the replica. Its two cells on the
       same supply add about 0.35 mA, which leaves 4% margin on the
       specification's supply current of 2.5 mA.
     - serious
     - The replica has its own supply pin, the op bench prints the bpf supply
       current only, and the sizer predicts that current at the ss_hot code.
     - The prediction is built. ``make size`` at commit 32ff827 predicts
       2.41 mA at the ss_hot code without the replica. The gm bench prints
       the current of one cell (idd_ua), 177 uA at tt in the gm bench run of
       the gm_cell notes (section Simulated against hand).

       The idd row on the op bench, with the replica on its own supply, comes
       with the filter schematic, the replica and the shared tuning script.
       The proof's check of the prediction against that row comes with the
       proof table. Neither is built (bpf:spec:idd, plan:replica,
       plan:proof).
   * - B4
     - The tuning range and step missed the kit corners. R and C move f0 by
       -18.3% and +24.7%, and the first plan's 5 bits stepped 2.1% of f0 and
       could not reach the ±15% stretch rows at ss_hot or ff_cold.
     - serious
     - The array spans 0.69 to 1.43 times the nominal transconductance in
       steps of at most 1.5%, about 7 bits.
     - The tuning array is built with 7 bits. The own rows gm_code_min (at
       most 69 uS at code 0), gm_code_max (at least 143 uS at code 127),
       gm_step (at most 1.5%) and gm_monotonic hold at every corner on the
       tune bench and over 30 mismatch samples on the tunemc bench (whole
       sign-off run at commit 38ec38f: 68.14 uS at ff_cold, 147.90 uS at
       ss_hot, steps of at most 1.453% at the corners and 1.470% over the
       samples). sizer/tests/tuning.test and benches/tests/tune.test hold
       the step figures to lists with a step of 1.6% and one going back.
       The tune_low and tune_high rows on the filter come with the ac bench
       and are not built (plan:bench_ac).
   * - B5
     - CI needed about twice the architecture's limit of 100 CPU-minutes. It
       was estimated at about 210 CPU-minutes (two-tone 25, ac with searches
       36, separate cmrr and psrr 45, layout and extraction 15, faults 80).
     - serious
     - cmrr and psrr move into the ac bench and share its samples, the
       search is a bisection, the two-tone window is 0.5 us, the slope check
       runs at tt only, each short form is cut by count, and every landing
       records its CPU-minutes.
     - Built. The CI time record lists five landings, from commit 660bd53
       to commit 6b897d9, the largest at 3.3 CPU-minutes (commit de6ed99).

Second review of the plan
-------------------------

A second reading of the plan raised four cases. Each held, and the severity
gives the reason in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run, and its state
   * - C1
     - The pads have no vdd-to-vss clamp, so a positive strike on a pad has
       no return path to vss. The plan's pad has only two diodes, a series
       rppd and a secondary clamp behind the resistor.
     - serious, because the ESD current of a positive strike has no path
       to vss
     - The input path must add a rail clamp sized for the stated ESD
       current.
     - A bench that drives that current from a pad to each rail in both
       polarities and checks the core voltage. Not built
       (plan:inpath_rail_clamp). It comes with the input path.
   * - C2
     - Up to three CMFB loops drive one filter node and pull against each
       other under mismatch. This holds in kind, but in this gm_cell the
       effect is smaller than the case assumed, because the loop gain is
       finite.
     - minor, because the finite loop gain keeps the common-mode error of
       separate loops within about 5 mV in the cmshare bench
     - gm_cell has a cmc port, which the cells of one node join in the
       filter (plan:bpf), so one set of diodes drives every load of the node
       from one gate voltage. Joined loops add, which is why the sizer gives
       node 1 three cells' Ca.
     - The cmshare bench is built. It places three extracted cells on one
       node with their cmc pins joined and three on a second node with
       separate pins, over 30 mismatch samples at tt. In the CI run of
       ``signoff run signoff/bpf.toml`` at commit 32ff827 the joined node's
       common-mode error was at most 4.84 mV (shared_cm_error), and that of
       the node with separate gates at most 5.15 mV (split_cm_error_mv,
       judged by no row), while the separate load gates spread by up to
       14 mV.

       The joined cmc shows that the load gates of one node are one net, so
       the loads cannot pull against each other. It does not show a smaller
       common-mode error than separate loops. Gain and SFDR over mismatch
       wait for the ac bench (plan:bench_ac).
   * - C3
     - The filter has no stated input common-mode range behind a multiplexer
       rated for 0.5 V to 2.8 V. The input common-mode sweep of the gm bench
       shows Gm 10% low at 1.0 V, 8 uS at 0.5 V and 62 uS at 2.8 V (tt, the
       gm bench run of the gm_cell notes, section Input common mode), so the
       cell wants its inputs between about 1.25 V and 2.5 V.
     - serious, because the cell loses most of its Gm at both ends of the
       multiplexer's range
     - The bpf port table and datasheet must state the range, or the input
       is AC-coupled and biased inside.
     - gm_cell's input common-mode range is stated as 1.4 V to 2.3 V in its
       port table, and the own rows gm_cm_low and gm_cm_high hold Gm at both
       ends within 3% of its value at vcm at every corner (whole sign-off run
       at commit 38ec38f: −2.67% at 1.4 V at ss_hot at worst). The ac and
       twotone benches at both ends of the range come with the filter
       (plan:bench_ac, plan:bench_twotone).
   * - C4
     - The replica has no bias or trim DAC, and bpf exports none. The plan
       allows two readings that do not fit together.
     - moderate, because it is a gap in the plan and touches no built
       cell
     - The replica must carry its own copy of the bias cell with iref, tune
       and qtrim pins and a port table, and the benches drive only those
       pins, with the same codes as bpf.
     - Not built (plan:replica). It comes with the filter schematic, the
       replica and the shared tuning script.

Review of gm_cell
-----------------

These findings come from a read of the whole tree after gm_cell landed, and
from a second simulation of the extracted cell. The figures of the covers come
from ``signoff run signoff/bpf.toml`` and ``signoff sim signoff/bpf.toml gm``
at commit 6841532 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run, and its state
   * - G1
     - The documents lay in two folders, and the review table was not the
       reStructuredText table at doc/design_review.rst that the
       specification's owner asked for.
     - minor, because no check depends on it
     - One documents folder, doc/, and this table in reStructuredText with a
       row for every finding.
     - This document. Built.
   * - G2
     - L3 said that the common-mode loop is exercised, and C2 that the
       shared loop was fixed, while the benches showed less.
     - moderate, because the table claimed covers that did not exist
     - L3 and C2 now say what the cm_error, shared_cm_error and cmloop runs
       show and what they do not.
     - The rows L3 and C2 above. Built.
   * - G3
     - Nothing judged the sign of Gm. gm_us is a magnitude, so a schematic
       and layout with outp and outn swapped passed every row.
     - serious, because a filter of such cells would not resonate
     - An own binding row, gm_phase, holds the phase of Gm at 10 MHz within
       ±45° of 0°.
     - gm_phase is met at tt, ss_hot and ff_cold (−0.94° to −1.04°). The
       fault swap_outputs swaps the drains of the input pair in the
       schematic and the layout, passes LVS and is caught by gm_phase at
       179.2°. Built.
   * - G4
     - The output resistance, the DC gain of 50, the phase lead of 1.2° and
       the loop gain of 170 in the gm_cell notes rested on a run that was not
       kept. A second simulation gave 0.87 MΩ of differential output
       resistance and a net lag of 0.24° into the node capacitance.
     - serious, because the sign of the phase error decides whether the
       resonators gain or lose Q
     - The gm bench prints rout_diff_kohm, rout_cm_kohm and phase_error_deg
       (into Gm / (2π f0) between the outputs, positive for a lead). The hand
       figures use the device figures of the gm_op bench
       (``signoff sim signoff/hand.toml gm_op --schematic``), and the old
       statements are withdrawn in the gm_cell notes.
     - At tt the bench gives 867 kΩ (hand 858 kΩ), 4.92 kΩ (hand 4.73 kΩ)
       and a lag of 0.34° (hand 0.32°), and a lag of 0.23° to 0.44° over the
       corners. benches/tests/gm.test checks every figure of the bench on a
       stand-in cell with hand values. Built. The trim that takes out the lag is
       built; its bench and rows are in the row of O3.
   * - G5
     - The common-mode sense follows a nonlinear common mode at large
       swing. A forced differential output near 1.0 V moved the output
       common mode by 27 mV in the second simulation.
     - moderate, because a node that swings past the limit leaves the
       cm_error row
     - The gm bench prints cm_swing_limit_v, the differential output at
       which the common-mode error reaches the 50 mV of the cm_error row, on
       both sides. The gm_cell notes give it as the cell's largest usable
       swing.
     - 1.080 V at tt, 1.172 V at ss_hot and 0.962 V at ff_cold (hand
       0.94 V, where the amplifier pairs steer fully). Built. The filter's
       node swing against it is not built (plan:node_swing).
   * - G6
     - annotate-3.2, params-2.2 and the extblock test of an empty result
       ignored the exit code, and tests/run.tcl passed a folder with no test
       file.
     - moderate, because a broken tool could pass its tests
     - The exit codes are asserted. tests/run.tcl fails on a missing folder,
       a folder with no test file and a run of no test, and ``make test``
       fails when the Python step runs no test.
     - sizer/tests/runner.test (runner-1.1 to runner-2.5) and the cases
       named. Built.
   * - G7
     - Cases were missing in sizes::is_number and check_device, the
       annotator, params.tcl, lay::mos_row and lay::join_trunks.
     - moderate, because five of the new cases found real errors
     - The cases were added. They found that a leading zero was read as an
       octal number, that a stray closing brace in a schematic passed the
       annotator, that two parameter names which ngspice reads as one were
       both written, and two places where lay::join_trunks left a via
       outside its metal or cut a trunk short. All five are mended, and the
       gm_cell layout is unchanged by the last two (an XOR of the GDS before
       and after is empty).
     - sizes-2.16 to sizes-3.1, annotate-1.6, annotate-2.4 to annotate-2.8,
       annotate-3.6 and annotate-3.7, params-2.6 to params-2.12, row-1 to
       row-6 and trunk-1 to trunk-10. Built.
   * - G8
     - .ci/run checked the versions of ngspice, xschem and Magic only, while
       the README said every tool. awk was used but not installed, and
       tcllib was installed but not used.
     - minor, because the machine image holds the tools
     - .ci/run also checks netgen, KLayout, signoff and the kit's folders,
       installs mawk and no longer installs tcllib. The README's Tools table
       says what is checked.
     - .ci/run. Built.
   * - G9
     - The bench decks and the annotated schematic did not say that they
       are generated, and the Makefile's ``benches`` loop went on after a
       failed copy.
     - minor
     - Each deck names ``make benches`` and its schematic on its second
       line, xschem/gm_cell.sch carries a text that the annotator writes its
       sizes, and the loop stops at the first failed copy.
     - The ``[[rebuilt]]`` entries of signoff/bpf.toml. Built.
   * - G10
     - Documents were cited by file name or number, limits were not called
       the specification's, and some figures named no run.
     - minor
     - Citations by title and section, limits as the specification's, and a
       command and commit for every figure of the documents.
     - The documents in doc/ and the README. Built.
   * - G11
     - The pending reasons of plan:tuning_array and plan:views said what was
       not so.
     - minor
     - Reworded. The array's rows go between the input pair and the
       common-mode amplifier, so the rows above move up. plan:views names the
       views of bpf.
     - signoff/pending. Built.
   * - G12
     - The trim missed the lossless point of two extracted cells in a
       resonator at every corner.
     - serious
     - Trim centred on 90° plus trim_lead_deg; bit 2 in whole fingers;
       strings stepped against it with the quad.
     - The reson rows and gm_step, met.

Review of the sign-off's cost and convergence
---------------------------------------------

These findings come from the CI run of commit c24fcb3 on a clean clone as a
new user would make it, and from counted ngspice runs of that commit's
decks. The figures of the covers come from ``signoff run signoff/bpf.toml``
at commit 9cb2476 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 38

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run, and its state
   * - S1
     - Every operating point of the gm and cmshare benches failed Newton and
       fell back to dynamic gmin stepping, even on the schematic netlists,
       and the tune bench ran about 20 minutes at ff_cold with its log full
       of gmin stepping.
     - serious, because a fallback hides a circuit that Newton cannot settle
       and costs most of the CI budget
     - Every bench starts Newton from the design's node voltages, which the
       sizer writes to sizes/bpf.tcl: the outputs, cmc, the bias cell's
       outputs, the quad's tails qa and qb, MP0's diode vbp and the DAC's
       inverters at the trim code (the trim bench sets its codes with
       alterparam and reset so that these follow). Without qa and qb the
       extracted cell took ten times the Newton steps.
     - The post script benches/newton.tcl on every bench, and the newton
       bench at codes 0, 49 and 127 with the own row newton_codes at 0 at
       every corner; benches/tests/newton.test with one bit of the bias
       cell on the kit's models (gmin stepping from a cold start, none from
       the design's voltages). Built. Not met in full: in the whole run at
       e718196 gmcm at tt and trim at ff_cold each printed one fallback to
       dynamic gmin stepping, and reruns of the same deck did not repeat
       it, so the other benches' counts stand in stretch rows, printed and
       gating nothing (the
       gm_cell notes, section Operating points and wire resistance).
   * - S2
     - The sources of an array pair whose tail was switched off were held
       only by leakage, and the gm and gmtone decks carried
       ``.options rshunt=1e15`` for them.
     - serious
     - The pull-ups MH2 to MH6 hold the tail node of each pair at vdd while
       its bit is off; no deck carries rshunt.
     - The newton rows of the gm, gmtone and tune benches at ff_cold, and
       DRC, LVS and extraction of the cell with the pull-ups. Built.
   * - S3
     - Sign-off had moved to capacitance only, because the benches with wire
       resistance ran 24 to 29 minutes a corner, against the specification's
       RC extraction.
     - serious
     - parasitics "rc"; [spice] options klu (ngspice's Sparse solver took
       0.42 s a Newton step on the gm deck of seven cells, KLU 15 to 30 times
       less) and itl1 1000 (some operating points need a few hundred steps).
       KLU has no noise analysis, so the gmnoise deck switches to Sparse.
     - The times of every bench with "c" and "rc" in the CI time record, and
       the whole run at 0b5788c. Built.
   * - S4
     - Benches ran more than their rows need: the tune bench 128 codes at
       every corner, the gm bench eight informational input common modes and
       two operating points more than its analyses, cmshare a second node of
       three cells that no row reads, cmloop 41 values of Ca, gmtone a second
       tone level for the IM3 slope, which no row reads.
     - minor
     - The tune bench measures eleven codes and builds the others, with the
       superposition error as the own rows superposition and
       superposition_mc (at most 0.1%) and the common mode of every code
       built the same way; gm keeps the operating point of its one ac
       analysis, and its swing, noise and input common-mode ends moved to
       the gmswing, gmnoise and gmcm decks; cmshare keeps the shared
       node; cmloop steps Ca by 0.5 pF and then 0.1 pF; gmtone keeps one
       tone level, and its cell at code 0 has a deck of its own, gmtone0,
       so that the fault halve_degeneration reruns one cell.
       The IM3 slope was 3.05 at tt in the last run that measured it
       (``signoff sim signoff/bpf.toml gmtone --corner tt`` on the working
       tree of this landing before the cut).
     - The benches' tests in benches/tests, among them a superposition error
       just past 0.1% on either side at codes 63 and 127 and both orders of
       the two codes; the CPU time of the whole sign-off in the CI time
       record. The cmshare and cmloop decks have no test of their own. Built.
   * - S5
     - ``.ci/run`` failed on a machine whose python3 is not ``$PYTHON_EXE``:
       with the module klayout 0.30.8 two EXTBlock tests read an empty
       region, because the region outlived its layout.
     - serious, for a fresh machine
     - The tests keep the layout on the test object, and ``.ci/run``
       prints and checks the version of the klayout module of
       ``$PYTHON_EXE``, or of python3 when it is unset.
     - layout/tests/extblock_test.py with klayout 0.30.8 and 0.30.12, and
       ``.ci/run`` on a clean clone with ``$PYTHON_EXE`` set and unset.
       Built.
   * - S6
     - With wire resistance the steps of the tuning array over mismatch
       missed their rows at the margins of 38ec38f: one sample stepped back
       by 0.063% at the code 63 to 64, and two stepped 1.51% and 1.515% (the
       whole sign-off run of the working tree just before commit 0b5788c,
       whose design files were those of c24fcb3 with the pull-ups).
     - serious
     - The tuning margins widen to 10% below the step (74 steps in the
       input pair) and three quarters of a step for the top bit, which the
       device stage meets with the same cell. gm_monotonic_mc is met; one
       sample still steps 1.508% at the low codes, and 12% leaves the cell
       no span.
     - The tunemc rows gm_step_mc and gm_monotonic_mc (0.177% to 0.489%).
       gm_step_mc was unmet at these margins; it is met since commit
       f6869ed drew bit 2 in whole fingers and stepped the strings against
       it (1.433% at most over the 30 samples in the whole run at that
       commit).
