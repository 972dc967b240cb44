# ORPSA build, tests and sign-off

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
BUILD      := build
CELLS      := bootsw_s bootsw_t cdac_c cdac_f cmp_c cmp_f trim_dac fcmp
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEM     := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist rtl run test test-scripts check clean layout layout-png budget sndr-transistors

all: netlist rtl

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

# Measurement scripts against their records
test-scripts: rtl
	tclsh tests/all.tcl

test: test-scripts test-rtl

# The converter at typical: its codes and the results table
run: netlist rtl
	signoff sim signoff/orpsa.toml convert --corner tt | tee $(BUILD)/run.log
	@grep -h "^conversion\|^code_error" $(BUILD)/signoff/orpsa.sim.convert/spec/convert/tt/post.log
	@cat $(BUILD)/signoff/orpsa.sim.convert/spec/table.md

# fcmp layout: the Magic script writes build/layout/fcmp.gds and prints its area
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/fcmp.gds

$(BUILD)/layout/fcmp.gds: layout/fcmp.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep -E '^fcmp:' $(BUILD)/layout/magic.log || { grep -iE 'error|conflict' $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@

layout-png: doc/fcmp_layout.png

doc/fcmp_layout.png: $(BUILD)/layout/fcmp.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# Crossings of the specification's ranges, run once outside CI; the record goes to doc/
CROSSINGS  := ss_cold_1v98,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high
CROSS_RUN  := signoff sim signoff/crossings/orpsa_crossings.toml coarse_cmp fine_trim cdac noise convert \
              --corner $(CROSSINGS) -j 8 --out $(BUILD)/crossings

.PHONY: crossings
crossings: netlist rtl layout
	$(CROSS_RUN) | tee $(BUILD)/crossings.log
	tclsh scripts/crossings_record.tcl $(BUILD)/crossings/spec "$(CROSS_RUN)" doc/crossings.md

# Model error budget at typical: the sine with one error source at a time, outside CI
BUDGET_RUN := signoff sim signoff/records/orpsa_records.toml budget --corner tt --out $(BUILD)/budget

budget: netlist layout
	$(BUDGET_RUN) | tee $(BUILD)/budget.log
	@grep -h "^budget " $(BUILD)/budget/spec/budget/tt/*.log

# The transistor converter on a sine beside the model at the slow corners, once, outside CI; the
# record goes to doc/ (each transistor run takes about 80 CPU-minutes)
SINE_RUN := signoff sim signoff/records/orpsa_records.toml sine_transistors sine_model \
            --corner ss_cold,ss_hot -j 2 --out $(BUILD)/sine

sndr-transistors: netlist rtl layout
	$(SINE_RUN) | tee $(BUILD)/sine.log
	tclsh scripts/sndr_record.tcl $(BUILD)/sine/spec "$(SINE_RUN)" doc/sndr_transistors.md

# Tests, then every sign-off configuration; only SIGNOFF PASS is signed off
check: test netlist rtl layout
	@echo "Not met yet (signoff/pending):"; sed 's/^/  /' signoff/pending
	@set -o pipefail; status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
	    tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)

# Controller: d_cosim image (top sar_ctrl_cosim) and self-checking testbench
.PHONY: test-rtl

rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_ctrl_cosim -o $@ $^

$(BUILD)/rtl/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ctrl_tb -o $@ $^

test-rtl: $(BUILD)/rtl/ctrl_tb.vvp
	set -o pipefail; vvp -n $< | tee $(BUILD)/rtl/ctrl_tb.log
	tail -n 1 $(BUILD)/rtl/ctrl_tb.log | grep -q ' 0 failed$$'
