# Calibration logic: synthesis to hd cells, SPICE netlist and Icarus benches

LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS := clk rst_n ref_ok c range2 t_next t_now_n pulse_next class_code=class cal_done class_flag step dirp dirn

.PHONY: logic logic-bench logic-reset logic-gates logic-cosim

logic: build/logic/ts_cal_logic.spice logic-cosim

# the Yosys script reads the liberty file through a link, because it cannot expand PDK_ROOT
build/logic/ts_cal_logic.spice: rtl/ts_cal_logic.sv synth/ts_cal_logic.ys python/logic_netlist.py
	@mkdir -p $(@D)
	ln -sf $(LOGIC_LIB) build/logic/hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/ts_cal_logic.yosys.log -s synth/ts_cal_logic.ys
	$(PYTHON) python/logic_netlist.py build/logic/ts_cal_logic.json $(LOGIC_CELLS) $@ \
		--top ts_cal_logic --ports "$(LOGIC_PORTS)"

# The logic bench runs the converter model with its own case file for each range.
LOGIC_CASES := tests/cases/model_logic_low.params tests/cases/model_logic_high.params
LOGIC_CASE_FLAGS := -Ptb_ts_cal_logic.LowParams='"$(word 1,$(LOGIC_CASES))"' \
	-Ptb_ts_cal_logic.HighParams='"$(word 2,$(LOGIC_CASES))"'

# Both benches print their figure last. vvp exits 0 even after a failed check, so the
# grep only tells whether the simulation ran to its end.
logic-bench: tests/logic/tb_ts_cal_logic.sv rtl/ts_cal_logic.sv model/ts_dac_model.sv $(LOGIC_CASES)
	@mkdir -p build/logic
	iverilog -g2012 $(LOGIC_CASE_FLAGS) -o build/logic/tb_ts_cal_logic.vvp $(filter %.sv,$^)
	vvp -n build/logic/tb_ts_cal_logic.vvp | tee build/logic/tb_ts_cal_logic.log
	@grep -q '^failures = [0-9]' build/logic/tb_ts_cal_logic.log

logic-reset: tests/logic/tb_ts_cal_logic_reset.sv rtl/ts_cal_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_ts_cal_logic_reset.vvp $^
	vvp -n build/logic/tb_ts_cal_logic_reset.vvp | tee build/logic/tb_ts_cal_logic_reset.log
	@grep -q '^reset_unknowns = [0-9]' build/logic/tb_ts_cal_logic_reset.log

# Both testbenches again on the synthesised cells, with the kit's Verilog models. This covers
# the clock gate, which the RTL models behaviourally outside synthesis. No sign-off row reads
# these logs, so the target itself fails on any failure or unknown.
LOGIC_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/logic/ts_cal_logic_gates.v: build/logic/ts_cal_logic.spice
	TMPDIR=/tmp yosys -q -p "read_json build/logic/ts_cal_logic.json; write_verilog -noattr -noexpr $@"

LOGIC_GATES := build/logic/ts_cal_logic_gates.v $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v

logic-gates: build/logic/ts_cal_logic_gates.v tests/logic/tb_ts_cal_logic.sv tests/logic/tb_ts_cal_logic_reset.sv \
		model/ts_dac_model.sv $(LOGIC_CASES)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -DGATE_LEVEL $(LOGIC_CASE_FLAGS) \
		-o build/logic/tb_ts_cal_logic_gates.vvp tests/logic/tb_ts_cal_logic.sv model/ts_dac_model.sv $(LOGIC_GATES)
	vvp -n build/logic/tb_ts_cal_logic_gates.vvp | tee build/logic/tb_ts_cal_logic_gates.log
	@grep -q '^failures = 0$$' build/logic/tb_ts_cal_logic_gates.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -DGATE_LEVEL \
		-o build/logic/tb_ts_cal_logic_reset_gates.vvp tests/logic/tb_ts_cal_logic_reset.sv $(LOGIC_GATES)
	vvp -n build/logic/tb_ts_cal_logic_reset_gates.vvp | tee build/logic/tb_ts_cal_logic_reset_gates.log
	@grep -q '^reset_unknowns = 0$$' build/logic/tb_ts_cal_logic_reset_gates.log

# The same gates for ngspice's d_cosim, behind hd inverters that give the analog nets real loads
# and drivers. The linearity, step and fullscale benches run the logic this way, the others on transistors.
LOGIC_COSIM := build/logic/ts_cal_logic_cosim

logic-cosim: $(LOGIC_COSIM).spice $(LOGIC_COSIM).vvp

$(LOGIC_COSIM).spice: build/logic/ts_cal_logic.spice synth/logic_cosim.py python/logic_netlist.py
	$(PYTHON) synth/logic_cosim.py build/logic/ts_cal_logic.json $(LOGIC_CELLS) $< \
		--top ts_cal_logic --ports "$(LOGIC_PORTS)" --vvp $(LOGIC_COSIM).vvp \
		--verilog $(LOGIC_COSIM).v --spice $@

$(LOGIC_COSIM).vvp: $(LOGIC_COSIM).spice build/logic/ts_cal_logic_gates.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -s ts_cal_logic_cosim -o $@ \
		$(LOGIC_COSIM).v build/logic/ts_cal_logic_gates.v $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v

# Stock ORFS flow into build/flow, printing route_violations, setup_slack_ns and hold_slack_ns
.PHONY: flow
flow:
	@NUM_CORES=$${NUM_CORES:-2} $(PYTHON) synth/flow/run_flow.py
