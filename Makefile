# KARDIX build: netlists, logic, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := kx_bias kx_opamp kx_abbuf kx_rx kx_lshift kx_dec3 kx_mirror_p kx_mirror_n kx_boost kx_cmota
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all python netlists layout rtl test signoff sine check clean crossings flow datasheet sar-tb trim-yield

all: python netlists rtl

netlists: $(NETLISTS)

# python modules that the tools and tests import, installed into the interpreter that runs them
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	@touch $@

# each run gets its own undo store, since parallel xschem runs can cut a netlist short
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# layouts are drawn by their own Magic scripts, one per cell, run in build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kx_*.tcl))

layout: $(LAYOUTS)
all: layout

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout script $< wrote no $@"; exit 1; }

rtl: build/rtl/sar_trim_tb build/rtl/sar_tb

build/rtl/sar_trim_tb: rtl/kardix_trim.sv benches/sar_trim_tester.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sar_trim_tester rtl/kardix_trim.sv benches/sar_trim_tester.sv

# trim logic around the real-number model; PARAMS holds the model's corner parameters
PARAMS ?= tests/cases/kardix_tt.params

build/rtl/sar_tb: benches/kardix_spread.sv rtl/kardix_trim.sv model/kardix_driver.sv benches/kardix_tester.sv benches/sar_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sar_tb $^

sar-tb: build/rtl/sar_tb
	vvp -n build/rtl/sar_tb +params=$(PARAMS)

# trim yield over model dies at each corner's fitted parameters, outside CI; the first dies are
# run again at a fine step to check the run's step
DIES ?= 1000
SEED ?= 1
YIELD_STEP_NS ?= 50
FINE_DIES ?= 10
YIELD_CORNERS := tt slow fast

build/rtl/trim_yield_tb: benches/kardix_spread.sv rtl/kardix_trim.sv model/kardix_driver.sv benches/kardix_tester.sv benches/trim_yield_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s trim_yield_tb $^

trim-yield: python build/rtl/trim_yield_tb
	@mkdir -p build/trim_yield
	@for corner in $(YIELD_CORNERS); do \
	  params=tests/cases/kardix_$$corner.params; \
	  vvp -n build/rtl/trim_yield_tb +params=$$params +dies=$(DIES) +seed=$(SEED) \
	    +step_ns=$(YIELD_STEP_NS) +out=build/trim_yield/$$corner.txt || exit 1; \
	  vvp -n build/rtl/trim_yield_tb +params=$$params +dies=$(FINE_DIES) +seed=$(SEED) \
	    +step_ns=1 +out=build/trim_yield/$$corner.fine.txt || exit 1; \
	  $(PYTHON) tools/trim_yield.py build/trim_yield/$$corner.txt --fine build/trim_yield/$$corner.fine.txt \
	    --corner $$corner --command "make trim-yield DIES=$(DIES) SEED=$(SEED)" \
	    --output build/trim_yield/$$corner.rst || exit 1; \
	done
	cat $(YIELD_CORNERS:%=build/trim_yield/%.rst) > doc/trim_yield.rst

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/kardix.toml

sine: all
	signoff sim signoff/kardix.toml sine --corner tt
	$(PYTHON) tools/plot_sine.py build/signoff/kardix.sim.sine/spec/sine/tt doc/img/sine_tt.png

clean:
	rm -rf build

# the kit's isolated p-well junction without its series resistance, for the core
KIT_DIODES := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice
all: build/spice/kx_junctions.spice

build/spice/kx_junctions.spice: $(KIT_DIODES) tools/kit_junction.py
	@mkdir -p build/spice
	$(PYTHON) tools/kit_junction.py $(KIT_DIODES) $@

# stability benches open one loop of the core: copies with the cut nets as ports
CUTS := build/spice/kardix_core_cut_main.spice build/spice/kardix_core_cut_cm.spice build/spice/kardix_core_cut_boost.spice
all: $(CUTS)

build/spice/kardix_core_cut_main.spice: spice/kardix_core.spice tools/cut_net.py
	@mkdir -p build/spice
	$(PYTHON) tools/cut_net.py $< --name kardix_core_cut_main --cut v2@xbuf > $@

build/spice/kardix_core_cut_cm.spice: spice/kardix_core.spice tools/cut_net.py
	@mkdir -p build/spice
	$(PYTHON) tools/cut_net.py $< --name kardix_core_cut_cm --cut out@xcm > $@

build/spice/kardix_core_cut_boost.spice: spice/kardix_core.spice tools/cut_net.py
	@mkdir -p build/spice
	$(PYTHON) tools/cut_net.py $< --name kardix_core_cut_boost \
	  --cut gp@xmp --cut gc@xmp --cut gn@xmn --cut gcn@xmn > $@

# the project's test command: build, unit tests, sign-off of every configuration
check: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI; the table goes to doc/
CROSSINGS := tt_cold_low ss_hot_low ff_hot_low ff_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES := stab_main stab_cm stab_boost zout gmbw thd1m startup restart

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim crossings/kardix_crossings.toml $$bench --corner $$corner \
	        > build/crossings/$$bench.$$corner.log 2>&1; \
	      cat build/signoff/kardix_crossings.sim.$$bench/spec/$$bench/$$corner/*.log \
	        > build/crossings/$$bench.$$corner.run 2>/dev/null; \
	    done ) & \
	done; wait
	$(PYTHON) tools/crossings_table.py build/crossings $(CROSSINGS) > doc/crossings.rst

# kardix_trim through the OpenROAD flow, outside CI; results under build/flow
flow: python
	$(PYTHON) tools/flow.py

# the datasheet's own characterisation and curves, outside CI: figures at the three corners,
# curves at tt, each run's printed figures kept in build/datasheet
DATASHEET_CORNERS := tt slow fast
DATASHEET_FIGURES := noise psrr idle
DATASHEET_CURVES := gmbw zout startup codes sine

datasheet: all
	@mkdir -p build/datasheet
	@for bench in $(DATASHEET_FIGURES); do \
	  ( for corner in $(DATASHEET_CORNERS); do \
	      signoff sim signoff/kardix.toml $$bench --corner $$corner > build/datasheet/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; \
	for bench in $(DATASHEET_CURVES); do \
	  signoff sim signoff/kardix.toml $$bench --corner tt --samples 0 > build/datasheet/$$bench.tt.log 2>&1 & \
	done; wait
	$(PYTHON) tools/plot_datasheet.py build/signoff doc/img
	$(PYTHON) tools/plot_sine.py build/signoff/kardix.sim.sine/spec/sine/tt doc/img/sine_tt.png

# model THD against frequency and amplitude at each corner, outside CI; each corner's parameter
# file comes from the model bench, run one corner at a time since they share one sim folder
MODEL_CORNERS := tt slow fast
MODEL_SOURCES := tools/model_fit.py $(wildcard benches/model_*.sp) benches/thd.inc benches/thd1m.sp \
  model/kardix_driver.sv model/kardix_driver_tb.sv spice/kardix_core.spice $(NETLISTS) $(LAYOUTS)

.PHONY: model-thd
model-thd: python $(MODEL_CORNERS:%=build/model/%.params) tools/model_thd.py
	@mkdir -p doc/img
	$(PYTHON) tools/model_thd.py build/model doc/model_thd.rst doc/img/model_thd.png

build/model/slow.params: | build/model/tt.params
build/model/fast.params: | build/model/slow.params

build/model/%.params: $(MODEL_SOURCES)
	@mkdir -p build/model
	signoff sim signoff/kardix.toml model --corner $* > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }
	cp build/signoff/kardix.sim.model/spec/model/$*/command.log build/model/$*.out
	cp build/signoff/kardix.sim.model/spec/model/$*/kardix.params $@
