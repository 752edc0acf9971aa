# gm_cell

gm_cell is the transconductor of the filter. Every transconductor of the filter (resonator halves, terminations and the input cell) is this cell, with the same bias, the same tuning code and the same trim code. The bias cell feeds it. The sizer sizes both cells from the kit's tables (the sizer notes, sections Device stage and Tuning array, trim and bias cell) and writes them to sizes/bpf.tcl. This page describes the cells as sized for the locked specification, their benches and their figures.

## The cell at 97.5 uS

The locked specification no longer gives gm_us: the sizer's search (the sizer notes, section Transconductance and tail) chose 97.5 uS and a tail of 120 uA at commit c14725c, the point of least supply current that meets the SFDR target on both sides of the band; the 100 uS of the cell before met it above the band only. The tail, the input pair and the loads are those of the 100 uS cell; the rest moved with Gm:

| device | 100 uS (commit 173ab07) | 97.5 uS (commit f6869ed) |
| --- | --- | --- |
| R1, R2 | rppd 1 um by 19.86 um | 1 um by 20.54 um |
| bit 0, bit 1 strings | six of 97.03 um, three of 94.22 um | seven of 84.85 um, three of 97.89 um |
| RAP2, RAP3, RAP4 to RAP6 | 93.38 um (two for bit 2), 93.38, 46.56, 23.14, 11.3 um | 96.56 um (two for bit 2), 96.56, 48.14, 23.93, 11.69 um |
| quad MQ1 to MQ4 | 4 um / 1 um | 16 um / 1 um, 2 fingers |
| trim DAC | 16 and 24 fixed units of 0.156 uA (iref over 64) | 14 and 68 fixed units of 0.078 uA (iref over 128), both even |
| vcm source of the bias cell | 32 fingers of the DAC unit | 64 fingers |
| design trim code | 13 (nearest 90° of one cell) | 13 (nearest the lossless resonator) |
| cell current at the nominal code (sizer) | 181.4 uA | 179.4 uA |
| current of 11 cells and the bias cell at the sizer's ss_hot code | 2.404 mA | 2.431 mA |
| area of gm_cell, of the bias cell (signoff) | 20,802 um², 25,992 um² | 21,963 um², 36,692 um² |

The quad and the DAC changed at commit 6b62c01, when the trim was centred on the lossless resonator (section Q and phase trim), and again at commit f6869ed, when the strings of bits 0 and 1 were sized with the quad's Gm against bit 2 (section Tuning array). The own rows of the whole `signoff run signoff/bpf.toml` at commit f6869ed (wire resistance, every code of the tune, tunemc, trim and reson benches solved to reltol 1e-6) are met at tt, ss_hot and ff_cold. The two faults of the cells (halved degeneration, swapped outputs) and the proof's own fault were caught. The span rows are read as parts of the design Gm (tune_low and tune_high of the specification), since the design Gm is the sizer's choice.

| row | limit | worst value (corner) | all values |
| --- | --- | --- | --- |
| gm_error | ±15% | 13.39% (ff_cold) | −12.26 to 13.39 |
| cm_error | ≤ 50 mV | 12.11 mV (ff_cold) | 1.62 to 12.11 |
| gm_phase | ±45° | −2.93° (ss_hot) | −2.93 to −2.33 |
| gm_cm_low, gm_cm_high | ±3% | −2.77% (ss_hot), 1.07% (tt) | −2.77 to −1.18, 0.99 to 1.07 |
| gm_iip3, gm_iip3_code0 | ≥ −3 dB | 0.26 dB, 0.51 dB (ff_cold) | 0.26 to 1.72, 0.51 to 2.10 |
| shared_cm_error | ≤ 50 mV | 14.70 mV (tt sample 1) | 30 samples from 0.24 |
| cm_peaking | ≤ 0.5 dB | 0.28 dB (ff_cold) | 0.22 to 0.28 |
| gm_code_min, gm_code_max | ≤ 0.69, ≥ 1.43 of the design Gm | 0.667 (ff_cold), 1.440 (ss_hot) | 0.515 to 0.667, 1.440 to 1.853 |
| gm_step, gm_monotonic | ≤ 1.5%, ≥ 0 | 1.451% (ss_hot), 0.443% (ff_cold) | 1.395 to 1.451 |
| cm_error_code | ≤ 50 mV | 18.95 mV (ff_cold) | 7.96 to 18.95 |
| superposition | ±0.1% | 0.014% (ss_hot) | |
| gm_code_min_mc, gm_code_max_mc | ≤ 0.69, ≥ 1.43 | 0.586, 1.613 (tt, 30 samples) | |
| gm_step_mc | ≤ 1.5% | 1.433% (sample 9) | 1.385 to 1.433 |
| gm_monotonic_mc, superposition_mc | ≥ 0, ±0.1% | 0.341%, 0.011% | |
| trim_step, trim_monotonic | ≤ 0.1°, ≥ 0 | 0.0820° (ff_cold), 0.0556° (ss_hot) | 0.067 to 0.082 |
| reson_lag_end, reson_lead_end | ≤ 0.5, ≥ 0 trim steps | −6.57 (ss_hot), 9.99 (ff_cold) | −21.01 to −6.57, 9.99 to 24.43 |
| reson_seam_lag, reson_seam_lead | ≤ 0.5, ≥ 0 trim steps | −9.40 (ss_hot), 1.79 (ff_cold) | −13.46 to −9.40, 1.79 to 9.04 |
| newton_codes | 0 | 0 | |

In that run the gm bench fell once to dynamic gmin stepping at each corner (the stretch row newton_gm), where the run of the same design files before it had counted none; open:operating_points in signoff/pending keeps it. The cell's input noise at 10 MHz is 22.2 nV/√Hz at tt (gmnoise), against 20.5 before the trim's quad was sized to centre the resonator (the run at 886f2ea), and the output resistance at the design code 567 kΩ at tt.

Before the tolerance of the step benches was tightened, the whole run at commit c14725c (the same cell) read gm_step 1.509% at ff_cold and trim_step 0.1015° at ff_cold. A deck of that run's trim bench at ff_cold showed every step near 0.07° but one of 0.1015° at code 12 to 13, and the same deck with reltol 1e-6, abstol 1e-15 and vntol 1e-9 read 0.069° there and 0.0764° at most; its tune deck read 1.472% in place of 1.509% at the code 3 to 4. The jumps came from operating points converged within the default reltol of 1e-3, not from the cell. The stretch rows phase_lag_max and phase_lag_min read 90.12° (ss_hot) and 89.07° (ff_cold) and stay open.

The sections below describe the cell as it was sized at 100 uS where they name an earlier commit.

## Circuit

The input pair M1 and M2 (sg13_hv_nmos) is degenerated by two matched rppd resistors R1 and R2, one from each source (sp, sn) to the tail node, and the tail MT sinks the current of both halves. The loads ML1 and ML2 (sg13_hv_pmos) are current sources whose gates form the node cmc.

The continuous-time common-mode feedback compares each output with the reference vcm in its own nMOS pair (MC1 and MC2 for outp, MC3 and MC4 for outn, with tails MCT1 and MCT2). The reference-side drains of both pairs meet at the diode MPC, which sets cmc, so the loads mirror MPC. The other drains meet at the matching diode MPX. cmc is a port, and the cells that drive one node of the filter have their cmc pins joined, so that one loop holds each node.

### Tuning array

The tuning code tune0 to tune6 (3.3 V logic, static) sets the transconductance in 127 steps. The input pair holds 74 steps of the code's least step, and the nominal code 49 adds the rest, so that the pair that the device stage sizes is the whole cell at that code.

The tuning and trim codes are static pins. They hold only at the temperature and supply at which they were selected, and the tuning script must select them again when either moves.

| bit | circuit | weight in steps |
| --- | --- | --- |
| 0, 1 | a string of six (bit 0) or three (bit 1) rppd segments across each degeneration resistor, from the source node through the switch MXP/MXN (gate tune0 or tune1) to the tail node | 1, 2 |
| 2 to 6 | a copy of the input pair (MAPk, MANk with RAPk, RANk) scaled by its weight, its tail MTAk behind the switch MSAk (gate tunek) | 4, 8, 16, 32, 64.75 |

The pairs of bits 2 to 6 share the outputs, the loads and the common-mode amplifier of the input pair. A pair that is off has no tail current, so it adds only the capacitance of its drains. Bits 0 and 1 switch resistance instead of a pair, because a degenerated pair of one or two steps needs 0.3 to 0.4 MΩ in each leg, and the capacitance of that much rppd raised the Gm of such a pair by 15% at 10 MHz in the first cut (a hand deck of the schematic, not kept). A string lowers the degeneration of the input pair by the conductance that adds one or two steps. The switch sits at the source end of its string, so that an open string leaves no capacitance on the source node. Bit 6 leads the sum of the others by three quarters of a step, so that mismatch must take away that much before the code 63 to 64 goes backwards. With half a step, as at commit 38ec38f, one of the 30 mismatch samples of the tunemc bench stepped back by 0.063% at that code once wire resistance was extracted (the whole sign-off run of the working tree before commit 0b5788c, the same design files but the margins); the input pair's share went from 72 to 74 steps in the same change, for the largest step over mismatch (1.515% then).

A pair whose tail is switched off would have its sources held only by leakage, which left the operating point to gmin stepping at ff_cold. A pMOS pull-up MHk (3.6 um / 0.5 um, gate tunek) therefore ties the tail node of each pair of bits 2 to 6 to vdd while the bit is off, so that the pair's sources sit at vdd and the pair is firmly off; while the bit is on, MHk is off. The pull-ups share the row of the loads.

Every pair that is on adds its tail current to the loads. The loads mirror MPC, whose current is the common-mode amplifier's share at code 0 (ML1 and ML2 carry 2.0 times that share for the input pair and the trim quad). Each bit 2 to 6 therefore also sinks its own share of the loads' current from cmc, through MFAk behind the switch MSFk, so that the amplifier stays at its balance at every code. Without that sink the common mode moved by 0.14 V at code 0 and 0.31 V at the highest code of a first cut (a hand deck, not kept).

### Q and phase trim

The trim follows the Rq/Cq lead of the DECT filter paper (section II), ported to CMOS with a bias current that moves the lead. CQ1 and CQ2 (cmim) differentiate the inputs onto the nodes gp and gn, which RQ1 and RQ2 (rppd) hold at vcm, so that ω RQ CQ is 0.2 at 10 MHz. gp and gn drive a quad: MQ1 and MQ2 into the outputs the way the input pair drives them, with their tail MQA on vqa, and MQ3 and MQ4 the other way round, with their tail MQB on vqb. The quad's current leads the input by nearly 90°, so its net transconductance, which the two tails set, moves the phase of Gm. The zero of the lead Gm (1 + s / ωz) lies at ωz = Gm / (RQ CQ Δg), which moves with the two tail currents. Because ω RQ (CQ + 2 Cgs) of the quad is not zero, a part of the quad's current is in phase with the input: a net lag of the quad also takes some in-phase Gm from every tuning code (section Q and phase trim below).

The 5-bit code qtrim0 to qtrim4 is applied to the bias cell, whose DAC steers a fixed total of 113 units of 0.078 uA (10 uA over 128) between the two tails: (14 + code) units on vqa and (68 + 31 − code) on vqb. Every cell copies these currents 1:1. The range is centred on the lag at which a resonator of two extracted cells is lossless, not on 90° of one cell into capacitors (section Q and phase trim below).

### Bias cell

| device | role |
| --- | --- |
| MR | diode of the reference: iref (10 uA, sunk) sets the gate voltage of every nMOS tail of every cell |
| MN1, MP0 | MN1, the twin of MR, copies the reference into the pMOS diode MP0 of 64 DAC units (vbp) |
| MPA, MPB, MU0 to MU4 | the DAC's pMOS sources, one finger of 0.5 um by 2 um a unit: 14 and 68 fixed units, 1 to 16 units for the bits |
| MSA0 to 4, MSB0 to 4, MIP0 to 4, MIN0 to 4 | the steering switches and their inverters (3.3 V logic) |
| MDA, MDB | the diodes that set vqa and vqb |
| MPV, RVB1 to RVB9, CV | vcm: 32 units into a string of nine equal rppd segments (350 kΩ), decoupled by CV (1 pF) |

vcm is the output common-mode reference of every cell and, because a node of the filter feeds the next cell directly, also the input common mode. It is designed as 1.75 V at tt and follows the sheet resistance of rppd: it falls at ff_cold, where the cell's Gm is highest and a lower input common mode takes some of it back, and rises at ss_hot. Every DAC source and the reference diodes are drawn in fingers of one width with their copies in gm_cell (MR and MN1 one finger of 4 um, MDA and MDB two fingers of 1 um like MQA and MQB), because in a first layout MR drawn as four 1 um fingers put vbn 13 mV low and every tail of the cell 8% short, and a DAC of single fingers of 0.5 to 8 um stepped the lag by 0.10° at bit 0 and by only 0.026° at the code 15 to 16.

## Ports

| port | direction | description |
| --- | --- | --- |
| inp, inn | input | differential input, common mode 1.4 V to 2.3 V |
| outp, outn | output | differential output current; outp rises with inp |
| vbn | input | gate voltage of the nMOS tails, from the bias cell's iref |
| vqa, vqb | input | gate voltages of the trim quad's tails, from the bias cell |
| vcm | input | output common-mode reference, from the bias cell |
| cmc | inout | load gate node, joined between the cells that share an output node |
| tune0 to tune6 | input | tuning code, 3.3 V logic |
| vdd, vss | supply | 3.0 V to 3.6 V, and ground (substrate) |

| bias port | direction | description |
| --- | --- | --- |
| iref | inout | 10 uA reference current, sunk; the tails' gate voltage |
| vqa, vqb | output | gate voltages of the trim quad's tails |
| vcm | output | common-mode reference |
| qtrim0 to qtrim4 | input | trim code, 3.3 V logic |
| vdd, vss | supply | as gm_cell |

The transconductance Gm is defined by the short-circuit output current, Gm = (i(outp) − i(outn)) / 2 per volt of differential input.

The input common-mode range is 1.4 V to 2.3 V. It holds the bias cell's vcm at every corner (1.65 V at ff_cold to 1.98 V at ss_hot in the sign-off run below) with margin. Over it Gm stays within 3% of its value at vcm, which the own rows gm_cm_low and gm_cm_high hold at both ends and every corner. Below about 1.25 V the tail runs out of headroom, and above about 2.5 V at ss_hot the pair leaves saturation.

## Sizes

The sizes below are those of `make size` at commit 0b5788c, whose tuning margins (10% below the step, three quarters of a step for the top bit) are wider than at 38ec38f, as the section Tuning array below tells. Widths are totals over the fingers.

| device | size | role |
| --- | --- | --- |
| M1, M2 | 55.23 um / 1 um, 18 fingers | input pair, 74 of the 123 steps of the nominal code |
| R1, R2 | rppd 1 um by 19.86 um | its degeneration |
| MT | 28.88 um / 2 um, 18 fingers | its tail, 72.2 uA |
| RXP0A to D, RXN0A to D | rppd 0.5 um by 145.5 um, four in series a side | bit 0 |
| RXP1A, B, RXN1A, B | rppd 0.5 um by 141.45 um, two in series a side | bit 1 |
| MXP0, MXN0, MXP1, MXN1 | 4 um / 0.5 um | their switches |
| MAPk, MANk | 2.99 um / 1 um per finger, 1, 2, 4, 8, 16 fingers for bits 2 to 6 | the array's pairs |
| RAPk, RANk | rppd 0.5 um by 93.38 um (two in series for bit 2), 93.38, 46.56, 23.14, 11.3 um | their degeneration |
| MTAk | 1.56 um / 2 um per finger, as the pairs | their tails, 3.9 uA for bit 2 to 63.2 uA for bit 6 |
| MSAk | 0.5 to 6.5 um / 0.5 um | their switches |
| MHk | 3.6 um / 0.5 um (sg13_hv_pmos), added at commit 0b5788c | pull-ups of their tail nodes to vdd while the bit is off |
| MFAk, MSFk | 0.5 um / 2.65 um to 6.07 um / 2 um, switches 0.5 um / 0.5 um | the feedforward sinks on cmc |
| ML1, ML2 | 10.8 um / 1 um, 2 fingers | loads on cmc |
| MPC, MPX | 5.19 um / 1 um | diodes of the common-mode amplifier |
| MC1 to MC4 | 2.85 um / 2 um | common-mode amplifier pairs |
| MCT1, MCT2 | 8 um / 2 um | their tails, 20 uA each |
| CQ1, CQ2 | cmim 7 um by 7 um | lead capacitors |
| RQ1, RQ2 | rppd 0.5 um by 82.75 um | lead resistors to vcm |
| MQ1 to MQ4 | 4 um / 1 um | the quad |
| MQA, MQB | 2 um / 2 um, 2 fingers | its tails |

The cell draws 181.4 uA at the nominal code by the sizer's model. The input pair and the array carry 120 uA at that code, the common-mode amplifier 40 uA, the quad 11.1 uA, and the feedforward sinks of bits 4 and 5 the rest. The sizer took a tail of 12 units rather than the 14 of the cell before the array, because the feedforward and the quad add about 10% to every cell, and 14 units would draw 2.63 mA at the ss_hot code.

## Tuning array

The tune bench measures Gm at codes 0 and 127, at the ten codes that set one bit alone (with bits 0 and 1 together) and at code 63, at each corner, and builds every other code from the ten in complex Gm, each higher bit adding what it adds alone; the common mode of every code is built the same way from the operating points of the same analyses. Codes 63 and 127, built and measured, give the superposition error of the own rows superposition and superposition_mc (at most 0.1%, so that a step of two built codes is off by at most 0.2 points, under half of the least step). The tunemc bench does the same over 30 mismatch samples at tt. Up to commit c24fcb3 the tune bench measured all 128 codes at each corner. The figures of the table below come from the whole `signoff run signoff/bpf.toml` at commit f6869ed, on the netlists that signoff extracts with wire resistance and capacitance (parasitics "rc"), and the predictions from `make size` at the same commit.

| figure | limit | tt, predicted | tt | ss_hot, predicted | ss_hot | ff_cold, predicted | ff_cold | tt, 30 samples |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gm at code 0, gm_code_min_us (uS) | at most 67.3 | 57.81 | 56.86 | 50.94 | 50.19 | 65.98 | 65.07 | 56.36 to 57.09 |
| Gm at code 127, gm_code_max_us (uS) | at least 139.4 | 158.96 | 158.4 | 140.60 | 140.4 | 180.91 | 180.7 | 157.2 to 159.3 |
| largest step, gm_step_max_pct (%) | at most 1.5 | 1.364 | 1.395 | 1.369 | 1.451 | 1.365 | 1.408 | 1.385 to 1.433 |
| least step, gm_step_min_pct (%) | at least 0 | 0.497 | 0.499 | 0.494 | 0.498 | 0.500 | 0.443 | 0.341 to 0.504 |
| superposition error, superposition_pct (%) | −0.1 to 0.1 | | 0.007 | | 0.014 | | 0.002 | 0.003 to 0.011 |
| largest common-mode error over the codes, cm_error_code_mv (mV) | at most 50 | | 11.8 | | 8.0 | | 18.9 | |
| how far the built common mode lies from codes 63 and 127 as measured, cm_superposition_mv (mV) | | | 3.2 | | 7.0 | | 2.5 | |
| rout at code 0 and code 127 (kΩ) | | | 808, 379 | | 828, 280 | | 694, 347 | |

The largest step lies at the code 3 to 4, where the strings of bits 0 and 1 hand over to the pair of bit 2, and 2% (tt) to 6% (ss_hot) above the sizer's, which counts the capacitance of the rppd and 15 fF of wiring on every source node but not the wire resistance, which takes 1.5% from code 0 at tt. Three things set that handover, as decks of the tune bench with the real and imaginary Gm of every code printed showed at commit 26be288, where the step read 0.912 uS against 0.792 uS at tt. Bit 2, one finger a side, was drawn as two halves of 1.50 um for its common centroid, narrower than every other finger of the array, and read 1.6% strong; it is now drawn A B in whole fingers. The strings lead the pair (bit 0's step by about 36°) while the quad's net lag turns Gm about 6° the other way at code 0, so a string adds less to |Gm| than to its real part, and the sizer now sizes the strings with the quad's Gm. And the strings now step by a quarter of bit 2's |Gm|, not by the input pair's over N (the sizer notes, section Tuning array, trim and bias cell). The margin at code 0 at ff_cold is 2.2 uS (3.3%). A switched-off pair leaves the common mode within the cm_error row at every code (18.9 mV at worst), and the output resistance falls with the code, because the loads carry the array's current: 379 kΩ at code 127 at tt, against 808 kΩ at code 0.

## Q and phase trim

The trim bench loads one cell with the replica's capacitors, drawn as whole cmim units of the filter (19 units of 33.18 fF of Ca on each output and 38 of Cb across, from the replica's 0.619 pF and 1.247 pF), finds by bisection the tuning code whose integrator gain at 10 MHz is nearest 1, and at that code sweeps the 32 trim codes. The figures come from the whole `signoff run signoff/bpf.toml` at commit f6869ed, the predictions from `make size` at the same commit.

| figure | tt, predicted | tt | ss_hot, predicted | ss_hot | ff_cold, predicted | ff_cold |
| --- | --- | --- | --- | --- | --- | --- |
| tuning code that tunes the cell to the capacitors | | 63 | | 93 | | 35 |
| lag at the code that lags most, lag_max_deg (deg) | 92.52 | 91.74 | 92.61 | 91.50 | 92.84 | 92.23 |
| lag at the code that lags least, lag_min_deg (deg) | 90.19 | 89.72 | 90.43 | 89.64 | 90.36 | 90.02 |
| largest step, trim_step_max_deg (deg) | 0.083 | 0.073 | 0.075 | 0.067 | 0.091 | 0.082 |
| least step (deg) | 0.071 | 0.060 | 0.065 | 0.056 | 0.070 | 0.064 |
| code nearest 90°, qtrim_code_90 | 31 | 26 | 31 | 25 | 31 | 31 |

Every step is a rise of 0.056° to 0.082°, so the own rows trim_step and trim_monotonic are met at every corner, with 18% to spare at ff_cold. One cell into capacitors reaches 91° at every corner (the stretch row phase_lag_max) and 89° at none (phase_lag_min), because the range is centred on the lag at which a resonator of two cells is lossless, not on one cell's 90°.

A resonator differs from one cell into capacitors in two ways. The capacitance from each cell's inputs to its outputs (the input devices' gate-drain overlap and the wiring between the input and output nets) adds a lag to one cell driven from an ideal source, but in a resonator the same capacitance also couples the next node back, and a network of capacitors dissipates nothing, so that lag does not make the resonator lossless. And the next cell's input, through the Rq/Cq lead, loads each node with a conductance. The sizer's model of one cell leaves out part of the extracted cell's lead as well (the trim bench lags 0.3° to 1.4° less than predicted), so the trim is centred on 90° plus trim_lead_deg, a lead measured on the resonator (the sizer notes, section Tuning array, trim and bias cell, step 5).

The reson bench puts two extracted cells in anti-parallel (x1 from node 1 to node 2, x3 back with its inputs crossed) on the replica's capacitors at each node, with one bias cell, and drives node 1 with 1 nA of differential AC current. It finds the tuning code by bisection on the sign of node 1's susceptance at the replica's frequency (9.966 MHz) at the design trim code, and at that code reads the resonator's loss 1/Q = 2 G / (f0 dB/df) of node 1's admittance, where the susceptance rises through zero (a sweep of 201 points from 6 to 16 MHz), at trim codes 0 and 31. It does the same at tuning codes 63 and 64, where every lower bit hands over to the top one: the array's small bits lead more than bit 6, so the lossless trim code jumps by about 18 codes between them. Each loss is given in mean trim steps of its code, (1/Q at 31 − 1/Q at 0) / 31. The own rows reson_lag_end and reson_seam_lag hold the loss at the end that lags most to at most half a step, reson_lead_end and reson_seam_lead the loss at the other end to at least zero.

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| tuning code of the resonator | 78 | 111 | 49 |
| 1/Q at trim code 0, loss_trim0 | −0.0397 | −0.0120 | −0.0442 |
| 1/Q at trim code 31, loss_trim31 | 0.0213 | 0.0446 | 0.0210 |
| lossless trim code, lossless_code (sizer's prediction) | 20.2 (13) | 6.6 (15) | 21.0 (16) |
| lagging end, lag_end_steps | −20.19 | −6.57 | −21.01 |
| leading end, lead_end_steps | 10.81 | 24.43 | 9.99 |
| codes 63 and 64, seam_lag_steps, seam_lead_steps | −13.46, 3.27 | −9.40, 9.04 | −13.08, 1.79 |

The seam at code 64 at ff_cold leaves the least margin, 1.79 steps (1.85 with the 6/0.5 um quad of commit 6ce98ce). On the cell of commit 50e4c49, whose range was centred on one cell's 90°, the same resonator was lossy at every trim code at every corner (1/Q at trim code 0 of 0.0092 at tt, 0.0188 at ss_hot and 0.0239 at ff_cold, in uncommitted decks of this bench's circuit on the extracted cells of that commit, with the tuning code found by the same bisection).

The crossings of the ranges were run outside CI with `signoff sim` of the reson, trim and tune benches on a configuration of their corners (not committed), on the design files of commit f6869ed. Every reson row holds:

| crossing | tuning code | lossless trim code | lagging end, leading end | seam, lagging and leading end | gm_step (%) | trim_step (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| slow, 3.0 V, −40 °C, wcs passives | 97 | 19.9 | −19.88, 11.12 | −13.29, 5.83 | 1.468 | 91.2, a broken point |
| fast, 3.6 V, 85 °C, bcs passives | 60 | 22.1 | −22.09, 8.91 | −12.50, 1.15 | 1.570, missed | 0.062 |
| fast, 3.0 V, 85 °C, bcs passives | 60 | 20.4 | −20.43, 10.57 | −10.85, 2.75 | 1.572, missed | 0.061 |
| slow, 3.0 V, 85 °C, bcs passives | 64 | 27.5 | −27.50, 3.50 | −10.15, 3.50 | 1.602, missed | 0.058 |
| fast, 3.6 V, −40 °C, wcs passives | 93 | 19.3 | −19.28, 11.72 | −16.11, 3.24 | 1.485 | 0.094 |

At the slow, cold, low-supply crossing 13 operating points of the reson and trim benches and 7 of the tune bench fell to gmin stepping; the trim bench's step of 91.2° there is one such point, not a property of the cell, and the reson figures of that row stand on such points too. gm_step misses at the three crossings with 85 °C and bcs passives, where rppd is least and the array's steps are largest against code 0; plan:corner_crossings in signoff/pending keeps both.

## Current

By the sizer's model, whose node capacitance leaves out the cells' own, 11 cells and the bias cell draw 2.431 mA at its ss_hot code (80), 97% of the specification's 2.5 mA; a cell at the nominal code draws 179.4 uA (`make size` at commit f6869ed). The filter's own codes are higher (the reson bench's resonator of two cells on the replica's capacitors tunes to code 78 at tt against the sizer's 50), and its current is not known until it is built (bpf:spec:idd).

## Own rows

| row | figure | limit | where |
| --- | --- | --- | --- |
| gm_error | gm.gm_err_pct | −15% to +15% | every corner |
| cm_error | gm.cm_error_mv | at most 50 mV | every corner |
| gm_phase | gmphase.gm_phase_deg | −45° to +45° | every corner |
| gm_cm_low, gm_cm_high | gm.gm_cm_low_pct, gm.gm_cm_high_pct | −3% to +3% | every corner |
| gm_iip3 | gmtone.iip3_margin_db | at least −3 dB | every corner |
| gm_iip3_code0 | gmtone.iip3_code0_margin_db | at least −3 dB | every corner |
| shared_cm_error | cmshare.shared_cm_error_mv | at most 50 mV | tt, 30 mismatch samples |
| cm_peaking | cmloop.cm_peak_db | at most 0.5 dB | every corner |
| gm_code_min, gm_code_max | tune.gm_code_min_ratio, tune.gm_code_max_ratio | at most 0.69, at least 1.43 of the design Gm | every corner |
| gm_step, gm_monotonic | tune.gm_step_max_pct, tune.gm_step_min_pct | at most 1.5%, at least 0 | every corner |
| cm_error_code | tune.cm_error_code_mv | at most 50 mV | every corner |
| gm_code_min_mc, gm_code_max_mc, gm_step_mc, gm_monotonic_mc | tunemc | as above | tt, 30 mismatch samples |
| trim_step, trim_monotonic | trim.trim_step_max_deg, trim.trim_step_min_deg | at most 0.1°, at least 0 | every corner |
| reson_lag_end, reson_lead_end | reson.lag_end_steps, reson.lead_end_steps | at most 0.5, at least 0 trim steps | every corner |
| reson_seam_lag, reson_seam_lead | reson.seam_lag_steps, reson.seam_lead_steps | at most 0.5, at least 0 trim steps | every corner |

The locked specification adds the stretch rows phase_lag_max and phase_lag_min on the trim bench. The table below comes from the whole `signoff run signoff/bpf.toml` at commit 85699b6, on the compact layouts of both cells with wire resistance, in which every own row was met (gm_step_mc missed by 0.008 points in the run at commit 9618b9f, with the one-row bias cell); the tuning and trim tables above are those of the run at commit f6869ed.

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| Gm at 10 MHz at the nominal code, gm_us (uS) | 99.57 | 88.43 | 113.33 |
| error against 100 uS (%) | −0.43 | −11.57 | 13.33 |
| phase of Gm (deg) | −1.03 | −1.11 | −0.96 |
| integrator phase error at trim code 13, phase_error_deg (deg) | −0.08 | −0.08 | 0.12 |
| rout_diff_kohm (kΩ) | 563 | 520 | 498 |
| rout_cm_kohm (kΩ) | 9.45 | 10.91 | 8.19 |
| cm_swing_limit_v (V, differential, gmswing) | 1.112 | 1.105 | 0.865 |
| vn_nv at 10 MHz (nV/√Hz, gmnoise) | 20.51 | 23.72 | 17.07 |
| cell supply current idd_ua (uA) | 182.9 | 181.5 | 185.5 |
| output common-mode error cm_error_mv (mV) | 3.5 | 2.3 | 10.4 |
| vcm from the bias cell (V) | 1.812 | 1.985 | 1.648 |
| Gm at 1.4 V and 2.3 V of input common mode against Gm at vcm (%, gmcm) | −1.75, +1.34 | −2.68, +0.80 | −0.98, +1.06 |
| IIP3 at 50 mV a tone, iip3_dbv (dBV) | 7.41 | 8.10 | 6.85 |
| its margin over the sizer's 6.48 dBV (dB) | 0.92 | 1.61 | 0.37 |
| IIP3 with every array pair off, margin (dB, gmtone0) | 1.07 | 1.74 | 0.52 |
| peaking of the common-mode loop with 0.62 pF of Ca (dB) | 0.19 | 0.17 | 0.21 |

gm_error holds at ff_cold with 1.7 points to spare. The Gm of the cell at one fixed code spreads from −11.6% to +13.3% over the corners, against −12.7% to +11.1% for the cell before the array. In the layout run before the vcm string (commit d150efd, vcm a fixed part of the supply) it was +16.05% at ff_cold: the string lowers vcm, and with it the input common mode, by 0.26 V there. With wire resistance Gm at tt reads 99.55 uS and its phase −0.96°, against 100.77 uS and −0.88° with capacitance alone (−1.2%; the gm bench of the same commit under `signoff sim` with parasitics "c", as in the CI time record). The IM3 slope is no longer run; it was 3.04 to 3.06 in the run at 38ec38f and 3.05 at tt with wire resistance in a `signoff sim` of the gmtone bench before its second tone level was dropped. The sizer's device stage found no pair within the current budget whose predicted spread stays inside 13%.

vcm lies 3.5% above its design value at tt, because MN1 sits at 2.4 V of drain against MR's 0.9 V. The DAC unit is high by the same share.

## Benches

Each cell of a bench has its own 10 uA into iref, and the input common mode follows the bias cell's vcm through an ideal voltage-controlled source, as the next cell's input follows a node of the filter. Every cell has its own bias cell, except the three cells of cmshare, which share one as the cells of a node of the filter do.

| bench | cells | figures |
| --- | --- | --- |
| gm | x1 into 1 uF at each output, x2 into 1.59 pF, x3 and x4 with 1 A into the outputs | one ac analysis a decade from 1 kHz to 10 MHz, with the operating point that it keeps: Gm and its phase, the phase error, rout, the supply current and the common-mode error |
| gmcm | one cell into 1 uF at each output | Gm with the input common mode at vcm, 1.4 V and 2.3 V, one ac analysis each |
| gmswing | one cell with its outputs forced apart | the swing limit, from a sweep in 0.1 V steps and one in 0.01 V steps over the tenth where the error first reaches 50 mV |
| gmnoise | one cell driven from one input, 1 pF across its outputs | vn_nv, on the Sparse solver, as KLU has no noise analysis |
| gmphase | one cell at the nominal code | gm_us and gm_phase_deg, the same as the gm bench's, on a deck that the fault swap_outputs reruns in seconds |
| gmtone, gmtone0 | two tones at 9.8 and 10.2 MHz of 50 mV each, at the nominal code (gmtone) and with every tuning pin low (gmtone0), on decks of their own so that the fault halve_degeneration reruns the first alone | IIP3 and its margin |
| tune | one cell, eleven codes | Gm of codes 0 and 127, the steps of every code built from the ten codes that set one bit alone (with bits 0 and 1 together, none and all), the superposition error at codes 63 and 127, the common mode of every code built in the same way from the operating points of the same analyses, and rout at codes 0 and 127 |
| tunemc | as tune, without the common mode and rout, over 30 mismatch samples | as tune |
| trim | one cell on the replica's capacitors | the lags and steps of the trim (section Q and phase trim) |
| reson | two cells in anti-parallel on the replica's capacitors, one bias cell | 1/Q at both ends of the trim at the tuning code that it finds and at codes 63 and 64 (section Q and phase trim) |
| cmshare | three cells on one node with their load gates joined, over 30 mismatch samples | shared_cm_error_mv |
| cmloop | one cell on the common capacitance Ca | cm_peak_db, and the least Ca that keeps the peaking within 0.5 dB, from 0.5 pF steps and 0.1 pF steps above the largest 0.5 pF step that peaks more |
| newton | one cell at codes 0, the design code and 127 | the count of operating points that Newton did not reach alone |

Every bench runs benches/newton.tcl after it, which counts in the run's log the operating points that fell back to gmin stepping, source stepping or the transient op, and prints the count as newton_fallbacks. The own row newton_codes holds the count of the newton bench at 0 at every corner; the counts of the other benches stand in stretch rows newton_BENCH, which are printed and gate nothing, for the reason at the end of the next section. The benches' tests (benches/tests) run every committed deck except cmshare and cmloop in ngspice around stand-in cells of ideal sources and check every figure against hand values, a step of 1.6% and a step that goes backwards in the tune and tunemc benches, a superposition error just past 0.1% on either side at code 63 and at code 127, a trim step just past 0.1° and one backwards, a resonator loss just past half a step at the lagging end and just below zero at the leading end (the resonator's 1/Q against a hand solution of two stand-in cells), both orders wherever a bench picks a largest or least value, and a missing parameter or value. The cmshare and cmloop decks have no test of their own.

### Operating points and wire resistance

Sign-off extracts wire resistance and capacitance (parasitics "rc" in signoff/bpf.toml): the full cell's extracted netlist holds 2239 resistors and the bias cell's 1145. Before this landing every operating point of the gm and cmshare benches failed Newton and fell back to dynamic gmin stepping, even on the schematic netlists, and the rc benches ran 8 to over 30 minutes a corner. Three causes were found with counted runs:

- Newton's start. ngspice starts Newton from zero, and the PSP model of the kit limits no step. From there the tails of the trim quad (qa, qb), the diode node of the DAC (vbp), the DAC's inverters and the outputs of the common-mode loop took Newton hundreds of steps or never settled. Every bench now sets nodesets from the design's node voltages, which the sizer writes to sizes/bpf.tcl from its tables at tt: every output at vcm, cmc a diode below vdd, qa and qb a gate-source voltage of the quad below vcm, vbn, vqa, vqb and vbp at their diodes, the DAC's unit sources du0 to du4 a gate-source voltage of their switch above 0 V (read from a pMOS table with the source 2 V below the body), and the inverters of the DAC at the levels of the trim code (the trim bench sets its codes with alterparam and reset, so that these follow the code). On gmphase's deck at code 0 with wire resistance and nodesets at the solved voltages of every named node, leaving out those of qa and qb took the operating point from 23 Newton steps to 213, and the design's nodesets of this landing take it in 25 (ngspice on the deck and netlist of a `signoff sim signoff/bpf.toml gmphase --corner tt` of the working tree before commit 0b5788c, counted with rusage).
- Floating sources. A pair of the array whose tail is switched off had its sources held only by leakage; the pull-ups MHk now hold them at vdd, and no deck carries rshunt.
- The solver. With wire resistance, ngspice's default Sparse solver took 0.42 s a Newton step on the gm deck of seven cells, and KLU 15 to 30 times less in the same runs (the gm deck of commit c24fcb3 on a copy of that commit), so [spice] options sets klu. Some operating points still need a few hundred Newton steps (358 for every operating point of the tune bench at ff_cold, from the nodesets at their tt values, in the deck of the whole run at commit 0b5788c), so itl1 is 1000 in place of 100.

The count is chaotic near the limit: in one mismatch sample of cmshare the bias cell alone fell to gmin stepping from the design's vbn of 0.9216 V, and reached its point in a few dozen steps from 0.917 or 0.921 V. It is not even repeatable: in the whole sign-off run at commit e718196 the trim bench at ff_cold fell to dynamic gmin stepping at trim code 8, and gmcm at tt at its low end, while two reruns of that trim run's own deck and netlist (run.sp and cells.spice of the run folder, with signoff's .spiceinit) reached every point by Newton alone; an earlier run of the same trim deck fell back at code 27 instead. Signoff's pending list needs a row to fail in every run, so only the newton bench, which reached its three points directly at every corner in each whole run of this landing, carries a row. In the whole run at commit e718196 every other bench printed 0, except gmcm at tt (1) and trim at ff_cold (1); dynamic gmin stepping ends on the operating point that Newton would reach (the trim's steps moved by at most 0.002° between such runs), so no figure is lost, but the cause of the scatter is not found.

Part of the scatter comes from the extraction itself: two runs of signoff's resistance extraction script on one GDS of gm_cell (magic's extresist, in two folders under /tmp) gave netlists that differ in the numbering of the subnodes of a net, so each run hands ngspice another node order. With the compact layout the newton bench fell to gmin stepping at code 0 at ff_cold; a copy of its deck reached the point in 109 Newton steps once the pair's sources and tail, the tails and diode of the common-mode amplifier (c1, c2, cmx) or the ends and joints of the shunt strings had nodesets; every bench now sets the first two groups and the ends of the shunt strings. The newton, tune and trim benches set their tuning codes with alterparam and reset, so that the array's nodesets follow the code on the pins, and gmcm sets its input common mode the same way, so that the nodesets of the sources, the tail and the array follow it. The joints of the rppd strings carry labels in the layout, so that the extracted netlist names them. In the whole run at commit 6b62c01 the gm bench at ff_cold failed Newton, gmin stepping and source stepping and ran past signoff's 30 minutes on one extraction, while the run before it on another extraction of the same tree reached the point alone. The DAC's unit sources du0 to du4, which no resistor reaches and whose switch that is on works near threshold, had no nodeset; a copy of that deck with them reached its point by Newton alone, and in the whole run at commit 6ce98ce every bench counted no fallback at any corner or sample.

## Hand figures of the cell before the array

The benches' methods were held against hand calculations on the cell before the tuning array and the trim (the single degenerated pair of 93.6 um with 3228 Ω, 180 uA), whose figures are kept below as they were run. The gm, gmtone and tune decks measure the new cell with the same lines.

The hand figures use the device figures of the gm_op bench, an operating point of the schematic netlist (`signoff sim signoff/hand.toml gm_op --schematic` at commit 8229066, whose design files are those of 2f7572e). At tt it gives for the pair device gm = 925.2 uS, gmb = 198.9 uS, gds = 9.53 uS and Cgs = 184.4 fF at 69.3 uA, for a load gm = 223.4 uS and gds = 0.512 uS, for MPC gm = 64.6 uS, and for an amplifier device gm = 51.4 uS at 9.78 uA.

- Gm. With R = 3228 Ω, (gm + gmb) R = 3.63 and Gm = gm / (2 (1 + (gm + gmb) R)) = 99.93 uS.
- Phase of Gm. The current of the pair's Cgs flows into the source node and never reaches the drain, so the degeneration turns it into a lag of ωCgs (gm + gmb)(1 + gmb R) R / (gm (1 + (gm + gmb) R)) = 0.92° at 10 MHz.
- Output resistance. The degeneration lowers the pair's output conductance to gds / (1 + (gm + gmb) R + gds R) = 2.04 uS. With the load's 0.51 uS, each output sees 2.56 uS, or 391 kΩ, so the differential output resistance is 782 kΩ.
- Integrator phase error. Into the node capacitance Gm / (2π f0) = 1.59 pF (differential), the integrator's DC gain is Gm × Rdiff = 78. Its finite gain gives a lead of atan(1/78) = 0.73°, and the lag of Gm itself (1.07° at tt, from the bench) is larger, so the net error is a lag of about 0.34°.
- Common-mode output resistance. Each load moves by (223.3 / 64.6) × 51.4 uS = 178 uS per volt of output common mode, so 1 A into each output moves the common mode by 1 / 180 uS = 5.55 kΩ, counting the 2.6 uS of the outputs.
- Common-mode swing. The loop holds only while both amplifier pairs still steer. A pair carries all of its tail current at √2 × 2 ID / gm_c = √2 × 0.38 V = 0.54 V of input, so the loop opens at a differential output near 1.08 V. Beyond that the output common mode is set by the open-loop balance of the loads and the pair, and it falls.
- Common-mode error. A 3% mismatch between the tail and the mirrored load current (2 uA) moves the output common mode by 2 uA / 180 uS = 11 mV, the hand bound on the systematic error.

The figures below come from the whole `signoff run signoff/bpf.toml` at commit 2f7572e, the gm bench on the netlist that signoff extracts from the layout with wire resistance and capacitance (parasitics "rc"). The sign-off run of CI simulates the same bench and judges the rows.

| figure | hand | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| Gm at 10 MHz (uS) | 99.93 | 98.20 | 87.33 | 111.13 |
| error against 100 uS (%) | −0.1 | −1.80 | −12.67 | 11.13 |
| phase of Gm at 10 MHz (deg) | −0.92 | −1.07 | −1.13 | −1.03 |
| differential output resistance rout_diff_kohm (kΩ) | 782 | 790 | 799 | 714 |
| common-mode output resistance rout_cm_kohm (kΩ) | 5.55 | 5.74 | 6.64 | 4.96 |
| integrator phase error phase_error_deg, positive for a lead (deg) | −0.34 | −0.37 | −0.43 | −0.25 |
| common-mode swing limit cm_swing_limit_v (V, differential) | 1.08 | 1.065 | 1.150 | 0.941 |
| cell supply current (uA) | 180 | 177.2 | 177.6 | 176.3 |
| output common-mode error (mV) | below 11 | 5.32 | 6.25 | 5.13 |
| tail node (V) | | 0.605 | 0.562 | 0.650 |
| cmc (V) | | 2.050 | 1.683 | 2.422 |

The hand transconductance lies 1.8% above the simulated one at tt, and the supply current 1.6% above. Most of the difference in Gm is the wiring between the sources of the pair and the resistors, which adds to R. For the hand first cut, whose pair and resistors were laid out the same way, capacitance alone (parasitics "c") gave 99.76 uS at tt against 98.24 uS with wire resistance (`signoff sim` at commit 6841532 with signoff/bpf.toml copied to build/bpf_c.toml with `parasitics = "c"`). The spread over corners (−12.7% to +11.1%) stays inside the own row of ±15%, with 2.3 points of margin at ss_hot, where rppd is at its upper corner and the transistors are slow and hot.

The output resistance and the phase error agree with the hand figures within 1% and 0.03° at tt. The phase of Gm is 0.15° more of a lag than the hand figure, as it was for the hand first cut, whose schematic netlist gave nearly the lag of its extracted layout, so the rest lies in the devices and not in the wiring. The net integrator error is a lag at every corner, so the cell by itself raises the Q of its resonator rather than lowering it. At 0.25° to 0.43° it is larger than the 0.19° that the specification's gain row allows (finding O3 of the design review of the architecture), and the Q and phase trim of the full transconductor must take it out at every corner and sample. The sizer predicts 0.28° to 0.41° and keeps it within half the trim's range of ±1°. An earlier version of these notes gave an output resistance near 0.5 MΩ, a DC gain near 50 and a net lead of 1.2° for the hand first cut. Those figures took the single-ended resistance of one output for the differential one and left out the lag of Gm, and they are withdrawn.

The output common-mode error is 5 to 6 mV now, against 0.3 mV for the hand first cut. The short loads copy MPC less exactly at their larger overdrive, and the lower loop transconductance turns the same current error into a larger voltage. It stays a tenth of the cm_error row's 50 mV.

The common-mode swing limit is the differential output at which the output common mode leaves vcm by 50 mV, the limit of the cm_error row. The bench finds it on both sides of zero and prints the smaller. The hand figure lies within 1% at tt. The least figure of that cell, 0.94 V at ff_cold, was its largest usable differential output swing; the full cell's is 0.87 V at ff_cold (table of the own rows). The filter's largest node swing at the SFDR point must stay below it, which is checked once the filter exists (plan:node_swing). The sizer's signal at the SFDR point, 0.173 V a side at ss_hot, is 0.35 V differential.

### IIP3 and noise by hand

The IIP3 follows from the Taylor coefficients of the pair device's drain current in its gate voltage, i = g1 v + g2 v² + g3 v³. The gm_op bench holds a copy of M1, sized from build/params/bpf.param, at M1's operating point and steps its gate by 5 mV either side at a reltol of 1e-7. At tt it gives g1 = 925.3 uS (against gm = 925.2 uS), g2 = 3945 uA/V² and g3 = 3568 uA/V³ (`signoff sim signoff/hand.toml gm_op --schematic` at commit 8229066). With T = (gm + gmb) R = 3.629 the first-order term of the pair is b1 = g1 / (1 + T) = 199.9 uS.

In the pair the tail current source carries no even-order current, so the second-order current of a half cannot flow through R. It moves the tail node instead, which leaves b3 = (g3 − 2 g2² / gm) / (1 + T)^4 = −65.5 uA/V³. The pair then reaches A_IIP3 = √(16/3 |b1 / b3|) = 4.03 V peak a tone, or 9.11 dBV rms. A half with its resistor returned to AC ground would instead have b3 = (g3 (1 + T) − 2 g2² R') / (1 + T)^5 with R' = T / gm, which gives 4.63 V or 10.31 dBV, and the square-law estimate √(32/3) Vov (1 + T)^1.5 with Vov = 2 ID / gm = 0.150 V gives 4.87 V or 10.74 dBV. For the hand first cut the pair form matched the gm bench on the schematic netlist to 0.01 dB (8.92 against 8.93 dBV at tt, `signoff sim signoff/bpf.toml gm --schematic` at commit 6f017f9), and the sizer uses it. For the sized cell the transient of that run stops at its first steps on the schematic netlist ("timestep too small" at 22 ps at tt, `signoff sim signoff/bpf.toml gm --schematic --corner tt` at commit 8229066), while it runs at every corner on the extracted netlist. The extracted cell reads 0.14 dB above the hand figure, as the first cut did, because its wiring adds to R.

The noise referred to the differential input is NEF × 8kT / Gm with NEF = Gm (R (1 + gmb / gm)² + γ / gm) + γ_L gm_L / (4 Gm). With γ = γ_L = 1 the three terms are 0.476 (degeneration), 0.108 (pair) and 0.559 (loads), so NEF = 1.143 and the density at 27 °C is 19.47 nV/√Hz. The sizer takes γ from the tables (about 0.75 for the pair and 0.96 for the loads at tt) and predicts 1.121. The shorter loads, at a larger gm for their current than those of the hand first cut (223 uS against 198 uS), make the loads the largest term.


## Layout

layout/gm_cell.tcl draws gm_cell from the kit's Magic device generators with the sizes of sizes/bpf.tcl. From bottom to top: the tail row (MQA, MCT1, MT, MCT2, MQB between dummies, on the substrate ring), the array's tails with their switches in two rows no wider than the tail row, the row of feedforward sinks with the switches of bits 0 and 1, the input pair in common centroid (A B B A) with dummies, the rows of the array's pairs and the trim quad (each bit A B B A, bit 2, of one finger a side, A B in whole fingers, the quad MQ1 MQ2 MQ3 MQ4 | MQ4 MQ3 MQ2 MQ1) no wider than the input pair's row, the common-mode amplifier, and the loads with their n-well tap. CQ1 and CQ2 lie over the right end of the switch rows: their plates are on metal5 and above, clear of the rows' metal, and the nets beneath them are static. Every nMOS row sits on its own substrate tie strip, which keeps every nMOS within the 20 um of a tie that the kit's LU.b rule allows. Nets between rows run on metal4 trunks in channels beside the rows. Left of the rows the sources' trunks lie in two mirrored groups, the P half's and the N half's, with the tail's trunk between them and the quad's gates gp and gn at the outer ends, so that no trunk of one half runs beside one of the other: a coupling between two nets that swing apart loads each of them twice. Beside each other, gp and gn had coupled by 18.3 fF and sap2 and san2 by 8.0 fF; in the groups they couple by 6.3 and 1.8 fF (sums of the extracted capacitors, capacitance-only extraction, at commit 26be288 and on the working tree after it).

The rppd strings form one resistor block left of the trunks, of stripes of one width side by side with a dummy stripe at each side, tied to the ring. Each string is cut into segments no longer than the block holds (string_max_um, 100 um, which the sizer writes to sizes/bpf.tcl), and lay::fold of layout/lib.tcl turns it at alternate ends, so that an even count ends at the bottom and an odd one at the top; a segment longer than the block is refused with its name. The series joints are metal1 between neighbouring heads and carry a label of the joint's net (xp0_1 and so on), so that the extracted netlist names them. Each group of stripes, one a bit with P mirrored by N, sits with its near heads level with its sources' strap in the rows, but never so high that its stripes reach above the rows (a group taller than the rows starts on the ring), and reaches its trunks on metal5.

The table compares the layout before the compact one (the whole `signoff run signoff/bpf.toml` at commit 9cb2476, whose GDS is that of commit e843f50) with this one (the whole run at commit 85699b6). The wiring capacitance of a net is the sum of every extracted capacitor with one end on it, from the netlist with wire resistance that signoff extracts (layout/netcap.tcl on build/signoff/bpf/netlists/gm_cell.spice, the one before from the same run on a worktree at commit e843f50).

| figure | before | after |
| --- | --- | --- |
| gm_cell bounding box (um) | 160.6 x 195.2 | 143.8 x 143.6 |
| gm_cell area, signoff's gm_cell.area_um2 (um²) | 31546 | 20802 |
| bias cell area, bias.area_um2 (um²) | 25992 | 25992 (5849 in the runs at 85699b6 and c086001) |
| wiring on sp, sn (fF) | 22.9, 25.1 | 21.8, 23.8 |
| wiring on sap2, san2 (fF) | 7.8, 8.0 | 17.1, 16.0 |
| wiring on sap3, san3 (fF) | 9.1, 8.7 | 19.6, 23.5 |
| wiring on sap4 to san6 (fF) | 9.7 to 14.4 | 9.3 to 13.9 |
| wiring on xp0, xn0, xp1, xn1 (fF) | 8.9 to 9.4 | 9.2 to 10.6 |
| Gm at tt, gm_us (uS) | 99.55 | 99.57 |
| phase of Gm at tt (deg) | −0.96 | −1.03 |
| integrator phase error at tt, phase_error_deg (deg) | −0.02 | −0.08 |
| largest step over mismatch, gm_step_mc (%) | 1.508 | 1.508 in the run at 9618b9f, 1.498 in the run at 85699b6 |

gm_cell misses the 12,000 um² that its compact layout was aimed at. The rows are mostly channels: every row carries its tracks beneath it at 0.75 um pitch (2.25 um for the sources' tracks, against their coupling), and the 46 trunks beside the rows take 37 um of the width, as much as the resistor block and more than the widest row of devices. A layout at that target would need the trunks moved over the rows and the channels shared between rows, which this generator does not do. The strings of bits 2 and 3 (93 um segments) no longer reach up to their sources' straps, because their groups stop at the top of the rows, so their sources carry 8 to 15 fF more wiring than before, above the 15 fF that the sizer's trim model counts on each source node. The phase of Gm at tt moved by 0.07°, and the trim's largest lag at tt now lies 0.32° below the sizer's (a listed miss of the proof). The largest step over mismatch stays 0.008 points over its limit in mismatch sample 16 (the run at commit 9618b9f, with the one-row bias cell); the run at 85699b6, with the compact bias cell, read 1.498%, because another netlist changes the order of ngspice's mismatch draws.

layout/bias.tcl draws the bias cell: the pMOS sources of the DAC and MPV in one row of 0.5 um unit fingers, each device halved about the row's centre so that all share one centroid, the switches and inverters in their own rows, MR and MN1 and the diodes MDA and MDB (A B B A) in nMOS rows, the vcm string as nine equal stripes with a dummy at each end, and CV. Its source row of 121 fingers sets its width and leaves about 150 um by 45 um empty beneath it.

A compact bias cell of 102.4 x 56.3 um (5849 um², clean in DRC, LVS and extraction) was drawn at commit 984e9d4: the sources in seven rows, each row below the middle the row above it turned about the array's centre, the string under them and CV over the logic. It stood in the whole runs at commits 85699b6 and c086001 and was taken out again, because in the second of them the gm bench's operating point failed Newton, gmin stepping, source stepping and the transient op at all three corners, so that gm_error had no value. On that run's netlists a deck of one gm_cell and one bias cell at the design code fell to gmin stepping with the compact bias cell and reached its point in 25 Newton steps with the bias cell of commit e843f50 put in its place, while the newton bench's deck of the same two cells reached it alone; the compact cell's extraction holds 321 wire resistors over 100 kΩ (250 on vdd, from the n-well under its seven source rows) against 61 in the one-row cell. Its layout waits until the operating points of the benches no longer depend on the extraction's node order.

Both cells are clean in DRC, LVS and extraction with wire resistance in the run at commit 85699b6. Magic writes rppd without the EXTBlock layer, so layout/extblock.py adds it to the GDS, 0.18 um round the resistor's poly, and joins it across gaps narrower than its least space.
