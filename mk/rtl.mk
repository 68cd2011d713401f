RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/bitsill_ctrl.sv
RTL_COSIM   := rtl/bitsill_ctrl_cosim.sv
RTL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_WARMUP  := $(shell sed -n 's/^ *localparam int WARMUP = \([0-9]*\);.*/\1/p' $(RTL_SOURCES))

.PHONY: rtl-cosim rtl-test rtl-bench rtl-reset rtl-synth rtl-gate-test rtl-power

# verilator shared library for d_cosim
rtl-cosim: $(RTL_BUILD)/bitsill_ctrl_cosim.so

# vlnggen names its output after the first .v argument, and these sources are .sv, so the
# library comes out as .so in its own folder and is renamed here
$(RTL_BUILD)/bitsill_ctrl_cosim.so: $(RTL_COSIM) $(RTL_SOURCES)
	rm -rf $(RTL_BUILD)/cosim
	mkdir -p $(RTL_BUILD)/cosim
	cd $(RTL_BUILD)/cosim && ngspice vlnggen -- --top-module bitsill_ctrl_cosim \
		$(abspath $(RTL_COSIM)) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f $(RTL_BUILD)/cosim/.so || (cat $(RTL_BUILD)/cosim/vlnggen.log; false)
	mv $(RTL_BUILD)/cosim/.so $@

# directed frame test in icarus
rtl-test: $(RTL_BUILD)/tb_frame.vvp
	vvp -n $< > $(RTL_BUILD)/tb_frame.log; status=$$?; cat $(RTL_BUILD)/tb_frame.log; exit $$status
	grep -q '^PASS$$' $(RTL_BUILD)/tb_frame.log

$(RTL_BUILD)/tb_frame.vvp: $(RTL_SOURCES) tests/rtl/tb_frame.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Ptb_frame.WARMUP=$(RTL_WARMUP) -o $@ $^

# verilator bench against the model's words, and the reset test in icarus
rtl-bench:
	$(PYTHON) -m benches.rtl_bench

rtl-reset:
	$(PYTHON) -m benches.rtl_reset

# gate netlist on the typical library
rtl-synth: $(RTL_BUILD)/bitsill_ctrl.v

$(RTL_BUILD)/bitsill_ctrl.v: $(RTL_SOURCES) rtl/synth.tcl
	mkdir -p $(RTL_BUILD)
	RTL_LIBERTY=$(RTL_LIBERTY) yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl
	test -s $@

# the same test on the gate netlist, timing checks off since icarus cannot read the cells' specify blocks
rtl-gate-test: $(RTL_BUILD)/tb_gate.vvp
	vvp -n $< > $(RTL_BUILD)/tb_gate.log; status=$$?; cat $(RTL_BUILD)/tb_gate.log; exit $$status
	grep -q '^PASS$$' $(RTL_BUILD)/tb_gate.log

$(RTL_BUILD)/tb_gate.vvp: $(RTL_BUILD)/bitsill_ctrl.v tests/rtl/tb_frame.sv
	iverilog -g2012 -gno-specify -Ptb_frame.WARMUP=$(RTL_WARMUP) -o $@ $< $(RTL_CELLS)/sg13g2_stdcell.v $(RTL_CELLS)/sg13g2_udp.v \
		tests/rtl/tb_frame.sv 2> $(RTL_BUILD)/tb_gate_compile.log

$(RTL_BUILD)/frame.vcd: $(RTL_BUILD)/tb_gate.vvp
	vvp -n $< +vcd=$@ > $(RTL_BUILD)/tb_gate_vcd.log
	grep -q '^vcd = ' $(RTL_BUILD)/tb_gate_vcd.log

# power of the gate netlist at the activity of two OSR-512 frames
rtl-power: $(RTL_BUILD)/bitsill_ctrl.v $(RTL_BUILD)/frame.vcd rtl/power.tcl
	RTL_LIBERTY=$(RTL_LIBERTY) RTL_VCD=$(RTL_BUILD)/frame.vcd sta -no_init -exit rtl/power.tcl \
		| tee $(RTL_BUILD)/power.log
	grep -q '^ctrl_ua = ' $(RTL_BUILD)/power.log
