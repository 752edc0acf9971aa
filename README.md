# lahar-gmc

lahar-gmc is a sizing tool written in Tcl and the analog blocks that prove it, on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). The blocks are an eighth-order gm-C Butterworth band-pass filter at 10 MHz for an IF receiver, ported to CMOS from "Realization of a 10 MHz integrated bipolar DECT band-pass filter", and its input path, a 4:1 multiplexer of T-switches behind protected analog pads.

The first block through the whole chain is gm_cell, the filter's transconductor: an xschem schematic, a netlist made by xschem in batch mode, a Magic Tcl layout, and sign-off of DRC, LVS, extraction and benches on the extracted netlist at the three locked corners. Its design is described in docs/gm_cell.md. Everything else of the plan is listed in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the parameter file, the netlists, the layouts and the annotator's check copies, then runs `signoff run signoff/bpf.toml` |
| `make test` | runs the unit tests of the project's own code (sizes reader, parameter generator, annotator, layout procedures, EXTBlock step) |
| `make annotate` | writes the sizes of sizes/bpf.tcl into the device attributes of xschem/*.sch |
| `make benches` | netlists the testbench schematics over the committed decks in benches/ |

Sizes live in sizes/bpf.tcl only. The annotator copies them into the schematics, the layout generators and the benches read them directly, and `[[rebuilt]]` entries of signoff/bpf.toml hold the committed schematics and decks equal to what the tools write now. After a change of sizes or of a testbench, run `make annotate benches` and commit the result.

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
| sizes/ | sizes/bpf.tcl, the sized parameters (now the hand first cut of gm_cell) |
| sizer/ | the sizes reader, the parameter generator, the annotator and their tcltest files |
| xschem/ | schematics and symbols of the cells, and the testbench schematics |
| benches/ | ngspice decks netlisted from the testbench schematics |
| layout/ | Magic Tcl layout generators, their shared procedures and the EXTBlock step |
| signoff/ | bpf.toml, the locked limits files and pending |
| tests/ | run.tcl, the tcltest runner, and cases/, the test inputs written for the unit tests |
| docs/ | the design notes, the review table and the CI time record |

build/ holds everything produced and is never committed.
