PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
export TMPDIR := /tmp

LEAVES := rectifier cap_bank sample_hold comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/search_logic.spice

.PHONY: all netlists sim test unit stress far-start clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory when runs start together
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/synth/search_logic.v: rtl/search_logic.sv rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -c rtl/synth.tcl -l build/synth/yosys.log

build/netlist/search_logic.spice: build/synth/search_logic.v tools/verilog_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) tools/verilog_to_spice.py $< $(STDCELLS)/spice/sky130_fd_sc_hd.spice > $@.tmp
	mv $@.tmp $@

sim: netlists
	signoff sim signoff/coorec.toml search --corner tt

unit: build/synth/search_logic.v
	$(PYTHON) -m pytest -q benches/tests tools/tests
	tests/rtl/run.sh
	tests/rtl/run.sh gates

test: netlists unit
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# rewrites the device stress section of the harvest deck after a block change
stress: build/netlist/rectifier.spice build/netlist/cap_bank.spice
	$(PYTHON) benches/write_stress.py

# search runs from three codes below and above the best at every corner, outside CI
far-start: netlists
	@for corner in tt ss_cold ff_hot; do for offset in -3 3; do \
	  echo "== search from best $$offset at $$corner"; \
	  SEARCH_START_OFFSET=$$offset signoff sim signoff/coorec.toml search --corner $$corner \
	    --out build/signoff/far$$offset.$$corner || true; \
	done; done

clean:
	rm -rf build
