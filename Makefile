STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL := rtl/necstep_logic.sv rtl/therm_decode.sv rtl/trim_search.sv
LOGIC := build/logic

.PHONY: all test staircase stretch transfer trim agreement nominal-params signoff crossed layout layout-plot clean

all: $(LOGIC)/necstep.vvp $(LOGIC)/logic_model.inc $(LOGIC)/necstep_logic.spice build/tester/tester_cosim.vvp \
	build/bias/bias_loops.spice build/gds/core.gds

$(LOGIC)/necstep.vvp: rtl/necstep_cosim.sv $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

# the d_cosim model line, with the absolute path that ngspice needs
$(LOGIC)/logic_model.inc: $(LOGIC)/necstep.vvp
	echo '.model necstep_logic d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"] delay=150p' > $@

$(LOGIC)/necstep_logic.json: flow/synth.tcl $(RTL)
	mkdir -p $(LOGIC)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/necstep_logic.spice: $(LOGIC)/necstep_logic.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice necstep_logic $@

build/tester/tester_cosim.vvp: benches/tester/tester_cosim.sv benches/tester/tester.sv $(RTL)
	mkdir -p build/tester
	iverilog -g2012 -s tester_cosim -o $@ $^

build/bias/bias_loops.spice: cells/bias.spice benches/bias_loops.py
	mkdir -p build/bias
	python3 benches/bias_loops.py $< $@

test: all
	python3 -m pytest -q tests

staircase: all
	signoff sim signoff/necstep.toml staircase --corner tt

# outer transitions trimmed and at LSB code 8 at every corner, outside the sign-off, recorded in the README
transfer: all
	signoff sim signoff/necstep.toml transfer --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/transfer

# the trim rows on their 8 mismatch samples at every corner, outside the sign-off, recorded in the README
trim: all
	signoff sim benches/sweeps.toml trim --out build/trim

# the wide mode's procedure and staircase at tt, outside the sign-off, recorded in the README
stretch: all
	signoff sim benches/sweeps.toml stretch --corner tt --out build/stretch

# the model's transitions against the transistors at every corner, outside the sign-off, recorded in the README
agreement: all
	signoff sim benches/sweeps.toml model --out build/agreement

# the model's typical parameters from the block runs at tt, for the logic bench; commit the result
nominal-params: all
	signoff sim benches/sweeps.toml blocks --corner tt --out build/blocks
	cp build/blocks/spec/blocks/tt/nominal.params model/nominal.params

signoff: all
	signoff run signoff/necstep.toml
	signoff run signoff/necstep_core.toml

# block benches at the crossings outside the locked corners, recorded in the README
crossed: all
	python3 benches/crossed.py build/crossed tracking_bias stability startup ta

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/core.gds

# The kit's PCell library writes a preprocessed module under one fixed name in the temporary
# folder and removes it after use, so each build takes a folder of its own.
build/gds/core.gds: layout/core.py cells/core.spice cells/delay_pair.spice cells/time_amp.spice
	mkdir -p build/gds/tmp
	TMPDIR=$(CURDIR)/build/gds/tmp $(KLAYOUT) -r layout/core.py

layout-plot: build/gds/core.gds
	$(KLAYOUT) -r layout/plot.py

clean:
	rm -rf build
