# Calibration logic: synthesis to hd cells, SPICE netlist and Icarus benches

LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS := clk rst_n ref_ok c t_next t_now pulse_next class_code=class cal_done class_flag slow fast

.PHONY: logic logic-bench logic-reset

logic: build/logic/ts_cal_logic.spice

# the Yosys script reads the liberty file through a link, because it cannot expand PDK_ROOT
build/logic/ts_cal_logic.spice: rtl/ts_cal_logic.sv synth/ts_cal_logic.ys python/logic_netlist.py
	@mkdir -p $(@D)
	ln -sf $(LOGIC_LIB) build/logic/hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/ts_cal_logic.yosys.log -s synth/ts_cal_logic.ys
	$(PYTHON) python/logic_netlist.py build/logic/ts_cal_logic.json $(LOGIC_CELLS) $@ \
		--top ts_cal_logic --ports "$(LOGIC_PORTS)"

# Both benches print their figure last. vvp exits 0 even after a failed check, so the
# grep only tells whether the simulation ran to its end.
logic-bench: tests/logic/tb_ts_cal_logic.sv rtl/ts_cal_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_ts_cal_logic.vvp $^
	vvp -n build/logic/tb_ts_cal_logic.vvp | tee build/logic/tb_ts_cal_logic.log
	@grep -q '^failures = [0-9]' build/logic/tb_ts_cal_logic.log

logic-reset: tests/logic/tb_ts_cal_logic_reset.sv rtl/ts_cal_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_ts_cal_logic_reset.vvp $^
	vvp -n build/logic/tb_ts_cal_logic_reset.vvp | tee build/logic/tb_ts_cal_logic_reset.log
	@grep -q '^reset_unknowns = [0-9]' build/logic/tb_ts_cal_logic_reset.log
