# elver-size build

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.ONESHELL:

TCLSH ?= tclsh
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT = designs/diode_comparator/layout/diode_comparator.tcl
GDS = build/gds/diode_comparator.gds
NETLIST = build/netlist/diode_comparator.spice
SWITCHES = build/netlist/stage.spice
TABLES = build/lut/sg13_hv_nmos_0.45u.lut build/lut/sg13_hv_pmos_0.45u.lut
PAIR_TABLE = build/lut/sg13_hv_pmos_2u.lut
STAGE = -f0 125k -q 29 -rs 9.66 -vemf 261m -vrect 1.8
COMP = -vrect 1.8 -iq 5u -trip 25m
SIGNED_OFF = $(COMP) -hyst 30m
CACE_VERSION = 2.13.0
CACE_VENV = build/cace-venv
PYTHON_EXE ?= python3

# Commands that apt installs, with their Debian package
APT_TOOLS = tclsh:tcl rsync:rsync patch:patch gnuplot:gnuplot-nox python3:python3

# EDA tools are taken from the machine only, because signoff runs the
# builds on PATH and a second copy from apt would differ from them.
MACHINE_TOOLS = ngspice xschem magic netgen klayout signoff

.PHONY: all deps netlist schematic layout check-layout stage comp sizing views test signoff clean cace sheet

all: deps
	$(MAKE) netlist layout check-layout stage comp cace

deps:
	@packages=()

	# Collect missing Debian packages
	for pair in $(APT_TOOLS); do
	    if ! command -v "$${pair%%:*}" > /dev/null; then
	        packages+=("$${pair#*:}")
	    fi
	done
	tcllib_check='exit [catch {package require yaml; package require json}]'
	if ! echo "$$tcllib_check" | tclsh > /dev/null 2>&1; then
	    packages+=(tcllib)
	fi
	if ! python3 -c 'import ensurepip, venv' > /dev/null 2>&1; then
	    packages+=(python3-venv)
	fi

	# Install them with apt-get
	if (( $${#packages[@]} )); then
	    echo "deps: installing $${packages[*]}"
	    if ! command -v apt-get > /dev/null; then
	        echo "deps: apt-get is missing, so $${packages[*]} must be installed by hand"
	        exit 1
	    fi
	    apt-get update -qq
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "$${packages[@]}"
	else
	    echo "deps: tclsh, rsync, patch, gnuplot, tcllib and python3 with venv are present"
	fi

	# Check the machine tools and the kit
	missing=0
	if ! echo "$$tcllib_check" | tclsh > /dev/null 2>&1; then
	    echo "deps: tclsh cannot load yaml and json from tcllib"
	    missing=1
	fi
	for tool in $(MACHINE_TOOLS); do
	    if command -v "$$tool" > /dev/null; then
	        echo "deps: $$tool is $$(command -v $$tool)"
	    else
	        echo "deps: $$tool is not on PATH and is not an apt package of this project, so it must be installed by hand"
	        missing=1
	    fi
	done
	if [[ -z "$${PDK_ROOT:-}" || ! -d "$${PDK_ROOT:-}/ihp-sg13g2" ]]; then
	    echo "deps: PDK_ROOT must name a folder that contains ihp-sg13g2"
	    missing=1
	fi
	exit $$missing

netlist schematic layout: export PDK = ihp-sg13g2

# Rebuild the schematic from the sizing, then netlist it with xschem
netlist:
	rm -f $(NETLIST) $(SWITCHES) build/xschem/diode_comparator.sch build/xschem/diode_comparator.sym
	$(TCLSH) scripts/netlist.tcl schematic -dir build/xschem
	$(TCLSH) scripts/netlist.tcl spice -dir build/xschem
	$(TCLSH) scripts/netlist.tcl stage
	test -s $(NETLIST) || { echo "netlist: scripts/netlist.tcl wrote no $(NETLIST)"; exit 1; }
	test -s $(SWITCHES) || { echo "netlist: scripts/netlist.tcl wrote no $(SWITCHES)"; exit 1; }

# Build the device tables that stage and comp read, again when the grid or
# the table's writer changes
build/lut/%_0.45u.lut: lib/elver/lut.tcl
	bin/elver-size lut -dev $* -l 0.45u

build/lut/%_2u.lut: lib/elver/lut.tcl
	bin/elver-size lut -dev $* -l 2u

# Size the power stage into build/ and run its width sweep
stage: $(TABLES)
	rm -f build/receiver/stage.tcl
	bin/elver-size stage $(STAGE) -o build/receiver/stage.tcl -check

# Size the comparator into build/ at both hysteresis settings, each with
# its trip check. The signed-off block is the 30 mV one.
comp: $(TABLES) $(PAIR_TABLE)
	rm -rf build/comp
	bin/elver-size comp $(SIGNED_OFF) -o build/comp/sizing.tcl -xschem build/comp/xschem -check
	bin/elver-size comp $(COMP) -hyst 20m -o build/comp/hyst_20m/sizing.tcl -xschem build/comp/hyst_20m/xschem -check

# Write the committed sizing, schematic and symbol of the signed-off point,
# after a change of comp (the fault builds run it on their copies)
sizing: $(TABLES) $(PAIR_TABLE)
	bin/elver-size comp $(SIGNED_OFF) -jobs 2

# Run by the sizing step only
schematic:
	$(TCLSH) scripts/netlist.tcl schematic

# Remove the old GDS first, because Magic exits 0 even when its script fails
layout:
	test -f $(MAGICRC) || { echo "layout: no Magic rc file at $(MAGICRC), check PDK_ROOT"; exit 1; }
	mkdir -p build/gds
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_SCRIPT) < /dev/null
	test -s $(GDS) || { echo "layout: Magic wrote no $(GDS)"; exit 1; }

# Check the pair and mirror as drawn, with KLayout's Python
check-layout:
	$(PYTHON_EXE) scripts/check_layout.py $(GDS)

test:
	$(TCLSH) tests/run.tcl

# Install CACE from PyPI into build/, at the version that the datasheet was run with
cace: $(CACE_VENV)/bin/cace

$(CACE_VENV)/bin/cace:
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet cace==$(CACE_VERSION)
	$(CACE_VENV)/bin/cace --version

# Write the datasheet and run it with CACE on the schematic netlist
sheet: cace
	PATH="$(CURDIR)/$(CACE_VENV)/bin:$$PATH" bin/elver-size sheet comp -runner cace

# Copy the rebuilt hand-over views over the committed ones
views: netlist layout
	cp build/xschem/diode_comparator.sch build/xschem/diode_comparator.sym designs/diode_comparator/xschem/
	cp build/lef/diode_comparator.lef designs/diode_comparator/lef/

signoff:
	signoff run signoff/diode_comparator.toml

clean:
	rm -rf build
