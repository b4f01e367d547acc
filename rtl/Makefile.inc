# CONTROL LOGIC
# The control is synthesised and routed by flow/run.sh, and the routed gates are what
# the logic bench and every SPICE bench simulate.
PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

CTRL_RTL := rtl/nilecho_ctrl.sv
CTRL_BUILD := build/ctrl
CTRL_FLOW := build/flow
CTRL_ROUTED := $(CTRL_FLOW)/results/sky130hd/nilecho_ctrl/base/6_final.v
CTRL_VERILOG := $(CTRL_BUILD)/nilecho_ctrl.v
CTRL_SPICE := $(CTRL_BUILD)/nilecho_ctrl.sp
CTRL_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl flow ctrl-clean

ctrl: $(CTRL_SPICE)

flow: $(CTRL_ROUTED)

$(CTRL_ROUTED): $(CTRL_RTL) rtl/synth.tcl flow/run.sh flow/config.mk flow/constraint.sdc
	rm -rf $(CTRL_FLOW)
	mkdir -p $(dir $(CTRL_FLOW))
	PDK_ROOT=$(PDK_ROOT) flow/run.sh $(CTRL_FLOW) >$(CTRL_FLOW).log 2>&1 \
		|| { tail -n 20 $(CTRL_FLOW).log >&2; exit 1; }
	test -s $@

$(CTRL_SPICE): $(CTRL_ROUTED) rtl/routed.tcl rtl/ctrl_spice.py
	mkdir -p $(CTRL_BUILD)
	CTRL_ROUTED=$(CTRL_ROUTED) CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_BUILD=$(CTRL_BUILD) \
		$(YOSYS) -q -l $(CTRL_BUILD)/yosys.log -c rtl/routed.tcl
	$(PYTHON) rtl/ctrl_spice.py $(CTRL_BUILD)/nilecho_ctrl.json $(CTRL_KIT_SPICE) $@

ctrl-clean:
	rm -rf $(CTRL_BUILD) $(CTRL_FLOW) $(CTRL_FLOW).log
