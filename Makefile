PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x

CELLS := gm_cell bias
BENCHES := gm gmcm gmswing gmphase gmnoise gmtone gmtone0 cmshare cmloop tune tunemc trim newton reson
SIZES := sizes/bpf.tcl
SPEC := specs/bpf.tcl
SIZER := $(addprefix sizer/,size.tcl spec.tcl kit.tcl filter.tcl nodal.tcl sfdr.tcl sizes.tcl models.tcl devices.tcl tuning.tcl trim.tcl bias.tcl) $(wildcard models/*.tbl)

.PHONY: all test models size proof params annotate netlist benches layout views signoff specs record-proof clean

all: signoff proof

test:
	tclsh tests/run.tcl sizer/tests layout/tests benches/tests
	mkdir -p build
	$(PYTHON_EXE) -m unittest discover -s layout/tests -p '*_test.py' 2> build/unittest.out || { cat build/unittest.out; exit 1; }
	cat build/unittest.out
	@grep -q '^Ran [1-9]' build/unittest.out || { echo "test: no Python test ran in layout/tests"; exit 1; }

# gm/ID tables of the MOS devices at the locked corners, one ngspice run a
# corner in build/models
models:
	tclsh models/sweep.tcl build/models models

# rewrites the sizer's sections of sizes/bpf.tcl; a fault that patches the
# sizes is rebuilt with annotate, never with this
size:
	tclsh sizer/size.tcl $(SPEC)

# the paper's equations at fixed points against the hand values of the
# test, and the sizer's figures of gm_cell against the recorded run
proof:
	tclsh tests/run.tcl sizer/proof

# the gm bench's figures of the last whole sign-off run, on a committed tree
record-proof:
	tclsh sizer/record.tcl build/signoff/bpf $(SPEC) doc/proof/figures.csv

params: build/params/bpf.param

build/params/bpf.param: $(SIZES) sizer/params.tcl sizer/sizes.tcl
	tclsh sizer/params.tcl $(SIZES) $@

# writes the sizes into the committed schematics; views checks them
annotate:
	tclsh sizer/annotate.tcl $(SIZES) xschem xschem

netlist: $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.sp)

# xschem fails at random without its user folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice $<
	test -s $@

build/benches/%.sp: xschem/tb_%.sch $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym)
	mkdir -p build/benches $(HOME)/.xschem
	rm -f $@ build/benches/tb_$*.spice
	$(XSCHEM) -o build/benches -N tb_$*.spice $<
	sed -e 's|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' \
	    -e '1a * written by make benches from $<; edit the schematic' \
	    build/benches/tb_$*.spice > $@
	grep -q '^\.control' $@

# copies the netlisted testbenches over the committed decks
benches: $(BENCHES:%=build/benches/%.sp)
	for bench in $(BENCHES); do cp build/benches/$$bench.sp benches/$$bench.sp || exit 1; done

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/extblock.py $(SIZES) sizer/sizes.tcl
	mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/mag/$*.out 2>&1 || (tail -20 build/mag/$*.out; exit 1)
	@if grep -q '^Error' build/mag/$*.out; then grep '^Error' build/mag/$*.out; rm -f $@; exit 1; fi
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# the sizer's, the annotator's and the sweep's output beside the committed
# files, for [[rebuilt]]
views: build/sizer/bpf.tcl $(CELLS:%=build/annotate/%.sch) build/models/tables/sg13_hv_nmos.tbl

build/models/tables/sg13_hv_nmos.tbl: models/sweep.tcl models/sweep.sp
	tclsh models/sweep.tcl build/models build/models/tables

build/sizer/bpf.tcl: $(SPEC) $(SIZER) $(SIZES)
	tclsh sizer/size.tcl --out $@ --predictions build/sizer/predictions.tcl $(SPEC)

build/annotate/%.sch: $(SIZES) xschem/%.sch sizer/annotate.tcl sizer/sizes.tcl
	tclsh sizer/annotate.tcl $(SIZES) xschem build/annotate

signoff: params netlist layout views
	signoff run signoff/bpf.toml

# the sizer on other specifications: their gm_cell netlisted, laid out and
# held to DRC and LVS
SPEC_CASES := $(notdir $(basename $(wildcard tests/cases/spec_*.tcl)))

specs: $(SPEC_CASES:%=build/specs/%/checked)

.SECONDARY:

build/specs/%/sizes.tcl: tests/cases/%.tcl $(SIZER)
	mkdir -p $(@D)
	tclsh sizer/size.tcl --sizes $(@D)/none.tcl --out $@ --predictions $(@D)/predictions.tcl $< > $(@D)/size.out

build/specs/%/netlist/gm_cell.spice: build/specs/%/sizes.tcl xschem/gm_cell.sch xschem/gm_cell.sym sizer/annotate.tcl
	mkdir -p build/specs/$*/xschem $(@D) $(HOME)/.xschem
	tclsh sizer/annotate.tcl $< xschem build/specs/$*/xschem
	rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N gm_cell.spice build/specs/$*/xschem/gm_cell.sch
	test -s $@

build/specs/%/gds/gm_cell.gds: build/specs/%/sizes.tcl layout/gm_cell.tcl layout/lib.tcl layout/extblock.py
	mkdir -p $(@D)
	rm -f $@
	LAYOUT_SIZES=$< LAYOUT_OUT=build/specs/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl < /dev/null > build/specs/$*/magic.out 2>&1 || (tail -20 build/specs/$*/magic.out; exit 1)
	@if grep -q '^Error' build/specs/$*/magic.out; then grep '^Error' build/specs/$*/magic.out; rm -f $@; exit 1; fi
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

build/specs/%/checked: build/specs/%/gds/gm_cell.gds build/specs/%/netlist/gm_cell.spice
	printf 'include = "signoff/bpf.limits.toml"\n[library]\ncells = ["gm_cell"]\nlayout = "build/specs/%s/gds/{cell}.gds"\nschematic = "build/specs/%s/netlist/{cell}.spice"\n' $* $* > build/specs/$*/$*.toml
	signoff run build/specs/$*/$*.toml --only drc,lvs > build/specs/$*/signoff.out 2>&1; cat build/specs/$*/signoff.out
	grep -q '^PASS  drc' build/specs/$*/signoff.out
	grep -q '^PASS  lvs' build/specs/$*/signoff.out
	touch $@

clean:
	rm -rf build spec
