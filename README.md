# lahar-gmc

lahar-gmc is a sizing tool written in Tcl and the analog blocks that prove it, on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). The blocks are an eighth-order gm-C Butterworth band-pass filter at 10 MHz for an IF receiver, ported to CMOS from "Realization of a 10 MHz integrated bipolar DECT band-pass filter" (section II), and its input path, a 4:1 multiplexer of T-switches behind protected analog pads.

The first blocks through the whole chain are gm_cell, the filter's transconductor with its 7-bit tuning array and its 5-bit Q and phase trim, and the bias cell that feeds it: xschem schematics, netlists made by xschem in batch mode, Magic Tcl layouts, and sign-off of DRC, LVS, extraction and benches on the netlists extracted with their wire resistance and capacitance (parasitics "rc") at the three locked corners. Their design is described in the gm_cell notes. The sizer turns specs/bpf.tcl into the resonator, coupling, termination and divider values of the filter and the cmim arrays, chooses the transconductance and the tail current of the cell (the point of least supply current that meets the SFDR target on both sides of the band), sizes every device of gm_cell and the bias cell from the kit's gm/ID tables, and predicts every row of the locked table at each corner, as the sizer notes describe. Everything else of the plan is listed in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the parameter file, the netlists, the layouts and the check copies of the sizer and the annotator, runs `signoff run signoff/bpf.toml`, then `make proof` |
| `make test` | runs the unit tests of the project's own code (the sizer with its ngspice cross-check, sizes reader, parameter generator, annotator, layout procedures with a netgen comparison of a folded rppd string, the wiring-capacitance script, EXTBlock step, the measurements of the gm, gmcm, gmswing, gmnoise, gmphase, gmtone, gmtone0, tune, tunemc, trim, reson and newton benches on stand-in cells, and the script that counts the operating points that Newton did not reach alone, with one bit of the bias cell on the kit's models) |
| `make models` | runs models/sweep.sp at the three locked corners and rewrites the gm/ID tables models/sg13_hv_nmos.tbl and models/sg13_hv_pmos.tbl |
| `make size` | runs the sizer on specs/bpf.tcl, which rewrites sizes/bpf.tcl and writes build/sizer/predictions.tcl |
| `make specs` | runs the sizer on the other specifications of tests/cases (spec_*.tcl) and holds each gm_cell it sizes to DRC and LVS |
| `make proof` | holds the equations of the DECT filter paper, section III, at fixed points against hand calculations, and the sizer's figures of gm_cell against the gm, gmnoise, gmtone, tune and trim benches of the recorded sign-off run |
| `make record-proof` | after a whole `signoff run signoff/bpf.toml` on a committed tree, writes the gm bench's figures of that run to doc/proof/figures.csv |
| `make annotate` | writes the sizes of sizes/bpf.tcl into the device attributes of xschem/*.sch |
| `make benches` | netlists the testbench schematics over the committed decks in benches/ |
| `tclsh layout/netcap.tcl NETLIST NET...` | prints the wiring capacitance of each net in an extracted netlist, such as build/signoff/bpf/netlists/gm_cell.spice after a sign-off run |
| `signoff sim signoff/hand.toml gm_op --schematic` | prints the operating point of gm_cell's devices, which the hand calculations of the gm_cell notes use |

Sizes live in sizes/bpf.tcl only, and the sizer writes the whole file. The annotator copies the device sizes into the schematics, the layout generators and the benches read them directly, and `[[rebuilt]]` entries of signoff/bpf.toml hold the committed tables, sizes, schematics and decks equal to what the tools write now. After a change of the specification, run `make size annotate`; after a change of sizes or of a testbench, run `make annotate benches`; then commit the result.

Only a `signoff` run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Tools

| tool | version | source | what `.ci/run` checks |
| --- | --- | --- | --- |
| xschem | 3.4 (3.4.7 here) | machine image; Debian 13 serves only 3.4.4 | on the path; `xschem --version` names V3.4 |
| ngspice | 45 | machine image; Debian 13 serves only 44.2 | on the path; `ngspice -v` names ngspice-45 |
| Magic | 8.3 (8.3.629 here) | machine image; Debian 13 has no package | on the path; `magic --version` starts with 8.3 |
| netgen | 1.5 (1.5.321 here) | machine image, used by signoff and by layout/tests/fold.test | on the path; `netgen -batch quit` opens with Netgen 1.5 |
| KLayout | 0.30 (0.30.8 here), with the kit's decks | machine image; the Python module klayout.db is used from `$PYTHON_EXE` (0.30.12 in /opt/eda/bin/python here), or from python3 when it is unset (0.30.8 here) | on the path; `klayout -v` names KLayout 0.30; the klayout.db module of `$PYTHON_EXE`, or of python3, reports a version 0.30, which `.ci/run` prints |
| signoff | 1.6 (1.6c here) | machine image; the project's sign-off command | on the path; `signoff --version` names signoff 1.6 |
| tclsh | 8.6, with its tcltest 2 | Debian package tcl | on the path; the version is not checked |
| make | 4.4 | Debian package make | installed; the version is not checked |
| awk | mawk 1.3 | Debian package mawk; `.ci/run` uses it | installed; the version is not checked |
| IHP SG13G2 | 0.3.0 | `$PDK_ROOT/ihp-sg13g2` | the folder, its libs.tech/ngspice/models and the Magic startup file libs.tech/magic/ihp-sg13g2.magicrc that the Makefile reads; the version is not checked |

`.ci/run` installs the Debian packages make, tcl, mawk, sed, grep, coreutils and python3 with apt-get, which stops the run with its own error when it fails. It then looks for tclsh and the tools of the machine image on the path, asks each tool of the machine image for its version, has `$PYTHON_EXE` (python3 when it is unset) import klayout.db and report its version, and looks for the kit's files, as the last column says. The first of these checks that fails stops the run with a line that starts with `ci:` and names what is missing. The versions of the Debian packages and of the kit are not checked. The run has a home folder of its own, because xschem needs a user folder.

## Layout of the repository

| folder | contents |
| --- | --- |
| specs/ | specs/bpf.tcl, the filter's specification, read by the sizer |
| models/ | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (generated, committed), the ngspice deck and the script that write them |
| sizes/ | sizes/bpf.tcl, the sized parameters of gm_cell, the bias cell, the filter and its replica, written by the sizer |
| sizer/ | the sizer (size.tcl and its parts), the sizes reader, the parameter generator, the annotator, their tcltest files, and proof/, the equation checks of `make proof` |
| xschem/ | schematics and symbols of the cells, and the testbench schematics |
| benches/ | ngspice decks netlisted from the testbench schematics, newton.tcl, the post script of every bench that counts the operating points Newton did not reach alone, tests/ with the tests of their measurements, and hand/ with the operating-point deck of signoff/hand.toml |
| layout/ | Magic Tcl layout generators, their shared procedures and the EXTBlock step |
| signoff/ | bpf.toml, the locked limits files, pending, and hand.toml, the configuration of the operating-point bench (not a sign-off) |
| tests/ | run.tcl, the tcltest runner, cases/, the test inputs written for the unit tests (among them the other specifications of `make specs`), and faults/, the patches of the fault entries |
| doc/ | the design notes of gm_cell and of the sizer, the design review table (design_review.rst), the CI time record, and proof/figures.csv, the recorded figures of `make proof` |

build/ holds everything produced and is never committed.
