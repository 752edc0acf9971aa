PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x

CELLS := gm_cell
BENCHES := gm cmshare cmloop
SIZES := sizes/bpf.tcl
SPEC := specs/bpf.tcl
SIZER := $(addprefix sizer/,size.tcl spec.tcl kit.tcl filter.tcl nodal.tcl sfdr.tcl sizes.tcl models.tcl devices.tcl) $(wildcard models/*.tbl)

.PHONY: all test models size proof params annotate netlist benches layout views signoff clean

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

# the paper's equations at fixed points against the hand values of the test
proof:
	tclsh tests/run.tcl sizer/proof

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

# the sizer's and the annotator's output beside the committed files, for [[rebuilt]]
views: build/sizer/bpf.tcl $(CELLS:%=build/annotate/%.sch)

build/sizer/bpf.tcl: $(SPEC) $(SIZER) $(SIZES)
	tclsh sizer/size.tcl --out $@ --predictions build/sizer/predictions.tcl $(SPEC)

build/annotate/%.sch: $(SIZES) xschem/%.sch sizer/annotate.tcl sizer/sizes.tcl
	tclsh sizer/annotate.tcl $(SIZES) xschem build/annotate

signoff: params netlist layout views
	signoff run signoff/bpf.toml

clean:
	rm -rf build spec
