# prithermdiff build and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptd_bias ptd_pair ptd_mirror ptd_dacunit ptd_dac ptd_window ptd_comp ptd_det \
         ptd_lsup ptd_lsdn ptd_heater ptd_lgate ptd_clamp ptd_ret
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl synth model test test-units main clean flow
all: netlists rtl synth layout extract model

netlists: $(NETLISTS)

# xschem wants its user folder; CI runs with an empty HOME. Our own symbols (ptd_dacunit in
# ptd_dac, ptd_det in ptd_lgate) are found through xschem/ on the library path; a cell's netlist
# holds its subcells.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

build/xschem/ptd_dac.spice: xschem/ptd_dacunit.sch xschem/ptd_dacunit.sym
build/xschem/ptd_lgate.spice: xschem/ptd_det.sch xschem/ptd_det.sym

# the README's test command: everything from source, the project's own tests and layout rules,
# then the sign-off of each configuration (the drawn blocks first: each takes a minute or two)
test: all test-units layout-rules check-top
	@status=0; \
	for c in $(DRAWN); do signoff run signoff/$$c.toml || status=$$?; done; \
	signoff run signoff/prithermdiff.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the main job: N0 with the amplifier idle, N1 after a 5 C step, at typical
main: all
	signoff sim signoff/prithermdiff.toml main --corner tt

# tests of the project's own measurement code; test_bias_loop reads ptd_bias's netlist
test-units: build/xschem/ptd_bias.spice
	tclsh tests/test_dtrange.tcl
	tclsh tests/test_dc_search.tcl
	tclsh tests/test_bias_loop.tcl
	tclsh tests/test_power_calc.tcl
	tclsh tests/test_temps.tcl
	tclsh tests/test_offop.tcl
	$(MAKE) --no-print-directory test-layout-rules
	tclsh tests/test_power_logic.tcl
	python3 tests/test_datasheet.py
	python3 tests/test_plot_stop.py
	tclsh tests/test_logic.tcl
	tclsh tests/test_flow_parse.tcl
	tclsh tests/test_model.tcl

rtl: build/rtl/ptd_digital

build/rtl/ptd_digital: rtl/ptd_digital.sv rtl/ptd_seq.sv rtl/ptd_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

# the Verilog-A core (OpenVAF) and the search's RTL for d_cosim, for the model bench
model: build/model/ptd_core.osdi build/model/ptd_search_cosim

build/model/ptd_core.osdi: model/ptd_core.va
	@mkdir -p build/model
	openvaf $< -o $@

build/model/ptd_search_cosim: model/ptd_search_cosim.sv rtl/ptd_search.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# the model's long records, outside CI, at the three corners (parameters from each corner's block
# simulation), one process a corner side by side; each writes its record into doc/, a failed corner
# included, and fails with it; linearity also writes doc/model/linearity.csv for doc/datasheet.py
#   make model-linearity   N1 - N0 against dT over +-15 C in 0.1 C steps (about 25 CPU-minutes)
#   make model-calib       200 mismatch draws of a calibration a corner (about 20 CPU-minutes)
MODEL_CORNERS ?= tt ss_cold ff_hot
.PHONY: model-linearity model-calib
model-linearity model-calib: model-%: all
	@rm -rf build/model_$* && mkdir -p build/model_$* doc/model; st=0; pids=""; \
	  for c in $(MODEL_CORNERS); do \
	    tclsh benches/model_records.tcl $* build/model_$* $$c > build/model_$*/$$c.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  for p in $$pids; do wait $$p || st=1; done; \
	  { echo "# written by make model-$* (benches/model_records.tcl) on commit $$(git rev-parse --short HEAD)"; \
	    for c in $(MODEL_CORNERS); do cat build/model_$*/$$c.log; done; echo "exit $$st"; } > doc/model_$*.txt; \
	  if [ $* = linearity ]; then \
	    { echo "# written by make model-linearity (benches/model_records.tcl) on commit $$(git rev-parse --short HEAD)"; \
	      echo "corner,dt_c,dn"; for c in $(MODEL_CORNERS); do cat build/model_$*/$$c/linearity.csv; done; \
	    } > doc/model/linearity.csv; fi; \
	  cat doc/model_$*.txt; test $$st = 0

# logic (ptd_seq and ptd_search, all on the switched rail): RTL compile check,
# synthesis to kit cells, the logic bench by hand
LOGIC := ptd_seq ptd_search
LOGIC_RTL := $(LOGIC:%=rtl/%.sv)

.PHONY: rtl-check test-logic
rtl-check:
	@mkdir -p build/rtl-check
	iverilog -g2012 -Wall -o build/rtl-check/logic.vvp $(LOGIC_RTL)

synth: $(LOGIC:%=build/syn/%.spice)

build/syn/ptd_seq.v build/syn/ptd_search.v build/syn/ptd_seq.ports build/syn/ptd_search.ports &: syn/synth.tcl $(LOGIC_RTL)
	@mkdir -p build/syn
	TMPDIR=/tmp yosys -q -c syn/synth.tcl

build/syn/%.spice: build/syn/%.v build/syn/%.ports syn/spice_netlist.tcl
	tclsh syn/spice_netlist.tcl $< build/syn/$*.ports $@

# the logic bench by hand (sign-off's bench 'logic', which CI runs: the self-checking bench and
# the reset test), each on the RTL and on the synthesised netlists; it prints its figures and
# fails only when it cannot run (sign-off judges the figures)
test-logic: synth
	tclsh benches/logic.tcl

# The drawn blocks: each block's Magic script (layout/BLOCK.tcl, on layout/common.tcl) places the
# kit's devices and wires them; the GDS gets the layers Magic leaves out of rhigh. The schematic
# for LVS is the block's SPICE: the core's with its three leaves, a leaf's xschem netlist.
# FIXGDS_BLOCK passes --no-rhigh for a block drawn without a resistor.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN := ptd_core ptd_window ptd_comp ptd_bias
FIXGDS_ptd_comp := --no-rhigh
.PHONY: layout layout-png layout-rules test-layout-rules extract test-core
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_sch.spice)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/fixgds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*_magic.log 2>&1 \
	  || { tail -20 build/layout/$*_magic.log; exit 1; }
	@grep -q '^$*: ' build/layout/$*_magic.log || { tail -20 build/layout/$*_magic.log; echo "$*.tcl did not finish"; exit 1; }
	$(PYTHON_EXE) layout/fixgds.py build/layout/$*_magic.gds $@ $(FIXGDS_$*)

build/layout/ptd_core_sch.spice: Makefile spice/ptd_core.spice build/xschem/ptd_pair.spice build/xschem/ptd_mirror.spice build/xschem/ptd_dac.spice
	@mkdir -p build/layout
	{ echo "* ptd_core and its leaves, for LVS (written by make from the xschem netlists)"; \
	  echo "* the estimated wire loads (cparasitic) are left out: the extraction has the drawn ones"; \
	  cat build/xschem/ptd_pair.spice build/xschem/ptd_mirror.spice build/xschem/ptd_dac.spice spice/ptd_core.spice \
	    | grep -v ' cparasitic '; } > $@

build/layout/%_sch.spice: build/xschem/%.spice
	@mkdir -p build/layout
	{ echo "* $*, for LVS (written by make from its xschem netlist)"; \
	  echo "* the estimated wire loads (cparasitic) are left out: the extraction has the drawn ones"; \
	  grep -v ' cparasitic ' $<; } > $@

# the specification's own measure of two kit rules (LU.b, space beside wide metal) on every drawn block
layout-rules: $(DRAWN:%=build/layout/%.gds)
	@for g in $^; do \
	  $(PYTHON_EXE) layout/rule_lub.py $$g && $(PYTHON_EXE) layout/rule_widemetal.py $$g || exit 1; \
	done

test-layout-rules:
	$(PYTHON_EXE) tests/test_layout_rules.py

# a picture of each drawn block for the datasheet, doc/BLOCK_layout.png
layout-png: $(DRAWN:%=build/layout/%.gds)
	@for b in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$b.gds doc/$${b}_layout.png || exit 1; done

# the extracted core, and each transducer's temperature offset on every finger of Mhot and Mref
extract: build/extracted/ptd_core_temps.spice

build/extracted/ptd_core_temps.spice: build/layout/ptd_core.gds build/layout/ptd_core_sch.spice layout/temps.tcl signoff/ptd_core.toml
	signoff extract -D temps= signoff/ptd_core.toml ptd_core
	tclsh layout/temps.tcl build/xschem/ptd_pair.spice build/extracted/ptd_core.spice $@

# the drawn core's own sign-off: DRC, LVS, extraction and its row (about 140 s of CPU)
test-core: netlists layout extract
	signoff run signoff/ptd_core.toml

# the top level loads whole in ngspice: every subcircuit found, every port count right
.PHONY: check-top
check-top: all
	tclsh tests/check_top.tcl

# The power bench's second run (the logic's own supply current, cells alone on vddsw) outside
# signoff, at typical, with the corner's header written here as signoff writes it:
#   make power-logic        the wake and 12 counting clocks, scaled to one search (about 5 CPU-minutes)
#   make power-logic-full   the whole search on the cells, which bounds the scaling (hours of CPU;
#                           not in CI); the figures go to build/power_logic_full/result.txt
KITMODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
.PHONY: power-logic power-logic-full
build/power_logic_%/header.spice:
	@mkdir -p $(@D)
	{ echo "* tt, as signoff writes a corner's header"; \
	  echo ".lib $(KITMODELS)/cornerMOSlv.lib mos_tt"; \
	  echo ".lib $(KITMODELS)/cornerMOShv.lib mos_tt"; \
	  echo ".lib $(KITMODELS)/cornerRES.lib res_typ"; \
	  echo ".lib $(KITMODELS)/cornerCAP.lib cap_typ"; \
	  echo ".lib $(KITMODELS)/cornerHBT.lib hbt_typ"; \
	  echo ".lib $(KITMODELS)/cornerDIO.lib dio_tt"; \
	  echo ".include $(KITMODELS)/sg13g2_bondpad.lib"; \
	  echo ".option seed=1 reltol=1e-4 method=gear"; \
	  echo ".temp 27"; echo ".param vdd=3.3"; echo ".param vddd=1.2"; } > $@

power-logic: synth build/power_logic_short/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/power_logic_short/header.spice SIGNOFF_DIR=$(CURDIR)/build/power_logic_short \
	  SIGNOFF_CORNER=tt tclsh benches/power_logic.tcl short > build/power_logic_short/result.txt 2>&1; \
	  status=$$?; cat build/power_logic_short/result.txt; exit $$status

power-logic-full: synth build/power_logic_full/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/power_logic_full/header.spice SIGNOFF_DIR=$(CURDIR)/build/power_logic_full \
	  SIGNOFF_CORNER=tt tclsh benches/power_logic.tcl full > build/power_logic_full/result.txt 2>&1; \
	  status=$$?; cat build/power_logic_full/result.txt; exit $$status

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
# (crossings/crossings.toml): the blocks four at a time, then calib, r6 and dtrange at every
# crossing six at a time; writes doc/crossings.md.
.PHONY: crossings
crossings: all layout extract
	bash crossings/run.sh

# the datasheet's electrical table and plots from one finished CI run (outside CI):
#   make datasheet RUN=/path/to/clone/build/signoff/prithermdiff
# matplotlib comes from the package registry into a virtual environment of the build
.PHONY: datasheet
build/plotenv/bin/python:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

datasheet: build/plotenv/bin/python
	@test -n "$(RUN)" || { echo "make datasheet RUN=<clone>/build/signoff/prithermdiff"; exit 1; }
	build/plotenv/bin/python doc/datasheet.py $(RUN) doc/model/linearity.csv
# the kit's stock ORFS flow on the gated logic (flow/flow.tcl), through detailed routing, timed at
# the slow and fast corners; in build/flow (about 2 minutes and 2.5 CPU-minutes). CI runs it as the
# bench 'flow' of signoff/prithermdiff.toml.
flow:
	tclsh flow/flow.tcl

# pictures of the leaves' schematics for the datasheet, doc/leaves/CELL.png (xschem's SVG export,
# rsvg-convert from Debian's librsvg2-bin, ImageMagick's convert); outside CI
.PHONY: leaf-png
leaf-png:
	@mkdir -p $(HOME)/.xschem
	bash doc/leaves/export.sh $(CELLS)
