# divsar build and run targets
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SEED ?= 7
CONFIG := signoff/divsar.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist layout pex typ corners mc test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, and netlists started together need the memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# Magic waits for input after a script error, so stdin is closed to make it quit
layout:
	@mkdir -p build/layout
	rm -f build/layout/comparator.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/comparator.gds || { echo "magic wrote no GDS (see build/layout/magic.log)"; exit 1; }

# Every step runs, since signoff sim fails a bench with an unmeasured row; the verdict comes at the end
pex: netlist layout
	@status=0; \
	signoff run signoff/comparator.toml --only drc,lvs,pex || status=1; \
	signoff sim $(CONFIG) decision --corner typ || status=1; \
	signoff sim $(CONFIG) noise --corner typ || status=1; \
	signoff sim $(CONFIG) offsets --corner typ --samples 2 --seed $(SEED) || status=1; \
	exit $$status

typ: netlist
	signoff sim $(CONFIG) levels --corner typ
	signoff sim $(CONFIG) sine --corner typ

corners: netlist
	for corner in slow_cold slow_hot fast_cold; do signoff sim $(CONFIG) levels --corner $$corner || exit 1; done

# the reference and eight more comparators; signoff draws at least two samples
mc: netlist
	DIVSAR_COMPARATORS=9 signoff sim $(CONFIG) offsets --corner typ --samples 2 --seed $(SEED)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
