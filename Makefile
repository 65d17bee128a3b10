MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM_HOME = $(CURDIR)/build/xschem-home
# the distribution's python, which tools/setup gives numpy, pytest and matplotlib
PYTHON = /usr/bin/python3

DEMOS = switch_demo mimarray_demo guardring_demo resstring_demo pnparray_demo ccpair_demo
LAYOUTS = $(DEMOS) sampler_half
GENERATORS = $(wildcard gen/*.tcl)
SAMPLER = xschem/sampler.sch xschem/sampler_half.sch xschem/sampler_clock.sch $(wildcard xschem/sampler*.sym)
BENCHES = tb_track tb_offset tb_thd tb_droop
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist

.PHONY: all layout netlist check check-bench signoff unit test mimcap resistance study study-unit datasheet fault-draw extracted-benches clean
.DELETE_ON_ERROR:

all: signoff

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/%.params $(GENERATORS)
	@mkdir -p build/gds
	$(MAGIC) $< </dev/null

netlist: $(LAYOUTS:%=build/netlist/%.spice) build/netlist/sampler.spice $(BENCHES:%=build/netlist/%.spice)

# xschem wants a .xschem folder in HOME, which CI leaves empty
XSCHEM_TCL = set lvs_netlist 1
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; $(XSCHEM_TCL)' -N $*.spice $<; \
	    test -s $@

# the sampler and its benches keep the junction areas of their devices,
# because they are simulated; the sampler alone is written as a subcircuit
build/netlist/sampler.spice: XSCHEM_TCL = set lvs_netlist 0; set top_is_subckt 1
$(BENCHES:%=build/netlist/%.spice): XSCHEM_TCL = set lvs_netlist 0; set top_is_subckt 0
build/netlist/sampler.spice $(BENCHES:%=build/netlist/%.spice): $(SAMPLER)

# rings, dummies and shields of each demo, against its parameters and the
# feature list beside its GDS, each demo named after its generator; the half
# of the track-and-hold against its LVS netlist
check: layout build/netlist/sampler_half.spice
	$(PYTHON) check/layout.py $(foreach demo,$(DEMOS),--cell build/gds/$(demo).gds $(demo:_demo=) layout/$(demo).params) \
	    --cell build/gds/sampler_half.gds schematic build/netlist/sampler_half.spice

# the check's time on the largest MIM array that the generator takes, outside CI
check-bench:
	$(MAGIC) tests/cases/layout/array16.tcl </dev/null
	time $(PYTHON) check/layout.py --cell build/bench/array16.gds mimarray tests/cases/layout/array16.params

signoff: layout netlist
	signoff run signoff/sampler.toml

# hand value against the extracted demo array, from the parameters that drew it
mimcap:
	tclsh bench/mimarray_cap.tcl -params layout/mimarray_demo.params build/extracted/mimarray_demo.spice

# each segment of the extracted demo string against the kit's card at the drawn size
resistance:
	tclsh bench/resstring_res.tcl -params layout/resstring_demo.params build/extracted/resstring_demo.spice

# offset model and its Monte Carlo, outside CI; the plot is committed
study:
	tclsh study/sweep.tcl -work build/study
	$(PYTHON) study/plot.py build/study doc/offset_study.png

# the benches on both halves as extracted, beside the schematic at the same
# corners, outside CI
EXTRACTED_JOBS ?= $(shell nproc)

build/extracted/sampler_half.spice: build/gds/sampler_half.gds build/netlist/sampler_half.spice
	signoff extract signoff/sampler.toml sampler_half

extracted-benches: build/extracted/sampler_half.spice build/netlist/sampler.spice build/netlist/tb_track.spice build/netlist/tb_droop.spice
	tclsh bench/extracted_half.tcl -work build/extracted-benches -cores $(EXTRACTED_JOBS) $<

# faults planted one at a time into copies of the demo layouts, outside CI;
# CHECK replaces the check command, with {gds}, {cell}, {generator} and {params}
COUNT ?= 24
fault-draw: layout
	@test -n "$(SEED)" || { echo "make fault-draw needs SEED=N" >&2; exit 2; }
	$(PYTHON) study/fault_draw.py --seed $(SEED) --count $(COUNT) --work build/fault-draw \
	    $(if $(CHECK),--check '$(CHECK)')

unit:
	tclsh tests/tcl/all.tcl

# CACE in its own venv, at the version of cace/requirements.txt
CACE_VENV = build/cace-venv
CACE_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

$(CACE_VENV)/bin/cace: cace/requirements.txt
	$(PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q -r cace/requirements.txt
	touch $@

# the schematic characterized over the five corners; CACE runs with --nofail so
# that a missed row still reaches the datasheet, and datasheet.py fails the
# target on any row or plot that has no figure
datasheet: $(CACE_VENV)/bin/cace
	rm -rf build/cace build/datasheet
	@mkdir -p $(XSCHEM_HOME)/.xschem
	$(PYTHON) cace/prepare.py signoff/sampler.limits.toml build/cace
	start=$$(date +%s); \
	HOME=$(XSCHEM_HOME) $(CACE_VENV)/bin/cace cace/sampler.yaml -s schematic -j $(CACE_JOBS) \
	    --nofail --no-progress-bar > build/cace/cace.log 2>&1; \
	status=$$?; seconds=$$(( $$(date +%s) - start )); \
	tail -n 60 build/cace/cace.log; \
	[ $$status -eq 0 ] || exit $$status; \
	$(CACE_VENV)/bin/python cace/datasheet.py $$(ls -d build/cace/runs/RUN_* | tail -n 1) build/datasheet $$seconds $(CACE_JOBS)

# the study's own tests, failing on any failed or skipped case
study-unit:
	@mkdir -p build/test
	tclsh tests/tcl/all.tcl -file 'study_*.test' > build/test/study-unit.out 2>&1; \
	    cat build/test/study-unit.out; \
	    grep -Eq '^all\.tcl:.*Skipped[[:space:]]+0[[:space:]]+Failed[[:space:]]+0$$' build/test/study-unit.out

test:
	tests/run

clean:
	rm -rf build
