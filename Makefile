STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL := rtl/necstep_logic.sv rtl/therm_decode.sv rtl/trim_search.sv
LOGIC := build/logic

.PHONY: all test staircase signoff clean

all: $(LOGIC)/necstep.vvp $(LOGIC)/necstep_logic.spice build/tester/search_cosim.vvp

$(LOGIC)/necstep.vvp: rtl/necstep_cosim.sv $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

$(LOGIC)/necstep_logic.json: flow/synth.tcl $(RTL)
	mkdir -p $(LOGIC)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/necstep_logic.spice: $(LOGIC)/necstep_logic.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice necstep_logic $@

build/tester/search_cosim.vvp: benches/tester/search_cosim.sv benches/tester/level_search.sv $(RTL)
	mkdir -p build/tester
	iverilog -g2012 -s search_cosim -o $@ $^

test: all
	python3 -m pytest -q tests

staircase: all
	signoff sim signoff/necstep.toml staircase --corner tt

signoff: all
	signoff run signoff/necstep.toml

clean:
	rm -rf build
