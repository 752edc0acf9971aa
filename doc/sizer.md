# Sizer

The sizer turns the filter's specification, specs/bpf.tcl, into the element values of an equal-section coupled-resonator Butterworth band-pass, sizes every transistor and resistor of gm_cell from the kit's gm/ID tables, draws the capacitors as arrays of cmim units, and predicts every row of the locked table and the figures of gm_cell at each corner.

## Running

`make size` runs `tclsh sizer/size.tcl specs/bpf.tcl`. The sizer prints one line a stage and a table of the predictions at each corner, writes the gm_cell, bias, bpf and replica sections of sizes/bpf.tcl, keeps any other section as its text stands, and writes build/sizer/predictions.tcl. `make annotate` then carries the device sizes into xschem/gm_cell.sch and xschem/bias.sch, and the layout generator reads them from sizes/bpf.tcl.

| option | default | meaning |
| --- | --- | --- |
| `--sizes PATH` | sizes/bpf.tcl | sizes file whose other sections are kept |
| `--out PATH` | the `--sizes` path | where the updated sizes file is written |
| `--predictions PATH` | build/sizer/predictions.tcl | the predicted figures, one dict a corner |

`make views` writes the same sizes to build/sizer/bpf.tcl, and a `[[rebuilt]]` entry of signoff/bpf.toml holds the committed file equal to it. A fault that patches sizes/bpf.tcl is rebuilt with `make annotate netlist layout`, never with `make size`.

The cmim capacitance per area and the rppd sheet resistance at the typ, bcs and wcs corners, and the temperature coefficients of rppd, are read from the kit's ngspice models under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models` (parameters cap_carea, rsh_rppd, tc1 and tc2). So are the end resistance of rppd (rzspec of the rppd subcircuit, one end being rzspec/w), its width delta (the number added to w in its weff) and the perimeter capacitance of cmim (CJSW of cmim_core). A missing or unreadable parameter stops the run.

A specification with a missing or unknown key, a value that is not a plain decimal number, or a value out of range is refused with a message that names the key. The run then exits with status 1 and writes nothing. The same holds for a supply current limit (idd_max_ma) below what the cells draw at the worst corner's code, for a filter whose input divider would need a ratio above 1, for a capacitor that no cmim unit draws within cap_error, and for a cell that the device stage cannot size. The last message names the device, the corner where it applies and the largest tail that was tried.

A run of the locked specification solves the nodal model at 5954 frequency points, a number fixed by the grid and step counts below: the search of Gm (section Transconductance and tail) solves the filter once more, at a reference Gm. Two runs of `tclsh sizer/size.tcl` at commit 6ce98ce on this machine with nothing else running took 36.5 and 41.9 s for the locked specification (72 device-stage evaluations of the search), against 11.3 to 16.2 s at commit 5e172bf, before the trim tried every DAC unit from iref over 256 up and mean fixed units up to 48. At 5e172bf the runs took, 7.6 s and 15.4 s for the copies of spec_2m.tcl and spec_10m7.tcl without gm_us, and 2.9 s for spec_2m.tcl with its gm_us, the reading of the two tables included; times of one run vary by about half from run to run here. The times of those other specifications were not taken again at 6ce98ce. Two runs at commit f6869ed, which sizes the array and the trim twice (section Tuning array, trim and bias cell), took 20.9 and 20.7 s for the locked specification with nothing else running, on the machine of that session; the other specifications were not timed there. That is far over the 2 s that the architecture's Budgets section allows a sizer run, and is a listed miss of that budget. In a profiled run of 12.3 s at commit 5e172bf the trim's search took 7.3 s (10,514 evaluations of the trim over the three whole cells that reached it, its mean fixed units being tried in steps of one) and the device stage 2.1 s for its 72 evaluations, whose operating points are kept by table, bias point and size (devices::point), which halved its time.

## Specification

specs/bpf.tcl is a Tcl dict. Lines that start with `#` are comments.

| key | unit | range | meaning |
| --- | --- | --- | --- |
| f0_mhz | MHz | 1 to 100 | centre frequency |
| bw_mhz | MHz | above 0, narrower than f0, Q = f0/bw from 2 to 50 | -3 dB bandwidth |
| order | | even, 4 to 12 | band-pass order, twice the number of resonators |
| vdd_v | V | above 0, at most 3.6 | supply, for the power figure |
| idd_max_ma | mA | above 0, at most 100, at least the current drawn | supply current limit of bpf |
| tone_offset_mhz | MHz | above bw/2, below f0/2 | Δf of the two-tone test (f1 = f0 ± Δf, f2 = f0 ± 2Δf) |
| sfdr_min_db | dB | above 0, at most 120 | SFDR target |
| sfdr_margin_db | dB | 0 to 20 | margin asked for over the target at the worst corner |
| gm_us | uS | 1 to 10000, optional | design transconductance of every cell; without it the sizer chooses Gm and the tail (section Transconductance and tail), as the locked specification asks |
| iref_ua | uA | above 0, at most 1000 | reference current of the bias, the unit of every nMOS current source (4 um by 2 um) |
| cmfb_units | | 1 to 100 | tail of each common-mode amplifier pair, in units |
| vcm_v | V | above 0, below vdd_v | output common mode, also the input common mode of the next cell |
| sense_l_um | um | 0.5 to 4, a length of the tables | length of the common-mode amplifier |
| r_w_um | um | 0.5 to 10 | width of the degeneration rppd |
| loop_min | | 0 to 20 | least loop gain (gm + gmb) R of the degenerated pair |
| phase_max_deg | deg | above 0, at most 10 | most phase error of the cell as an integrator at f0, either sign |
| headroom_v | V | 0 to 1 | least vds above vdsat of every device at the SFDR point's signal |
| ca_margin | | 1 to 10 | common capacitance drawn over what the common-mode loop needs |
| cap_error | | above 0, at most 0.2 | most error of a capacitor drawn as whole cmim units |
| bias_ua | uA | 0 to 10000 | most current of the bias cell |
| divider_share | | 0.05 to 0.9 | part of each end termination carried by its rppd string |
| tune_bits | | 2 to 10 | bits of the tuning code |
| tune_low, tune_high | | below 1, above 1 | the Gm that the lowest code must stay under and the highest code must reach, as parts of gm_us, at every corner |
| tune_step_pct | % | above 0, at most 20 | largest step of Gm between neighbouring codes |
| tune_margin | | 0 to below 1 | part of tune_step_pct that the input pair's share leaves free |
| msb_margin_lsb | | 0 to 4 | steps by which the top bit leads the sum of the others |
| array_r_w_um | um | 0.5 to 10 | width of the rppd of the tuning array, the trim and the bias cell |
| trim_bits | | 2 to 8 | bits of the trim code |
| trim_lag_deg | deg | above 0, at most 10 | lag and lead about the lossless resonator's lag (90° plus trim_lead_deg) that the trim must reach at every corner |
| trim_lead_deg | deg | −5 to 5 | lead of a resonator of two extracted cells at its own tuning code beyond the model of one cell at the code that tunes it alone; the trim is centred on 90° plus this |
| trim_step_deg | deg | above 0, at most 1 | largest step of the lag between neighbouring trim codes |
| trim_margin | | 0 to below 1 | part of trim_step_deg that the sized trim leaves free |
| trim_gm_pct | % | above 0, at most 10 | most change of Gm over the trim's range |
| trim_x | | above 0, at most 1 | ω RQ CQ of the lead network at f0 |
| trim_cq_um | um | 2 to 30 | side of CQ |
| vcm_ua | uA | above 0, at most 100 | current of the vcm string |
| vcm_cap_pf | pF | 0 to 10 | decoupling of vcm |
| corners | | must hold tt | per corner: res and cap (typ, bcs or wcs), temp_c (-55 to 150 C) and vdd_v (above vcm_v, at most 3.6 V) |

The corner entries follow the locked corners. bias_ua bounds the bias cell's own current, which the sizer computes and refuses above it. The device stage reads its tables at the corners' names, so a corner of the specification must be one of the tables' corners.

## Synthesis

The low-pass prototype is the Butterworth g_k = 2 sin((2k - 1)π / 2n), with n the number of resonators. The narrow-band transform to a coupled-resonator band-pass of quality factor Q = f0/bw gives the coupling coefficients k = 1 / (Q √(g_i g_i+1)) and the external Q of the end resonators, Qe = g1 Q. For the locked filter g = 0.7654, 1.8478, 1.8478, 0.7654, k12 = k34 = 0.08409, k23 = 0.05412 and Qe = 7.654. The figures of this section come from `make size` at commit 2f7572e, and the table below is what that run wrote to sizes/bpf.tcl.

Every node carries the same differential capacitance C0 = gm / 2πf_res (equal sections). A coupling capacitor k C0 adds to both nodes that it joins, so each resonator keeps C0 less its couplings. The couplings add a susceptance that grows with frequency, so a filter with its resonators at f0 is centred above f0 (edges 9.5419 and 10.5519 MHz, centre 10.0342 MHz). The sizer therefore sets the resonators at f0² / 10.0342 MHz = 9.9659 MHz, which is the frequency that the shared tuning script must find on the replica.

An end termination must load its node with gm/Qe. It is a gm_cell that senses the node through an rppd string across the node, and the string also loads the node. The string carries the part divider_share of gm/Qe and the cell the rest, so the tap ratio is (1 - divider_share)/Qe. The input cell is driven through a divider of the same string resistance, with the ratio that gives 0 dB at the centre in the nodal model (0.2613, equal to 2/Qe to five digits).

Each node capacitance is split into Ca, a capacitor from each side to ground, and Cb, a capacitor across, with Cb + Ca/2 equal to the node's differential capacitance. The rule is that Ca is the common capacitance of one cell, which the device stage sizes, times the number of cells whose outputs drive the node, because the cells of a node join their cmc pins and their common-mode loops add. Node 1 carries the input cell, the source termination and the return cell of resonator 1, the last node its termination and its return cell, and every other node one cell. A coupling is drawn as two capacitors of twice the differential value, outp to outp and outn to outn.

| value (sizes/bpf.tcl) | locked filter |
| --- | --- |
| resonators, C0 | 9.9659 MHz, 1.5970 pF |
| Ca, Cb of node 1 | 2.4068 pF, 0.2593 pF |
| Ca, Cb of nodes 2 and 3 | 0.8023 pF, 0.9751 pF |
| Ca, Cb of node 4 | 1.6046 pF, 0.6604 pF |
| Ca, Cb of the inner nodes 1b to 4b | 0.8023 pF, 1.1959 pF |
| C12 = C34, C23 (each of the pair) | 0.2686 pF, 0.1729 pF |
| termination string, tap ratio | 382.7 kΩ across the node, 0.10453 (Ra 171.3 kΩ, Rb 20.0 kΩ a side) |
| input divider ratio | 0.26131 (Ra 141.3 kΩ, Rb 50.0 kΩ a side) |
| cmim drawn | 26.72 pF, 17816 um² without dummies and perimeter |
| cmim unit | 2.95 um square, 13.53 fF; 1268 units and 732 dummies, every capacitor within 1.72% |

## Nodal model

The model is the sized filter with ideal transconductors, capacitors and the divider strings as conductances, solved in Tcl at each frequency (sizer/nodal.tcl). Its nodes are the main node and the inner node of every resonator and the taps of both terminations. From the output voltage it gives the passband maximum and both -3 dB edges (a grid of 201 points over f0 ± 2 bw, then 40 halvings), the centre as their geometric mean, the gain at the centre and the attenuation at f0 ± 3 MHz. From the voltage of node 1 it gives fZL and fZH, where node 1 returns to its value at the centre: node 1 peaks near each band edge and ripples about its centre value inside the band, so the search walks outward in steps of bw/25, takes the greatest value, and bisects the first step beyond it where node 1 falls below its centre value.

Noise is the output noise of every source integrated by Simpson's rule on 41 points. A cell adds 8kT NEF gm at its output (its input-referred 8kT NEF/gm), and a conductance 4kTG. One transposed solve a point gives the transfer from every source.

The model leaves out the cells' phase error, output resistance and parasitic capacitances, the pole of each divider tap with the cell's input capacitance, the steps of the tuning code and mismatch. sizer/tests/spice.test runs the same ideal circuit in ngspice and holds the model's gain, both edges, the attenuation on both sides, node 1 at fZL and fZH and the noise in 1 MHz to within 0.001 dB (noise 0.01 dB).

## Predictions

The noise power PN follows equation 2 of "Realization of a 10 MHz integrated bipolar DECT band-pass filter", section III, with the noise of the terminations and the input cell counted: the model's ratio of all sources to the resonator cells alone, over the bandwidth, is added to equation 2 in dB. noise_1mhz_uv is PN carried to a window of 1 MHz at the centre by the model's own ratio of the two windows (no change when bw is 1 MHz). The SFDR above the band is equation 4 at f1 = f0 + Δf with the model's fZH, and below the band equation 3 at f1 = f0 - Δf with fZL, both with the IIP3 that the device stage predicts for the corner. The IP3 - PN that equation 4 needs for sfdr_min_db is printed beside the design's.

At each corner the tuning code scales every cell by the factor that brings gm/C back to its design value, (cap corner factor) × gm_us / corner gm_us. The rppd strings of the terminations do not follow the code. They follow only the sheet resistance and temperature of rppd, so their share of the termination conductance is off by 1 / (resistance factor × cap factor) at a corner, and the model is solved again with that error. The noise is taken at the corner's temperature, with the device stage's noise excess factor of that corner, and so is the IIP3. The supply current at a corner is that of 2n + 3 cells at the corner's code and the bias cell (section Tuning array, trim and bias cell, step 8).

## Transconductance and tail

Without gm_us in the specification, sizer/search.tcl chooses the transconductance and the tail current of a cell before the sizer goes on as for a given gm_us. The rule: of the points that meet sfdr_min_db plus sfdr_margin_db at the worst corner on both sides of the band (equations 3 and 4) within idd_max_ma, the one of least supply current, and of equal currents the one of least capacitor area. IP3 - PN grows as I0² (1 + gm R) / (gm NEF) (the architecture's Sizer section): at one tail a smaller Gm buys SFDR until the device stage runs out of headroom, common capacitance or phase, and more tail buys SFDR at every Gm.

The filter stage is solved once, at a reference Gm of 100 uS: every admittance of the model scales with Gm, so the filter's shape, fZL, fZH and the noise of the terminations are those of any Gm. The model's noise of the cells at NEF 1 and that of the strings are kept apart, so that PN at a point is equation 2 at its Gm, temperature and NEF plus 10 log (cells + strings / NEF) over the resonators' share. The search then works in three steps.

1. Tails. The even unit counts of the reference whose filter current, 2n + 3 cells at the largest cmim factor's code and the bias allowance, stays within idd_max_ma are tried upward. At each, the least Gm that the device stage accepts is found by bisection on a log scale, five halvings between the loop-gain bound (the pair at its least overdrive with loop_min, where no larger Gm can be had) and an eighth of it. A refusal of the loop gain lowers the upper end, every other refusal (headroom, common capacitance, phase) raises the lower end. Each point is sized again at the signal of its own SFDR point when its devices lack the headroom for it, as a run with gm_us does. The first tail whose least Gm meets the target is taken: each two units of tail add more current to the filter than any choice of Gm at one tail moves it. The tails are walked one by one, not bisected, because the device stage's headroom does not grow with the tail everywhere (the copy of spec_2m.tcl without gm_us meets the target at 2 units, and at 4 to 8 units the device stage refused every Gm that the bisection tried).
2. The greatest Gm of that tail that still meets the target, by five more halvings up to the loop-gain bound.
3. The whole cell (tuning array, trim, bias cell and the filter's current at every corner's code, as size::cell sizes it) at five values of Gm from the first to the second, evenly on a log scale. Its strings refuse the smaller Gm (bit 0 would need more than 26 segments at 73.5 uS and 12 units) and its trim refuses some values in between, so the whole cell is the judge. Of the accepted points the least current wins, of equal currents the least capacitor area (search::pick); when none is accepted the next tail up is tried.

Every device-stage evaluation counts, a whole-cell check as one, and the count is printed on the stage line `size: search`. The search stops at search::limit (96) evaluations. When no point meets the target, or the count runs out, the run is refused: it exits 1, writes nothing, and names the best SFDR of the points tried with its Gm, tail and current, the tail that the target would need by IP3 - PN growing as the tail squared (1.5 times the SFDR short, in dB), and the whole cells that were refused with their reasons.

The chosen points (`tclsh sizer/size.tcl` at commit 9bc4410; the two copies of tests/cases without their gm_us line, in a scratch folder):

| specification | chosen Gm, tail | evaluations | SFDR above, below (dB, worst corner) | current at the worst code (mA) | cmim without dummies (um²) |
| --- | --- | --- | --- | --- | --- |
| specs/bpf.tcl (at commit f6869ed) | 97.5 uS, 120 uA | 72 | 48.03, 47.02 (ss_hot) | 2.431 | 15,580 |
| spec_2m.tcl without gm_us | 41.5 uS, 20 uA | 19 | 49.15, 49.97 (ss_hot) | 0.609 | 11,752 |
| spec_10m7.tcl without gm_us | 53.0 uS, 40 uA | 44 | 51.22, 50.41 (tt) | 1.008 | 5,690 |

For the locked specification the whole cells at 12 units and 67 and 73.5 uS were refused by their strings and the one at 88.5 uS by its trim; of the two accepted, 80.5 uS drew 2.351 mA and 97.5 uS 2.348 mA at commit 9bc4410, which won; at commit 6ce98ce the search again took 97.5 uS, at 2.384 mA with the trim centred on the resonator, and at commit f6869ed, at 2.431 mA with the strings sized with the quad and a 16/1 um quad (against 2.404 mA at the 100 uS of the cell before, whose SFDR below the band, 46.86 dB at ss_hot, misses the 47 dB that the target asks on both sides). At 10 units the device stage meets the target from 63 to 70.5 uS, and every whole cell there is refused by the string of bit 0. The currents of the accepted points at one tail differ only by the trim's quad and DAC (a few uA a cell), so the choice among them is sensitive to the search's grid: with four halvings in place of five the same rule chose 86 uS. The two specifications of tests/cases keep their gm_us, so that `make specs` lays out the cells of a given Gm; without it both meet the target at 2 and 4 units with SFDR to spare, at 24% and 17% of their budgets (the whole cells of spec_10m7.tcl at 2 units were refused).

The tests (sizer/tests/search.test) use stand-ins for the whole-cell check (every point accepted at a current of the tail, every point refused, and an answer that is neither) so that the search's own steps are judged: the choice between equal currents in both orders and between unequal ones in both orders, a garbled or missing figure, the loop-gain bound by hand from the tables, the search's SFDR against the filter stage solved again at the point's own Gm (a second calculation, within 1e-6 dB), the worst corner and side in both orders, a budget that just holds the least tail meeting the target and one 1 uA below it (refused, naming the best figure), the count just at and just past its bound, and a given gm_us kept without a search. At orders 4, 8 and 12 the most that the search can spend falls with the order (14, 8 and 5 tails fit the budget), but the count of one run follows the tail where the target is met: 29, 52 and 41 evaluations with every whole cell accepted. That order 8 counts more than order 4 is a listed miss, since the count of a search should not grow with the order; search-4.4 pins it.

## Design point

The search chooses 97.5 uS and a tail of 120 uA for the locked specification (`make size` at commit 9bc4410). At ss_hot the sizer predicts IP3 - PN 73.92 dB against the 71.38 dB needed for 45 dB above the band plus the 2 dB margin, 2.54 dB to spare, and an SFDR of 48.03 dB above the band and 47.02 dB below it. By the sizer's model, whose node capacitance leaves out the cells' own, 11 cells and the bias cell draw 2.348 mA at its ss_hot code (78), 2.384 mA once the trim was centred on the resonator (commit 6b62c01), and 2.431 mA at its ss_hot code (80) since commit f6869ed; the filter's own codes are higher, and its current is not known until it is built. The full transconductor at 100 uS before it (`make size` at commit 38ec38f) predicted 47.91 and 46.90 dB at ss_hot and 2.410 mA: it met the target above the band only, which is all that the sizer checked then.

The rest of this section is the design point of the cell before the array. The table is the output of `make size` at commit 2f7572e, for the locked specification with gm_cell as the device stage sizes it (100 uS, a tail of 140 uA, 180 uA a cell).

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| tuning code (Gm factor) | 1.000 | 1.240 | 0.793 |
| f0_mhz | 10.000 | 10.000 | 9.999 |
| bw_mhz | 1.007 | 1.020 | 0.989 |
| gain_db | 0.00 | 0.32 | -0.43 |
| atten_low_db | 78.0 | 78.3 | 77.6 |
| atten_high_db | 51.2 | 51.4 | 50.8 |
| fZL, fZH (MHz) | 8.797, 11.370 | 8.787, 11.38 | 8.809, 11.35 |
| IIP3 of gm_cell (dBV) | 9.21 | 10.12 | 8.31 |
| NEF of gm_cell | 1.121 | 1.131 | 1.118 |
| PN by equation 2 alone (dB) | -68.28 | -67.47 | -69.39 |
| terminations and input (dB) | 2.04 | 2.21 | 1.86 |
| PN (dB) | -66.24 | -65.26 | -67.52 |
| noise_1mhz_uv | 487.7 | 545.8 | 420.5 |
| IP3 - PN (dB) | 75.44 | 75.37 | 75.84 |
| IP3 - PN needed for 45 dB (dB) | 69.27 | 69.38 | 69.14 |
| sfdr_db (equation 4, f1 = 12 MHz) | 49.12 | 49.00 | 49.47 |
| sfdr_low_db (equation 3, f1 = 8 MHz) | 48.11 | 47.99 | 48.47 |
| signal at the SFDR point, a side (V) | 0.154 | 0.173 | 0.133 |
| idd_ma | 2.040 | 2.409 | 1.721 |

The worst corner is ss_hot. There IP3 - PN is 75.37 dB against 71.38 dB for 45 dB plus the stated margin of 2 dB, so the design has 3.99 dB to spare, and the predicted SFDR is 49.0 dB above the band and 48.0 dB below it. The supply current is largest at the ss_hot code, 2.409 mA against the specification's supply current of 2.5 mA. That margin rests on the allowance of 60 uA for the bias cell and on the tuning array drawing current in proportion to its code.

### Predicted and simulated gm_cell

The sizer's figures of gm_cell at tt (`make size` at commit 2f7572e) beside the gm bench on the extracted cell (the whole `signoff run signoff/bpf.toml` at commit 2f7572e, as doc/proof/figures.csv records it, which `make proof` holds within 10% and 3 dB at every corner):

| figure | predicted | simulated | distance |
| --- | --- | --- | --- |
| Gm at 10 MHz (uS) | 99.99 | 98.20 | +1.8% |
| IIP3 at 50 mV a tone (dBV) | 9.21 | 9.25 | -0.04 dB |
| NEF against 8kT / Gm | 1.121 | 1.161 | -3.4% |
| differential output resistance (kΩ) | 763 | 790 | -3.4% |
| cell current (uA) | 180 | 177.2 | +1.6% |

At ss_hot and ff_cold the distances are +1.6% and +2.2% for Gm, -0.02 and -0.04 dB for the IIP3, -3.3% and -3.7% for NEF, +2.8% and -3.7% for the output resistance, and +1.4% and +2.1% for the current. The Gm lies high by the wiring between the pair's sources and the resistors, which the model leaves out. The model's common-mode loop, against the cmloop bench of the same run, has gloop 184, 160 and 211 uS against 174, 151 and 202 uS, and the cmc pole at 86, 77 and 98 MHz against 83, 74 and 95 MHz. It asks for 0.61, 0.59 and 0.62 pF where the bench finds 0.5, 0.5 and 0.6 pF enough for 0.5 dB of peaking, and the cell draws 0.80 pF, at which the bench sees no peaking.

### Design point with the simulated cell

`tclsh sizer/size.tcl --measured doc/proof/figures.csv specs/bpf.tcl` (at commit 8229066 with the figures of the run at 2f7572e) runs the filter stage with the simulated Gm, NEF and IIP3 of every corner instead of the predicted ones, and writes no sizes. At ss_hot IP3 - PN is then 75.28 dB against 71.38 dB, 3.91 dB to spare, and the predicted SFDR is 48.94 dB above the band and 47.93 dB below it, 3.94 dB and 2.93 dB over the 45 dB of the sfdr row. The lower simulated Gm asks for a higher code, so the supply current at the ss_hot code rises to 2.440 mA. These are still predictions of the filter from figures of one cell. Equation 3, below the band, is the tighter side.

Equation 2 is pessimistic against the model. Over the band the model's own total noise is 377.3 uV at tt in 1 MHz, 2.23 dB below the 487.7 uV that equation 2 and the model's excess give together. The sizer keeps equation 2, as the paper's SFDR model (section III) does, so its SFDR predictions may lie up to about 1.5 dB (two thirds of 2.23 dB) below what an ideal filter would show.

### Divider share

A larger share of the termination in the rppd string lowers the noise of the terminations but lets the gain and bandwidth move at the corners, where the string does not follow the tuning code. The figures come from `tclsh sizer/size.tcl --out FILE --predictions FILE SPEC` at commit 32ff827, with the hand first cut of gm_cell and its quoted IIP3 of +8.4 dBV, on copies of that commit's specs/bpf.tcl that differ only in divider_share. The terminations' noise and the corner gain do not depend on the cell's sizes.

| divider_share | 0.1 | 0.2 | 0.3 |
| --- | --- | --- | --- |
| terminations and input at tt (dB) | 3.16 | 2.06 | 1.63 |
| gain at ss_hot, ff_cold (dB) | 0.16, -0.21 | 0.32, -0.43 | 0.47, -0.64 |
| bandwidth at ss_hot, ff_cold (MHz) | 1.013, 0.998 | 1.020, 0.989 | 1.027, 0.981 |
| sfdr_db at ss_hot | 47.17 | 47.91 | 48.19 |
| string across the node | 765 kΩ | 383 kΩ | 255 kΩ |

The paper reports 3.5 dB for its terminations (section II), near the share of 0.1. The specification takes 0.2, which keeps the corner gain within ±0.5 dB, a third of the gain row, and gains 0.7 dB of SFDR over 0.1.

## Device tables

models/sg13_hv_nmos.tbl and models/sg13_hv_pmos.tbl hold the gm/ID curves of the two MOS devices, for W = 10 um and ng = 1 with the source grounded. `make models` writes them with models/sweep.tcl, which runs models/sweep.sp once at each locked corner (mos_tt at 27 °C, mos_ss at 85 °C, mos_ff at -40 °C), each run in its own folder under build/models. The deck sweeps vgs from 0.3 to 2.25 V in 10 mV steps at L = 0.5, 1, 2 and 4 um and at the bias points below. The tables keep every second step up to 2.2 V, from a vov of -0.15 V, and only rows with a positive current and a finite gamma. `make models` at commit b08824f took 0.3 to 0.6 s and wrote tables of 278 kB and 95 kB.

| device | vds (V) | vbs (V) | devices of gm_cell |
| --- | --- | --- | --- |
| sg13_hv_nmos | 1.0 | -0.8 | input pair |
| sg13_hv_nmos | 0.6 | 0 | tails and mirrors |
| sg13_hv_nmos | 1.3 | -0.65 | common-mode amplifier pairs |
| sg13_hv_pmos | 1.3 | 0 | loads and their diodes |

pMOS voltages and currents are stored as magnitudes. A table starts with the line that names its generator, a `# device` line and comments, then the header, one row a point, and a last line `end N` with the number of rows, so that a truncated table is refused.

| column | unit | meaning |
| --- | --- | --- |
| corner, l_um, vds_v, vbs_v | name, um, V, V | key of the block |
| vgs_v, vth_v, vov_v | V | gate voltage, the model's vth at that point, their difference |
| id_w_ua | uA/um | drain current per width |
| gm_id, gmb_id, gds_id | 1/V | small-signal conductances over ID |
| gm2_id, gm3_id | 1/V², 1/V³ | first and second derivative of gm over vgs (ngspice deriv), over ID |
| cgg_w_ff | fF/um | the model's total gate capacitance, overlaps included, per width |
| vdsat_v | V | the model's vdss |
| gamma | | sid/(4kT gm), sid being the drain thermal noise of the PSP operating point |

sizer/models.tcl reads them. `models::read PATH` returns a dict with the keys path, device, columns (the twelve columns from vgs_v on) and blocks, which maps each key {corner l_um vds_v vbs_v} to its rows in rising vgs. `models::corners`, `models::lengths` and `models::points` list what a table holds. `models::lookup TABLE CORNER L VDS VBS COLUMN BY VALUE` interpolates COLUMN linearly where BY (vgs_v, vov_v, id_w_ua or gm_id) equals VALUE. Lengths and bias points must be tabulated ones. gm_id is looked up on its falling branch from the peak, so a value above the peak is refused, and so is every value outside the tabulated range.

In the committed tables (`make models` at commit b08824f), at tt, L = 1 um, vds = 1.0 V and vbs = -0.8 V, the input pair at vov = 0.15 V has gm_id 11.09 /V, gmb_id 2.40 /V, gds_id 0.115 /V, vdsat 0.172 V, cgg 2.48 fF/um and gamma 0.76. An ngspice operating point of the same device at the interpolated vgs (0.9565 V), which models-7.1 and models-7.2 of sizer/tests/models.test run on every `make test`, gives gm/ID 11.08 /V and 1.217 uA/um against the table's 1.219 uA/um (the run of `make test` at commit b08824f). A .noise run of that device at 10 MHz, made once while the tables were written and not kept in the repository, gave 1.80e-24 A²/Hz at the drain, the sum of sid (1.70e-24), its flicker noise at 10 MHz and the noise of its gate resistance.

## Device stage

sizer/devices.tcl sizes gm_cell from the tables of models/ (next section), the kit's rppd and cmim parameters and the specification. It keeps the cell's topology (the gm_cell notes, section Circuit) and the rows of its layout, and works in this order.

1. Currents. Every nMOS current source is a whole number of units of the 4 um by 2 um reference at iref_ua. With gm_us given, the pair's tail is the largest even number of units that the steps below can size and for which the filter's supply current at the worst corner's code stays within idd_max_ma; without it, the tail that the search chose. The common-mode amplifier pairs take cmfb_units each, and MPC and MPX carry the reference halves of both pairs.
2. Common-mode amplifier. Its devices (at sense_l_um) take the widest overdrive that leaves every corner headroom_v of vds above vdsat for their tails, with the common mode of the sensed output down by half the signal.
3. Loads. For each length of the tables, longest first, the loads take the widest overdrive whose vdsat leaves headroom_v at every corner with the output up by the signal, and MPC and MPX are the loads scaled to their current. The common-mode loop then has the transconductance gloop = (gm_ML / gm_MPC) gm_MC on each output and its pole at gm_MPC over the gate capacitance of cmc (both loads and MPC, from cgg, plus 25 fF of wiring). The common capacitance that one cell needs is 1.8 gloop / 2π f_pole, the factor and the wiring being those that match this model to the cmloop bench of the hand first cut (2.2 to 2.3 pF, and 24 to 30 MHz, in the CI run at commit 32ff827). The first length whose need, times ca_margin, fits the node that holds the least Ca a cell (node 1 with three cells) is taken, and that product becomes the cell's Ca.
4. Pair. For each length of the tables and each overdrive from 0.06 to 0.40 V at tt the pair's width follows from its current (fingers of at most 10 um, a multiple of four for the common-centroid row), R from Gm = gm / (2 (1 + (gm + gmb) R)), and the rppd length from R with the kit's end resistance and width delta. A candidate is dropped when its loop gain is below loop_min, when a device has less than headroom_v at a corner, or when the cell's phase error as an integrator into Gm / (2π f0), the lead of its finite gain less the lag of Gm, exceeds phase_max_deg in either sign at a corner. Of the rest the sizer takes the one whose least IIP3 - 10 log NEF over the corners is greatest.
5. Predictions. At every corner the devices are looked up at their width and current: Gm with the body effect and the corner's rppd, the IIP3 of the degenerated pair from the device's second and third derivatives, the noise excess factor, the output resistance, the lag of Gm and the phase error, the cell's current and the common-mode loop.

The degenerated half is i = f(u) with u = v - R' i, where R' = (gm + gmb) R / gm takes in the body effect. With g1 to g3 the device's Taylor coefficients and T = (gm + gmb) R, its odd part gives b1 = g1 / (1 + T) and b3 = (g3 (1 + T) - 2 g2² R') / (1 + T)^5, and two halves driven by ±vd/2 give the differential intercept A = √(16/3 |b1 / b3|), peak of one tone. The noise excess factor against 8kT/Gm is Gm (R (1 + gmb/gm)² + γ/gm) + γ_L gm_L / (4 Gm), the loads included and the tail left out because its noise is common mode. The lag of Gm is atan(2π f0 Cgs (gm + gmb)(1 + gmb R) R / (gm (1 + T))), with Cgs taken as the table's cgg. The output resistance is 2 / (gds_M1 / (1 + T + gds_M1 R) + gds_ML).

The signal that sets the headroom is that of one side for two tones at the level where they stand sfdr_min_db plus sfdr_margin_db above PN, or at the filter's own SFDR point if that is lower. It needs PN, which needs the cell, so the sizer first sizes the cell for 0.2 V a side, runs the filter stage, and sizes again only when the devices lack the headroom for the signal that this run predicts. The sized cell is then held to headroom_v at that signal, and refused with the device and the corner if a device falls short.

Every finger must hold the lanes of its layout row (lay::finger_min of layout/lib.tcl, 2.85 um for four lanes and 3.6 um for five), so a device that would be narrower is widened, and the loads follow a widened MPC. The capacitors are drawn in square cmim units of one size for the whole filter: the largest side from 10 um down to 2 um, on the layout grid, for which every capacitor is a whole number of units within cap_error. Each capacitor is a near-square array with one ring of dummies all round, and the sizes file gives each one's units, rows, columns and dummies.

## Tuning array, trim and bias cell

sizer/tuning.tcl, sizer/trim.tcl and sizer/bias.tcl turn the cell of the device stage, which is the whole cell at the nominal code, into the cell with its array, its trim and its bias cell (the gm_cell notes, sections Tuning array, Q and phase trim and Bias cell).

1. Steps and nominal code. The input pair keeps N steps of the code's least step, with N the least whole number above 100 / tune_step_pct times 1 + tune_margin (74 for the locked specification with its margin of 10%; 72 with the 8% that it held up to commit 0b5788c). The device stage's Gm at each corner against tt gives the fastest and slowest corner (ff_cold 1.135, ss_hot 0.888 at tt's code). Of the codes c from 0 to the top, the one whose total N + c leaves the best least margin at both ends, the lowest code under tune_low and the highest above tune_high at every corner, is the nominal code (49). N + c steps are then the device stage's cell.
2. Bits 2 up. Each is a copy of the input pair scaled by its weight over N + c: width, tail and current in proportion, the rppd in inverse proportion, at array_r_w_um. Every finger of the pairs of the array, and of the input pair, is the width of bit 2's, and the tails follow in the same counts down to fingers of 1 um (a tail under 0.5 um keeps its W/L at 0.5 um with a longer gate), because bit 2 drawn as one finger beside the wider fingers of the others read 5% strong at ff_cold in the extracted cell and stepped 1.57% at the code 3 to 4 (the tunemc bench, capacitance-only extraction, at commit 61cdabc). The layout draws a pair of one finger a side, bit 2's, as two whole fingers rather than as four halves in common centroid: in halves of 1.50 um bit 2 added 3.286 uS to code 0 at tt against 3.234 uS in whole fingers, and the step at the code 3 to 4 fell from 1.541% to 1.456% (the tune bench at tt with wire resistance on two working trees after commit 26be288). The top bit leads the others by msb_margin_lsb, so that mismatch must take away that much (three quarters of a step in the locked specification, half a step up to commit 0b5788c) before the code 63 to 64 goes backwards. With wire resistance extracted, one of the 30 mismatch samples of the tunemc bench went backwards by 0.063% there at the old margins, and the largest step reached 1.515%; at 10% and three quarters of a step the device stage keeps the same cell, and 12% would leave it no span.
3. Bits 0 and 1. Each is a string of rppd segments (seven and three) across each degeneration resistor of the input pair, behind a switch at the source end. The string's length is found by bisection so that |Gm| at f0 and tt, with the trim quad's complex Gm at the design trim code added (step 5), rises by one and two quarters of what bit 2 adds to it, so that the low codes step evenly into the pairs. The strings lead the pair and the quad's net lag turns Gm the other way, so a string adds less to |Gm| with the quad than without it. Sized as one and two steps of the input pair's |Gm| over N without the quad, the strings handed over to bit 2 in a step of 1.15 steps at tt on the extracted cell (the tune bench at commit 26be288: 0.912 against 0.792 uS at the code 3 to 4), and the cell missed gm_step at every corner. The impedance of a string is that of its segments with half of each segment's capacitance to the body at either end, the kit's area and edge capacitance (cax and cpx of the rppd subcircuit, the head length included). Without that capacitance a string of 0.39 MΩ read 15% strong at 10 MHz in the first cut.
4. Codes. At every corner |Gm| of all codes is that of the sum of the input pair, with the strings of the bits that are on across its degeneration, the pairs of the bits that are on, each with its complex degeneration and 15 fF of wiring on its source node (tuning::source_wire, from the extraction of the layout), and the trim quad's complex Gm at the design trim code. From that list come gm_code_min_us, gm_code_max_us, the largest and least step, and the code nearest gm_us times the corner's cmim factor, the code that centres the resonator. The node capacitors of the filter do not yet leave room for the cells' own capacitance, so one cell on the replica's capacitors tunes to a higher code: the sizer adds 0.12 pF between the outputs (tuning::output_cap, from the same extraction) for that code, at which the trim is judged.
5. Trim. CQ is a square cmim of trim_cq_um, RQ the rppd that makes ω RQ CQ equal to trim_x at f0 and tt. For each quad length (0.5, 1 and 2 um), width (2 to 16 um), DAC unit (iref over 256, then 128, 64, 32 and 16, so that the least current that fits is taken) and mean fixed units F (2 to 48 in steps of one), the phase error at each trim code and corner is the device stage's phase error, plus the lead of the array's complex Gm at that corner's code (step 4), plus the lead atan(Δg x / (1 + y²) / (Gm + Δg x y / (1 + y²))) of the quad, with Δg half the difference of the two pairs' gm at I_A and I_B, x = ω RQ CQ and y = ω RQ (CQ + 2 Cgs) at the corner, plus the lead (gds_A + gds_B) / 2 / Gm that the quad's drains add to the outputs. Gm is gm_us times the corner's cmim factor, the Gm that the tuning gives the cell at that corner. This is the model of one cell into capacitors. A resonator of two extracted cells leads more than it: uncommitted decks of the reson bench's circuit on the extracted cells of commit 50e4c49 found the resonator lossless only where the model gives one cell 1.3° to 2.3° of lag beyond 90° at the corners' own tuning codes, partly the wiring on the source nodes of the small bits, which the model's 15 fF undercounts. The trim is therefore centred on 90° plus trim_lead_deg, 1.5° in the locked specification, the mean of those three corners. The fixed units are split F + d and F − d, with d of the parity of F found by bisection in steps of two so that the margins beyond trim_lag_deg on both sides of that lag are nearest equal over the corners: both counts are even, because the bias cell lays each fixed source out as two mirrored halves about its row's centre, which holds their centroid there only for an even count. A candidate must reach trim_lag_deg on both sides at every corner, rise at every step by at most trim_step_deg less trim_margin (5% in the locked specification; with 10% no quad fits once the range is centred on the resonator, and the model's largest step lay 6% to 24% above the trim bench's in the runs at commits 9cb2476 and 886f2ea, but 7.5% below it at ff_cold in the run at 6ce98ce, 0.091° against 0.098°), and move |Gm| by at most trim_gm_pct. Of those the one with the smallest largest step wins. The code whose error plus trim_lead_deg is nearest zero at tt is the design trim code (code_lossless of the predictions); code_90, the code of one cell's 90°, is printed beside it for the trim bench. Steps 3 to 5 run twice: the first trim, sized on an array whose strings and codes leave the quad out, gives the quad's complex Gm at every corner at its design trim code, Δg x y / (1 + y²) in phase and Δg x / (1 + y²) leading; with it the strings are sized again, every code is read again, and the trim is sized again on that array.
6. Bias cell. The DAC's pMOS unit is 0.5 um by 2 um, one finger a unit, from a diode of 64 units that carries 64 units of current through MN1, the twin of MR at the first DAC unit. MPV drives the units nearest vcm_ua into nine equal rppd segments whose string gives vcm_v at tt, so that vcm follows the sheet resistance (1.56 V at ff_cold and 1.95 V at ss_hot by the kit's corners and temperature coefficients).
7. Loads and feedforward. At code 0 the loads carry the input pair's and the quad's current from the diode's share of the common-mode amplifier, which sets the ratio r of the loads to MPC and MPX. Each pair bit sinks its tail over 2r from cmc through its own switch, so that the amplifier stays at its balance over the codes.
8. Current. A cell draws its input pair, the common-mode amplifier, the quad and the tails of the pair bits that each corner's code turns on with their feedforward. The filter's current at each corner is 2n + 3 cells and the bias cell, and the device stage's search for the largest tail runs with this model.

The device stage checks the headroom of every device at each corner's vcm. Two errors found by simulation are in the model now. The quad's drains lower the output resistance of the cell, which the first trim model left out, and its range came out 0.8° more of a lead than predicted. The bits of the first trim DAC were single fingers of widths 0.5 to 8 um, and the narrow finger of bit 0 carried about a third more than its share, so every step of bit 0 moved the lag by 0.1° and the code 15 to 16 by only 0.026° (a hand deck of the schematic at tt, not kept). Every DAC source is now whole units of one finger.

`make specs` runs the sizer on the other specifications of tests/cases (spec_10m7.tcl, order 6 at 10.7 MHz and 300 kHz with Gm 250 uS, and spec_2m.tcl, order 4 at 2 MHz and 400 kHz with Gm 40 uS), annotates a copy of the schematic, netlists it, lays out the cell with those sizes and holds it to DRC and LVS with signoff. spec_10m7.tcl asks trim_x 0.3, because at 250 uS no quad within the search reaches ±1° at 0.2; the sizer then finds the trim only for a tail of 160 uA (`make specs` at commit 6ce98ce), far below what the spec's 6 mA would allow, which shows that the trim's search is narrow for cells of large Gm. Neither spec_10m7.tcl nor spec_2m.tcl has had a resonator of its cell simulated, so both keep trim_lead_deg at 0.

### Resistor block

Every rppd string of gm_cell is cut into segments no longer than string_max_um (100 um in specs/bpf.tcl), the height of the stripes that the cell's resistor block holds; the sizer writes it into the gm_cell section for the layout. A shunt string of bit 0 or 1 takes one more segment at a time from the count that the schematic draws (seven and three) and is solved again, with every segment's end resistance and capacitance, until its segments fit; a pair's string of bit 2 up is its resistance split into the least count of equal segments that fit, from the drawn count (two for bit 2, one above). A string that would need more than 26 segments (the letters of its devices' names) is refused, and so is any other rppd of the cell that is longer than the block. For the locked specification at 97.5 uS bit 0 has seven segments of 87.11 um (six of 97.03 um at 100 uS, four of 145.5 um at commit e843f50), bit 1 three of 98.24 um and bit 2 two of 96.56 um (`make size` at commit 9bc4410); the schematic draws seven segments for bit 0 since the search moved the cell to 97.5 uS. The other specifications of tests/cases hold longer strings and set string_max_um to 420 and 120 um, the length of their RQ, which the cell draws in one segment.

### Area of the filter

An estimate from the cells and the sizer's capacitor arrays, before any filter layout exists: the filter needs 11 gm_cells and its bias cell, the replica two gm_cells and its own bias cell, 13 x 21730 + 2 x 30908 = 344,300 um² by the areas of the whole sign-off run at commit 886f2ea (97.5 uS). The bias cell grew from 25,992 um² at 100 uS because the trim's DAC unit went from iref over 64 to iref over 128, and its vcm source with it from 32 to 64 fingers; with the compact bias cell of commit 984e9d4 (5849 um² at 100 uS, which the gm cell notes describe) the cells would take about 294,000 um². The capacitors are drawn as arrays of 4.65 um cmim units with a ring of dummies (sizes/bpf.tcl): both Ca of every node, each Cb, and both capacitors of every coupling make 1469 unit places in the filter and 304 in the replica's resonator, which at a pitch of 5.85 um (the unit and 0.6 um of bottom plate each side) take 50,300 um² and 10,400 um². The total is about 405,000 um², 81% of the specification's stretch row of 0.5 mm² for the filter, with the routing between cells, the input path and the guard rings not counted. The bare cmim area of the filter's capacitors without dummies and spacing is the sizer's cap_area_um2 (15,580 um²).

## Proof

`make proof` runs sizer/proof/equations.test, which holds equations 2, 3 and 4 at fixed points against hand calculations written out in the file, within 0.1 dB and without a simulation. Equation 3 is held at f1 = f0 - 2 MHz and f0 - 3 MHz, equation 4 at f1 = f0 + 2 MHz, and the IP3 - PN that equation 4 needs for 45 dB at fZH = 11.4 MHz is 69.52 dB, the figure of finding B1 of the design review of the architecture. tests/faults/drop_eq3_6db.patch removes the 6 dB term of equation 3, and its `[[fault]]` entry in signoff/bpf.toml expects `make proof` to fail and name the equation-3 case. The second part, sizer/proof/cell.test, runs the sizer on specs/bpf.tcl and prints its Gm, IIP3, NEF, output resistance and current of gm_cell, the Gm at the lowest and highest tuning code, the largest step of the code, the lag at both ends of the trim and the trim's largest step at every corner beside the figures of the gm, gmnoise, gmtone, tune and trim benches in doc/proof/figures.csv, with the distance. A figure more than 10% away (IIP3: 3 dB, the largest steps: 20%, the lags: 0.3°) is a miss. A miss must have a row proof:gm_cell:FIGURE:CORNER in signoff/pending, and such a row must go once the figure is met, or the test fails. `make record-proof` writes figures.csv from build/signoff/bpf after a whole `signoff run signoff/bpf.toml` on a tree equal to its commit, and names that commit and the run's verdict in its first line (sizer/record.tcl). The run recorded now is the whole run at commit 886f2ea, with wire resistance and the cell of 97.5 uS that the search chose. Its verdict was FAIL only because the proof's own planted fault could not be judged: `make proof` failed without the fault, because the record at the time was that of the 100 uS cell (commit 9618b9f); the record was then written from this run. Its misses stand in signoff/pending: the noise excess factor and the output resistance at every corner, which the sizer predicts for the cell before the array, the trim's largest lag at tt and ss_hot and its least lag at ss_hot, and the trim's largest step at ss_hot, where the sizer's 0.0777° lies 24% above the bench's 0.0626°. The filter's rows beside their benches are not built (plan:proof).

## Tests

The tcltest files in sizer/tests cover the specification reader (each key missing, a value just past each bound, garbled numbers), the kit reader (against own library files in tests/cases and against the kit), the table reader (own small tables in tests/cases, the committed tables, and gm/ID and current density of one nMOS point against an ngspice operating point within 2%), the synthesis (the prototype, the coupling coefficients and Qe of the n = 4 Butterworth at Q = 10 by hand), the nodal model (a complex solve, an RC node and its noise integral, one resonator's edges, the eighth-order edges near 9.54 and 10.55 MHz and fZH near 11.4 MHz), the equations' limits, the device stage (the pair's figures, rppd and cmim by hand, fingers at the lanes' limit, the worst corner and the tightest device in both orders, the headroom just past its limit, the cmim arrays, the hand first cut through the model against its benches, and each refusal), the recording and judging of the proof's figures (distances just inside and past each limit on both sides, a garbled, truncated or unnamed file, listed and unlisted misses), the whole run with its refusals and with measured figures, the ngspice cross-check, and the tuning array and trim (tuning.test and trim.test: the input pair's share and the nominal code by hand, the strings' segment counts with string_max_um just inside and just past a segment's length for a shunt and for a pair, and a block too short for any count, the corners in both orders, tune_high just within and just past the span, the step figures of a list with a step of 1.6% and one going backwards, a garbled, single or zero value, the phase error of the quad by hand, trim_step_deg just above and below the sized trim's step, the DAC unit's fallback, and the vcm string). Runs at orders 4, 6, 8, 10 and 12 hold the count of solved points constant and the elimination steps to no more than in proportion to the order.
