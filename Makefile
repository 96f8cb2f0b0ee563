# prithermdiff build and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptd_bias ptd_pair ptd_mirror ptd_dac ptd_window ptd_comp \
         ptd_lsup ptd_lsdn ptd_heater ptd_lgate ptd_clamp ptd_ret
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl synth test test-units main clean
all: netlists rtl synth

netlists: $(NETLISTS)

# xschem wants its user folder; CI runs with an empty HOME
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# the README's test command: everything from source, then sign-off
test: all test-units test-logic
	@status=0; signoff run signoff/prithermdiff.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the main job: N0 with the amplifier idle, N1 after a 5 C step, at typical
main: all
	signoff sim signoff/prithermdiff.toml main --corner tt

# tests of the project's own measurement code
test-units:
	tclsh tests/test_dtrange.tcl

rtl: build/rtl/ptd_digital

build/rtl/ptd_digital: rtl/ptd_digital.sv rtl/ptd_keep.sv rtl/ptd_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

# logic: RTL compile check, synthesis to kit cells, smoke testbench
LOGIC := ptd_keep ptd_search
LOGIC_RTL := $(LOGIC:%=rtl/%.sv)

.PHONY: rtl-check test-logic
rtl-check:
	@mkdir -p build/rtl-check
	iverilog -g2012 -Wall -o build/rtl-check/logic.vvp $(LOGIC_RTL)

synth: $(LOGIC:%=build/syn/%.spice)

build/syn/ptd_keep.v build/syn/ptd_search.v build/syn/ptd_keep.ports build/syn/ptd_search.ports &: syn/synth.tcl $(LOGIC_RTL)
	@mkdir -p build/syn
	TMPDIR=/tmp yosys -q -c syn/synth.tcl

build/syn/%.spice: build/syn/%.v build/syn/%.ports syn/spice_netlist.tcl
	tclsh syn/spice_netlist.tcl $< build/syn/$*.ports $@

test-logic:
	tclsh tests/logic_smoke.tcl
