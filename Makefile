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

.PHONY: all layout netlist test clean

all: layout netlist

layout: build/gds/.built

netlist: build/netlist/.built

# one magic run for each size case, two at a time; a run that fails or never
# prints its cell fails the build
build/gds/.built: layout/primitives.tcl $(LAYOUT) $(LIBRARY) $(CASES)
	@rm -rf build/gds
	mkdir -p build/gds build/log
	echo "layout: tclsh layout/primitives.tcl (logs in build/log/layout*.log)"
	if ! timeout 1200 tclsh layout/primitives.tcl 2 </dev/null >build/log/layout.log 2>&1; then
	    tail -n 60 build/log/layout.log
	    echo "layout: layout/primitives.tcl failed"
	    exit 1
	fi

	cases=$$(echo 'source $(CASES); puts [llength $$cases]' | tclsh)
	built=$$(find build/gds -maxdepth 1 -name '*.gds' | wc -l)
	if (( built < cases )); then
	    tail -n 60 build/log/layout.log
	    echo "layout: $$built GDS files for $$cases size cases"
	    exit 1
	fi
	echo "layout: $$built GDS files in build/gds"
	touch $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/.built: xschem/netlist.tcl $(SCHEMATICS) $(LIBRARY) $(CASES)
	@: "$${HOME:?HOME must name a writable folder for xschem}"
	mkdir -p "$$HOME/.xschem"
	rm -rf build/netlist
	mkdir -p build/netlist build/log
	echo "netlist: tclsh xschem/netlist.tcl (log in build/log/netlist.log)"
	if ! timeout 1200 tclsh xschem/netlist.tcl </dev/null >build/log/netlist.log 2>&1; then
	    tail -n 60 build/log/netlist.log
	    echo "netlist: xschem/netlist.tcl failed"
	    exit 1
	fi

	cases=$$(echo 'source $(CASES); puts [llength $$cases]' | tclsh)
	built=$$(find build/netlist -maxdepth 1 -name '*.spice' | wc -l)
	if (( built < cases )); then
	    tail -n 60 build/log/netlist.log
	    echo "netlist: $$built netlists for $$cases size cases"
	    exit 1
	fi
	echo "netlist: $$built netlists in build/netlist"
	touch $@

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
	echo "open items (signoff/pending):"
	cat signoff/pending
	exit $$status

clean:
	rm -rf build
