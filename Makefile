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
run: netlist rtl layout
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

# Model error budget at the worst corner for SNDR (ss_hot): the sine with one error source at a
# time, outside CI
BUDGET_RUN := signoff sim signoff/records/orpsa_records.toml budget --corner ss_hot --out $(BUILD)/budget

budget: netlist layout
	$(BUDGET_RUN) | tee $(BUILD)/budget.log
	@grep -h "^budget " $(BUILD)/budget/spec/budget/ss_hot/*.log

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

# Controller through the kit's stock OpenROAD flow (build/flow), and its power at tt
.PHONY: flow controller-power

flow:
	flow/run.sh

controller-power:
	flow/power.sh

# Controller: d_cosim image (top sar_ctrl_cosim) and self-checking testbench
.PHONY: test-rtl

rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_ctrl_cosim -o $@ $^

$(BUILD)/rtl/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ctrl_tb -o $@ $^

# The controller's self-checking bench around the real-number model (bench logic)
MODEL_SV   := model/orpsa_model_pkg.sv $(filter-out model/orpsa_model_pkg.sv,$(sort $(wildcard model/*.sv)))

$(BUILD)/logic/logic_tb.vvp: $(MODEL_SV) rtl/sar_ctrl.sv tests/logic_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s logic_tb -o $@ $^

test-rtl: $(BUILD)/rtl/ctrl_tb.vvp
	set -o pipefail; vvp -n $< | tee $(BUILD)/rtl/ctrl_tb.log
	tail -n 1 $(BUILD)/rtl/ctrl_tb.log | grep -q ' 0 failed$$'

# The datasheet's curves. Plot scripts in scripts/ beside the other readers of bench output;
# they run on matplotlib from PyPI, pinned in scripts/plots_requirements.txt, in a venv under
# build/ made from $(PYTHON_EXE). The PNGs go to doc/; doc/fcmp_layout.png is make layout-png's.
PLOT_VENV    := $(BUILD)/plots/venv
PLOT_PY      := $(PLOT_VENV)/bin/python
# The model's records: a coherent sine (codes one a line, sample count, input bin) and a slow
# ramp over the full range, given on the command line, e.g.
#   make plots SINE_CODES=FILE SINE_SAMPLES=N SINE_BIN=K RAMP_CODES=FILE
SINE_CODES   ?=
SINE_SAMPLES ?=
SINE_BIN     ?=
SINE_FS      ?= 20e6
RAMP_CODES   ?=

.PHONY: plots plot-trim plot-layout plot-spectrum plot-linearity test-plots trim-curve

plots: plot-trim plot-layout plot-spectrum plot-linearity

$(PLOT_VENV)/ready: scripts/plots_requirements.txt
	rm -rf $(PLOT_VENV)
	$(PYTHON_EXE) -m venv $(PLOT_VENV)
	$(PLOT_PY) -m pip install -q --only-binary :all: -r $<
	touch $@

plot-trim: doc/trim_curve.png

doc/trim_curve.png: doc/trim_curve.txt scripts/plot_trim.py scripts/plotfiles.py $(PLOT_VENV)/ready
	$(PLOT_PY) scripts/plot_trim.py $< --out $@

plot-layout:
	@test -s doc/fcmp_layout.png || { echo "plots: no doc/fcmp_layout.png; make layout-png renders it" >&2; exit 1; }
	@echo "doc/fcmp_layout.png: the layout picture from make layout-png, as it is"

plot-spectrum: $(PLOT_VENV)/ready
	@test -n "$(SINE_CODES)" -a -n "$(SINE_SAMPLES)" -a -n "$(SINE_BIN)" || { \
	    echo "plots: the spectrum needs the model's sine record: SINE_CODES=FILE SINE_SAMPLES=N SINE_BIN=K" >&2; exit 1; }
	$(PLOT_PY) scripts/plot_spectrum.py $(SINE_CODES) --samples $(SINE_SAMPLES) --bin $(SINE_BIN) --fs $(SINE_FS) \
	    --title "Model output spectrum" --out doc/spectrum.png

plot-linearity: $(PLOT_VENV)/ready
	@test -n "$(RAMP_CODES)" || { echo "plots: INL and DNL need the model's ramp record: RAMP_CODES=FILE" >&2; exit 1; }
	$(PLOT_PY) scripts/plot_linearity.py $(RAMP_CODES) --title "Model linearity, ramp histogram" --out doc/linearity.png

# The model's sine and ramp records at the worst corner for SNDR (ss_hot), outside CI, then the
# spectrum and INL/DNL plots from them
RECORDS_CORNER := ss_hot
RECORDS_DIR    := $(BUILD)/records/spec/records/$(RECORDS_CORNER)

.PHONY: datasheet-records
datasheet-records: netlist rtl layout
	set -o pipefail; signoff sim signoff/records/orpsa_records.toml records --corner $(RECORDS_CORNER) \
	    --out $(BUILD)/records | tee $(BUILD)/records.log
	$(MAKE) plot-spectrum plot-linearity SINE_CODES=$(RECORDS_DIR)/sine.txt SINE_SAMPLES=1024 SINE_BIN=509 \
	    RAMP_CODES=$(RECORDS_DIR)/ramp.txt

# The plot scripts against the records in tests/cases
test-plots: $(PLOT_VENV)/ready
	rm -rf $(BUILD)/plots/tests
	$(PLOT_PY) tests/plots_test.py

# The trim curve of the extracted fcmp at tt, ss_cold and ff_hot, run outside CI (its
# configuration is not in signoff/*.toml); the joined table goes to doc/ for make plot-trim
TRIM_CORNERS := tt ss_cold ff_hot
TRIM_RUN     := signoff sim signoff/trim_curve/orpsa_trim_curve.toml trim_curve \
                --corner tt,ss_cold,ff_hot -j 2 --out $(BUILD)/trim_curve

trim-curve: netlist layout
	set -o pipefail; $(TRIM_RUN) | tee $(BUILD)/trim_curve.log
	tclsh scripts/trim_table.tcl doc/trim_curve.txt "make trim-curve: $(TRIM_RUN)" \
	    $(foreach corner,$(TRIM_CORNERS),$(corner)=$(BUILD)/trim_curve/spec/trim_curve/$(corner)/trim_curve.txt)
