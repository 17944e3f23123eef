# Logic targets

LOGIC_RTL_DIR := rtl
LOGIC_PKG     := $(LOGIC_RTL_DIR)/wts_timing_pkg.sv
LOGIC_RTL     := $(LOGIC_PKG) $(LOGIC_RTL_DIR)/wts_sync.sv $(LOGIC_RTL_DIR)/wts_edge_chain.sv \
                 $(LOGIC_RTL_DIR)/wts_counter.sv $(LOGIC_RTL_DIR)/wts_seq.sv \
                 $(LOGIC_RTL_DIR)/wts_result.sv $(LOGIC_RTL_DIR)/wts_ctrl.sv
LOGIC_DEPS    := $(LOGIC_RTL) $(LOGIC_RTL_DIR)/wts_timing.svh
LOGIC_TB      := tb/wts_ctrl_tb.sv
LOGIC_BUILD   := $(BUILD)/logic
COSIM_BUILD   := $(BUILD)/cosim
COSIM_SO      := $(COSIM_BUILD)/wts_ctrl_cosim.so
VERILATOR     ?= verilator
YOSYS         ?= yosys
NGSPICE       ?= ngspice
VLNGGEN       ?= vlnggen

.PHONY: logic logic-lint logic-synth cosim cosim-smoke

# ---- Verilator bench ----
$(LOGIC_BUILD)/Vwts_ctrl_tb: $(LOGIC_DEPS) $(LOGIC_TB) tb/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --binary --timing -Wall -Wno-fatal --timescale 1ps/1ps -I$(LOGIC_RTL_DIR) \
	  --top-module wts_ctrl_tb --Mdir $(LOGIC_BUILD) -o Vwts_ctrl_tb \
	  $(LOGIC_RTL) $(LOGIC_TB) > $(LOGIC_BUILD)/build.log 2>&1 \
	  || { tail -40 $(LOGIC_BUILD)/build.log; exit 1; }

# The run's own output is kept in run.log; Verilator's closing `$finish` note is left out of
# what is shown, so the figures are the last lines printed.
logic: $(LOGIC_BUILD)/Vwts_ctrl_tb
	@rc=0; $(LOGIC_BUILD)/Vwts_ctrl_tb +verilator+quiet > $(LOGIC_BUILD)/run.log 2>&1 || rc=$$?; \
	  grep -v '^- .*Verilog $$finish$$' $(LOGIC_BUILD)/run.log; \
	  if [ $$rc -ne 0 ]; then echo "logic bench exited with $$rc"; exit $$rc; fi; \
	  grep -v '^- .*Verilog $$finish$$' $(LOGIC_BUILD)/run.log | tail -2 | head -1 | grep -q '^failures = [0-9]*$$' \
	    && grep -v '^- .*Verilog $$finish$$' $(LOGIC_BUILD)/run.log | tail -1 | grep -q '^cases = [0-9]*$$' \
	    || { echo "logic bench did not print its figures"; exit 1; }

# ---- static checks ----
logic-lint:
	$(VERILATOR) --lint-only -Wall -I$(LOGIC_RTL_DIR) --top-module wts_ctrl_cosim \
	  $(LOGIC_RTL) $(LOGIC_RTL_DIR)/wts_ctrl_cosim.sv

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -l $(LOGIC_BUILD)/synth.log -q -p "read_slang -I $(LOGIC_RTL_DIR) $(LOGIC_RTL); \
	  synth -top wts_ctrl; select -assert-none t:\$$_DLATCH*; check -assert; tee -o $(LOGIC_BUILD)/synth_stat.txt stat"
	@grep -E "cells|DFF" $(LOGIC_BUILD)/synth_stat.txt

# ---- d_cosim library ----
# vlnggen names its outputs after the first *.v argument, so the wrapper is linked in as
# build/cosim/wts_ctrl_cosim.v (Verilator reads every file as SystemVerilog). ngspice exits 0
# even when vlnggen stops on an error, so the library's presence is checked afterwards.
$(COSIM_SO): $(LOGIC_DEPS) $(LOGIC_RTL_DIR)/wts_ctrl_cosim.sv tb/logic.mk
	@mkdir -p $(COSIM_BUILD)
	rm -rf $(COSIM_SO) $(COSIM_BUILD)/wts_ctrl_cosim_obj_dir $(COSIM_BUILD)/wts_ctrl_cosim.v
	ln -s $(abspath $(LOGIC_RTL_DIR))/wts_ctrl_cosim.sv $(COSIM_BUILD)/wts_ctrl_cosim.v
	cd $(COSIM_BUILD) && $(NGSPICE) $(VLNGGEN) -- --top-module wts_ctrl_cosim \
	  -I$(abspath $(LOGIC_RTL_DIR)) $(abspath $(LOGIC_RTL)) wts_ctrl_cosim.v > vlnggen.log 2>&1 \
	  || { tail -40 vlnggen.log; exit 1; }
	@test -f $(COSIM_SO) || { tail -40 $(COSIM_BUILD)/vlnggen.log; echo "vlnggen made no $(COSIM_SO)"; exit 1; }

cosim: $(COSIM_SO)

cosim-smoke: $(COSIM_SO)
	$(NGSPICE) -b tb/cosim_smoke.sp > $(COSIM_BUILD)/cosim_smoke.log 2>&1 \
	  || { tail -40 $(COSIM_BUILD)/cosim_smoke.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' $(COSIM_BUILD)/cosim_smoke.log
	@awk -F' = ' '/^[a-z_0-9]+ = /{v[$$1]=$$2} /failed|Cannot open|rror/{bad=1} END{ \
	  ok = !bad && ("result" in v) && v["result"] >= v["expected"]-1 && v["result"] <= v["expected"]+1 \
	       && v["valid"]==1 && v["err"]==0 && v["ovf"]==0 && v["pd_end"]==1 && v["pd_t0"]>0.9; \
	  print "cosim_smoke_failures = " (ok ? 0 : 1); exit (ok ? 0 : 1) }' $(COSIM_BUILD)/cosim_smoke.log

# ---- Icarus reset test ----
# Compiled on every run (under a second), so that a copy with a planted fault never runs an older
# build.
RESET_TB    := tb/wts_ctrl_reset_tb.sv
RESET_BUILD := $(BUILD)/reset
RESET_VVP   := $(RESET_BUILD)/wts_ctrl_reset_tb.vvp
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: reset

reset:
	@mkdir -p $(RESET_BUILD); rm -f $(RESET_VVP)
	@$(IVERILOG) -g2012 -I$(LOGIC_RTL_DIR) -s wts_ctrl_reset_tb -o $(RESET_VVP) $(LOGIC_RTL) $(RESET_TB) \
	  > $(RESET_BUILD)/build.log 2>&1 || { tail -40 $(RESET_BUILD)/build.log; echo "iverilog failed"; exit 1; }
	@rc=0; $(VVP) -n $(RESET_VVP) > $(RESET_BUILD)/run.log 2>&1 || rc=$$?; \
	  cat $(RESET_BUILD)/run.log; \
	  if [ $$rc -ne 0 ]; then echo "reset test exited with $$rc"; exit $$rc; fi; \
	  tail -1 $(RESET_BUILD)/run.log | grep -q '^unknown_outputs = [0-9]*$$' \
	    || { echo "reset test did not print its figure"; exit 1; }
