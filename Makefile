PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
export TMPDIR := /tmp

LEAVES := rectifier cap_bank sample_hold comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/search_logic.spice
DRAWN := rectifier cap_bank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/pex/%.spice)
PICTURES := $(DRAWN:%=doc/layout_%.png)
PYTHON_EXE ?= python3

.PHONY: all netlists layouts extracted pictures plots sim test unit far-start offset-search crossings startup model-record clean

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

extracted: $(EXTRACTED)

pictures: $(PICTURES)

# xschem needs a .xschem folder in HOME, and undo in memory when runs start together
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# magic runs in the build folder, so whatever it writes besides the GDS stays there
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }

# magic's flat extraction, with the rf route resistance and the pocket junctions added
POCKETS_rectifier := --pockets build/layout/rectifier.pockets
BLOCKS_rectifier := --blocks x1=x1_ x2=x2_ x3=x3_ rail1=xrail_ rail2=xrail_
BLOCKS_cap_bank := --blocks bank=
build/pex/%.spice: build/layout/%.gds build/netlist/%.spice layout/annotate.py layout/route_resistance.py
	signoff extract signoff/$*.toml $* -D pex= --to build/extracted
	$(PYTHON) layout/annotate.py build/extracted/$*.spice $* $@ --routes build/layout/$*.routes \
	  --ports rfp rfn $(BLOCKS_$*) $(POCKETS_$*)

# committed pictures, remade only by hand with make pictures
doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp $@

build/synth/search_logic.v: rtl/search_logic.sv rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -c rtl/synth.tcl -l build/synth/yosys.log

# routed netlist of the logic from the stock OpenROAD flow, which also prints its figures
build/flow/search_logic.v: rtl/search_logic.sv $(wildcard flow/*)
	sh flow/run.sh $(@D)

build/netlist/search_logic.spice: build/flow/search_logic.v tools/verilog_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) tools/verilog_to_spice.py $< $(STDCELLS)/spice/sky130_fd_sc_hd.spice > $@.tmp
	mv $@.tmp $@

sim: netlists
	signoff sim signoff/coorec.toml search --corner tt

unit: build/synth/search_logic.v
	$(PYTHON) -m pytest -q benches/tests tools/tests layout/tests
	tests/rtl/run.sh
	tests/rtl/run.sh gates
	tests/junction/run.sh

test: netlists extracted unit
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# search runs from three codes below and above the best at every corner, outside CI
FAR_CORNERS ?= tt ss_cold ff_hot
far-start: netlists
	@for corner in $(FAR_CORNERS); do for offset in -3 3; do \
	  echo "== search from best $$offset at $$corner"; \
	  SEARCH_START_OFFSET=$$offset signoff sim signoff/coorec.toml search --corner $$corner \
	    --out build/signoff/far$$offset.$$corner || true; \
	done; done

# search at tt from one below the best with one comparator input device shifted by plus and
# minus three sigma of the offset bench's figure, outside CI
CMP_SIGMA_MV ?= 4.77
offset-search: netlists
	@for sign in 1 -1; do \
	  shift=$$($(PYTHON) -c "print($$sign * 3 * $(CMP_SIGMA_MV))"); \
	  echo "== search with the comparator shifted by $$shift mV at tt"; \
	  SEARCH_CMP_SHIFT_MV=$$shift signoff sim signoff/coorec.toml search --corner tt \
	    --out build/signoff/offset$$sign.tt || true; \
	done

# harvest at -15 dBm with its start-up run from 0 V as long as the row's 50 us, outside CI
startup: netlists
	@for corner in tt ss_cold ff_hot; do \
	  echo "== start-up over 50 us at $$corner"; \
	  HARVEST_STARTUP_CYCLES=40000 signoff sim signoff/coorec.toml harvest --corner $$corner \
	    --at prf_dbm=-15 --at rload=100000 --out build/signoff/startup.$$corner || true; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI; the harvest at -15 dBm
CROSSINGS ?= ss_cold_high ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES ?= bank decide rail harvest
crossings: netlists
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  if [ $$bench = harvest ]; then at="--at prf_dbm=-15 --at rload=100000"; else at=; fi; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$at \
	    --out build/signoff/crossing.$$bench.$$corner || true; \
	done; done

# model searches over a fine pad grid from the tables of a model bench run, outside CI
MODEL_RUN ?= build/signoff/coorec/spec/model
model-record:
	$(PYTHON) benches/model_record.py $(MODEL_RUN)

# the datasheet's plots from the run folders of a signoff run of coorec, remade only by hand
SIGNOFF_RUN ?= build/signoff/coorec
plots:
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) doc

clean:
	rm -rf build
