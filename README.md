# lahar-gmc

lahar-gmc is a sizing tool written in Tcl and the analog blocks that prove it, on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). The blocks are an eighth-order gm-C Butterworth band-pass filter at 10 MHz for an IF receiver, ported to CMOS from "Realization of a 10 MHz integrated bipolar DECT band-pass filter" (section II), and its input path, a 4:1 multiplexer of T-switches behind protected analog pads.

The first block through the whole chain is gm_cell, the filter's transconductor: an xschem schematic, a netlist made by xschem in batch mode, a Magic Tcl layout, and sign-off of DRC, LVS, extraction and benches on the extracted netlist at the three locked corners. Its design is described in the gm_cell notes. The filter half of the sizer turns specs/bpf.tcl into the resonator, coupling, termination and divider values of the filter and predicts every row of the locked table at each corner, as the sizer notes describe. Everything else of the plan is listed in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the parameter file, the netlists, the layouts and the check copies of the sizer and the annotator, runs `signoff run signoff/bpf.toml`, then `make proof` |
| `make test` | runs the unit tests of the project's own code (the sizer with its ngspice cross-check, sizes reader, parameter generator, annotator, layout procedures, EXTBlock step) |
| `make size` | runs the sizer on specs/bpf.tcl, which rewrites its sections of sizes/bpf.tcl and writes build/sizer/predictions.tcl |
| `make proof` | holds the equations of the DECT filter paper, section III, at fixed points against hand calculations |
| `make annotate` | writes the sizes of sizes/bpf.tcl into the device attributes of xschem/*.sch |
| `make benches` | netlists the testbench schematics over the committed decks in benches/ |

Sizes live in sizes/bpf.tcl only. The sizer writes its bpf and replica sections, and the gm_cell section holds the hand first cut until the device stage of the sizer exists. The annotator copies the device sizes into the schematics, the layout generators and the benches read them directly, and `[[rebuilt]]` entries of signoff/bpf.toml hold the committed sizes, schematics and decks equal to what the tools write now. After a change of the specification, run `make size`; after a change of sizes or of a testbench, run `make annotate benches`; then commit the result.

Only a `signoff` run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Tools

| tool | version | source |
| --- | --- | --- |
| xschem | 3.4 (3.4.7 here) | machine image; Debian 13 serves only 3.4.4 |
| ngspice | 45 | machine image; Debian 13 serves only 44.2 |
| Magic | 8.3 (8.3.629 here) | machine image; Debian 13 has no package |
| netgen | 1.5 | machine image, used by signoff |
| KLayout | 0.30, with the kit's decks | machine image; the Python module klayout.db is used from `$PYTHON_EXE` |
| tclsh | 8.6 with tcllib 2.0 | Debian packages tcl and tcllib |
| make | 4.4 | Debian package make |
| signoff | 1.6 | machine image; the project's sign-off command |
| IHP SG13G2 | 0.3.0 | `$PDK_ROOT/ihp-sg13g2` |

`.ci/run` installs the Debian packages, checks that the other tools are present in the versions above, and fails when one is missing. It runs with a home folder of its own, because xschem needs a user folder.

## Layout of the repository

| folder | contents |
| --- | --- |
| specs/ | specs/bpf.tcl, the filter's specification, read by the sizer |
| sizes/ | sizes/bpf.tcl, the sized parameters (the sizer's filter values and the hand first cut of gm_cell) |
| sizer/ | the sizer (size.tcl and its parts), the sizes reader, the parameter generator, the annotator, their tcltest files, and proof/, the equation checks of `make proof` |
| xschem/ | schematics and symbols of the cells, and the testbench schematics |
| benches/ | ngspice decks netlisted from the testbench schematics |
| layout/ | Magic Tcl layout generators, their shared procedures and the EXTBlock step |
| signoff/ | bpf.toml, the locked limits files and pending |
| tests/ | run.tcl, the tcltest runner, cases/, the test inputs written for the unit tests, and faults/, the patches of the fault entries |
| doc/ | the design notes of gm_cell and of the sizer, the design review table (design_review.rst) and the CI time record |

build/ holds everything produced and is never committed.
