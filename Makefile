SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:

# the layout script keeps two magic runs going and signoff spreads its own
# runs over the cores, so make itself never needs more than two jobs
MAKEFLAGS += -j2

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CASES := tests/cases/primitives.tcl
LIBRARY := $(wildcard lib/*.tcl)
LAYOUT := $(wildcard layout/*.tcl)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym xschem/*.tcl xschem/xschemrc)
SIGNOFF_RUNS := primitives rx_channel

.PHONY: all layout netlist lvs-klayout test clean

all: layout netlist

layout: build/gds/.built

netlist: build/netlist/.built build/netlist_klayout/.built

# runs a build script, then counts its files against the size cases, because
# a tool that stops early can still exit 0
define build_step
	rm -rf $(2)
	mkdir -p $(2) build/log
	echo "$(1): $(3) (log in build/log/$(1).log)"
	if ! timeout 1200 $(3) </dev/null >build/log/$(1).log 2>&1; then
	    tail -n 60 build/log/$(1).log
	    echo "$(1): $(3) failed"
	    exit 1
	fi
	cases=$$(echo 'source $(CASES); puts [llength $$cases]' | tclsh)
	built=$$(find $(2) -maxdepth 1 -name '*.$(4)' | wc -l)
	if (( built < cases )); then
	    tail -n 60 build/log/$(1).log
	    echo "$(1): $$built files for $$cases size cases"
	    exit 1
	fi
	echo "$(1): $$built files in $(2)"
	touch $(2)/.built
endef

# one magic run for each size case, two at a time
build/gds/.built: layout/primitives.tcl $(LAYOUT) $(LIBRARY) $(CASES)
	@$(call build_step,layout,build/gds,tclsh layout/primitives.tcl 2,gds)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/.built: xschem/netlist.tcl $(SCHEMATICS) $(LIBRARY) $(CASES)
	@: "$${HOME:?HOME must name a writable folder for xschem}"
	mkdir -p "$$HOME/.xschem"
	$(call build_step,netlist,build/netlist,tclsh xschem/netlist.tcl,spice)

# the same netlists in the form that the kit's KLayout LVS deck reads, for the
# cases with devices only
build/netlist_klayout/.built: build/netlist/.built checks/klayout_lvs.tcl
	@rm -rf build/netlist_klayout
	tclsh checks/klayout_lvs.tcl netlist </dev/null
	touch $@

# the kit's KLayout LVS deck on every size case with devices, two at a time
lvs-klayout: all
	@tclsh checks/klayout_lvs.tcl run </dev/null

# every step runs after a failure too, so that one CI run shows all of them
# a run is finished only when its last line starts SIGNOFF PASS or SIGNOFF OPEN
test: all
	@status=0
	mkdir -p build/log

	echo "unit tests: tclsh tests/all.tcl"
	tclsh tests/all.tcl </dev/null || status=1

	if compgen -G 'tests/test_*.py' >/dev/null; then
	    echo
	    echo "unit tests: $(PYTHON) -m pytest tests"
	    $(PYTHON) -m pytest -q tests </dev/null || status=1
	fi

	echo
	echo "guard rings: $(PYTHON) checks/rings.py build/gds/*.gds"
	$(PYTHON) checks/rings.py build/gds/*.gds </dev/null || status=1

	echo
	echo "matched surroundings: $(PYTHON) checks/surroundings.py"
	$(PYTHON) checks/surroundings.py --cases $(CASES) --gds build/gds </dev/null || status=1

	echo
	echo "gate centroids: $(PYTHON) checks/centroid.py"
	$(PYTHON) checks/centroid.py --cases $(CASES) --gds build/gds </dev/null || status=1

	echo
	echo "kit LVS deck: tclsh checks/klayout_lvs.tcl run"
	tclsh checks/klayout_lvs.tcl run </dev/null || status=1

	for name in $(SIGNOFF_RUNS); do
	    echo
	    echo "sign-off: signoff run signoff/$$name.toml"
	    start=$$(date +%s)
	    signoff run signoff/$$name.toml </dev/null 2>&1 | tee build/log/signoff_$$name.log || status=1
	    verdict=$$(tail -n 1 build/log/signoff_$$name.log)
	    echo "sign-off $$name: $$(( $$(date +%s) - start )) s wall time"
	    case $$verdict in
	        "SIGNOFF PASS"* | "SIGNOFF OPEN"*) ;;
	        *) status=1 ;;
	    esac
	done

	echo
	echo "capacitor hand calculation: tclsh checks/cap_hand.tcl (the slice's CF array and the earlier one, tt)"
	for name in cap5_cf_dense cap5_cf; do \
	    tclsh checks/cap_hand.tcl build/signoff/primitives/spec/caparray/tt/run.log $$name </dev/null || status=1; \
	done

	echo
	echo "offset hand calculation: tclsh checks/offset_hand.tcl (tt samples)"
	tclsh checks/offset_hand.tcl $$(ls -v build/signoff/rx_channel/spec/offset/tt_sample_*/run.log 2>/dev/null) </dev/null || status=1

	echo
	echo "open items (signoff/pending):"
	cat signoff/pending
	exit $$status

clean:
	rm -rf build
