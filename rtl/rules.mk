# CALIBRATION ENGINE
CAL_RTL := rtl/papwake_cal.sv
CAL_COSIM := build/rtl/papwake_cal_cosim.vvp
CAL_CELLS := build/rtl/papwake_cal_cells.spice
SC_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: rtl logic logic-bench logic-reset cosim-smoke flow

rtl: $(CAL_COSIM) $(CAL_CELLS)

$(CAL_COSIM): rtl/papwake_cal_cosim.sv $(CAL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# Run-time copy of the kit buffers, never committed
$(CAL_CELLS): rtl/stdcell_copy.awk
	@mkdir -p $(@D)
	@test -s $(SC_HD_SPICE) || { echo "no kit SPICE at $(SC_HD_SPICE)" >&2; exit 1; }
	awk -v cells="sky130_fd_sc_hd__buf_2" -f rtl/stdcell_copy.awk $(SC_HD_SPICE) > $@.part
	mv $@.part $@

# LOGIC BENCHES
# Each prints its figure line and fails when the simulator fails or the
# line is missing. The figure itself is judged by signoff.
define run_logic
	@mkdir -p build/logic
	@$(IVERILOG) -o build/logic/$(1).vvp benches/logic/$(1).sv $(CAL_RTL)
	@vvp -n build/logic/$(1).vvp > build/logic/$(1).log 2>&1; status=$$?; \
	cat build/logic/$(1).log; \
	if [ $$status -ne 0 ]; then echo "vvp exited with $$status" >&2; exit 1; fi; \
	grep -Eq '^$(2) = [0-9]+$$' build/logic/$(1).log || { echo "no '$(2)' line" >&2; exit 1; }
endef

logic: logic-bench logic-reset

logic-bench:
	$(call run_logic,papwake_cal_tb,failures)

logic-reset:
	$(call run_logic,papwake_cal_reset,reset_unknowns)

# CO-SIMULATION SMOKE RUN
cosim-smoke: rtl
	@mkdir -p build/logic/cosim_smoke
	sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$SKY130_LIB|$(SKY130_LIB)|g' \
	  benches/logic/cosim_smoke.sp > build/logic/cosim_smoke/cosim_smoke.sp
	cd build/logic/cosim_smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
	status=$$?; grep -E '^(pwr_en_us|ready_us|final_code|expected_code|sat_v) = ' cosim_smoke.log; \
	if [ $$status -ne 0 ] || grep -qiE 'error|failed|mismatched' cosim_smoke.log; then \
	  echo "cosim smoke run failed, see build/logic/cosim_smoke/cosim_smoke.log" >&2; exit 1; fi

# FLOW
flow:
	flow/run.sh
