PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
SIGNOFF  ?= signoff
BUILD    ?= build
CONFIG   := signoff/tutis.toml

RTL := rtl/tutis_sequencer.sv rtl/tutis_counter.sv rtl/tutis_ratio.sv rtl/tutis_logic.sv
LOGIC_BUILD := $(BUILD)/logic

.PHONY: all rtl logic logic-plain flow test convert noise-check tables layout layout-plot extracted route-loads signoff signoff-core crossings guard-fastest stretch overrange second-conversion vdump-offset datasheet clean
.DELETE_ON_ERROR:

all: rtl

# ngspice loads the logic through d_cosim from this image
rtl: $(BUILD)/rtl/tutis_logic.vvp

$(BUILD)/rtl/tutis_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tutis_logic -o $@ $(RTL)

$(LOGIC_BUILD)/tb_tutis.vvp: $(RTL) tests/logic/tb_tutis.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_tutis -o $@ $^

# the count at the end of the dwell as the result of a half, patched into a copy
$(LOGIC_BUILD)/tb_tutis_plain.vvp: $(RTL) tests/logic/tb_tutis.sv tests/cases/end_of_dwell_result.patch
	rm -rf $(LOGIC_BUILD)/plain && mkdir -p $(LOGIC_BUILD)/plain
	cp -r rtl $(LOGIC_BUILD)/plain/
	patch -s -p1 -d $(LOGIC_BUILD)/plain < tests/cases/end_of_dwell_result.patch
	$(IVERILOG) -g2012 -Wall -s tb_tutis -o $@ $(addprefix $(LOGIC_BUILD)/plain/,$(RTL)) tests/logic/tb_tutis.sv

$(LOGIC_BUILD)/tb_reset.vvp: $(RTL) tests/logic/tb_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $@ $^

# a testbench that stops before its summary line has not run, so the target fails
define run_bench
	$(VVP) -n $(1) > $(2); status=$$?; grep -v '\$$finish called' $(2); \
	test $$status -eq 0 && grep -Eq '^$(3) = [0-9]+$$' $(2)
endef

logic: $(LOGIC_BUILD)/tb_tutis.vvp $(LOGIC_BUILD)/tb_reset.vvp
	@$(call run_bench,$(LOGIC_BUILD)/tb_tutis.vvp,$(LOGIC_BUILD)/tb_tutis.log,failures)
	@$(call run_bench,$(LOGIC_BUILD)/tb_reset.vvp,$(LOGIC_BUILD)/tb_reset.log,unknowns)

# the same sweep with the count at the end of the dwell as the result of a half
logic-plain: $(LOGIC_BUILD)/tb_tutis_plain.vvp
	@$(call run_bench,$(LOGIC_BUILD)/tb_tutis_plain.vvp,$(LOGIC_BUILD)/tb_tutis_plain.log,failures)

# the stock OpenROAD flow of the logic, from the RTL in build/flow/, and its slack at the slow and fast corners
flow:
	bash flow/run.sh

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

# one conversion of a 2 pF sensor at the typical corner
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# runs outside CI, each recorded in doc/
SWEEPS := sweeps/sweeps.toml
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_CORNERS := ss_cold_plow ss_hot_plow ff_hot_1v62 ff_cold_1v62 ff_hot_phigh
CROSSING_BENCHES := gain stability slew core_loop swing supply switches comparator startup

# each block's shortest benches at the crossings of the specification's ranges
crossings: rtl
	$(SIGNOFF) sim $(SWEEPS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) -j 2 --out $(BUILD)/sweeps/crossings

# the clock guard at its earliest trip
guard-fastest:
	$(SIGNOFF) sim $(SWEEPS) clockguard --corner ff_cold_plow --out $(BUILD)/sweeps/guard_fastest

# one clock high phase stretched past the guard's trip and one stretched by 20 ns, two conversions each
stretch: rtl
	$(SIGNOFF) sim $(SWEEPS) convert_stretch_trip convert_stretch_short --corner tt -j 2 --out $(BUILD)/sweeps/stretch

# a 4 pF sensor at the slow hot corner, where a coarse cycle moves the least charge
overrange: rtl
	$(SIGNOFF) sim $(SWEEPS) convert_4pF --corner ss_hot --at cx=4p --out $(BUILD)/sweeps/overrange

# the second conversion after enable at the slow cold corner
second-conversion: rtl
	$(SIGNOFF) sim $(SWEEPS) convert_twice --corner ss_cold --out $(BUILD)/sweeps/second

# vdump 3 mV from vcm in both directions
vdump-offset: rtl
	$(SIGNOFF) sim $(SWEEPS) convert --corner tt --at vdump_offset=-3m,3m -j 2 --out $(BUILD)/sweeps/vdump

# the seeded noise check of the model, two runs of 12 conversions in parallel, about an hour
noise-check: rtl
	@# the sim exits non-zero while the model's error row is pending, so the bench's own figures are checked instead
	$(SIGNOFF) sim --out $(BUILD)/noise_check/model $(CONFIG) model --corner tt \
		|| grep -q '^noise_ff = ' $(BUILD)/noise_check/model/spec/model/tt/command.log
	$(PYTHON) benches/noise_check.py $(BUILD)/noise_check

tables:
	$(PYTHON) design/gmid.py tt 27

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# the drawn blocks, rebuilt before their own sign-off, then the macro that places them, its LEF
# abstract, and its netlist for LVS, which leaves out the wire loads that stand for its own routes
layout:
	$(PYTHON) layout/tutis_core.py
	$(PYTHON) layout/tutis_bias.py
	$(PYTHON) layout/tutis_excitation.py
	$(PYTHON) layout/tutis_clockguard.py
	$(PYTHON) layout/tutis_comparator.py
	$(PYTHON) layout/tutis_analog.py
	@mkdir -p $(BUILD)/lef $(BUILD)/lvs
	cd $(BUILD)/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/tutis_analog_lef.tcl > $(CURDIR)/$(BUILD)/lef/magic.log 2>&1
	test -s $(BUILD)/lef/tutis_analog.lef
	sed -e '/^cw/d' -e 's|^\.include |.include ../../circuits/|' circuits/tutis_analog.spice > $(BUILD)/lvs/tutis_analog.spice

# the extracted core and macro with their gate fingers merged, which the whole-converter benches simulate
extracted: layout
	$(SIGNOFF) extract signoff/core.toml tutis_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/tutis_core.spice $(BUILD)/extracted/tutis_core_merged.spice
	$(SIGNOFF) extract signoff/analog.toml -D merged= tutis_analog
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/tutis_analog.spice $(BUILD)/extracted/tutis_analog_merged.spice

# what the macro's own routes add to its nets, from its extraction less its leaves' (make extracted first)
ROUTES := sense,out,iamp,icmp,exc,exc_b,cp_g,cn_g,fp_g,fn_g
route-loads:
	$(SIGNOFF) extract signoff/bias.toml tutis_bias
	$(SIGNOFF) extract signoff/excitation.toml tutis_excitation
	$(SIGNOFF) extract signoff/clockguard.toml tutis_clockguard
	$(SIGNOFF) extract signoff/comparator.toml tutis_comparator
	$(PYTHON) layout/route_loads.py $(BUILD)/extracted/tutis_analog.spice circuits/tutis_analog.spice \
		$(foreach cell,core bias excitation clockguard comparator,tutis_$(cell)=$(BUILD)/extracted/tutis_$(cell).spice) \
		--nets $(ROUTES)

layout-plot: layout
	$(PYTHON) layout/plot_layout.py $(BUILD)/gds/tutis_core.gds doc/tutis_core_layout.png
	$(PYTHON) layout/plot_layout.py $(BUILD)/gds/tutis_analog.gds doc/tutis_analog_layout.png

signoff-core: layout
	$(SIGNOFF) run signoff/core.toml

# doc/datasheet.md and its plots from the last signoff run, which this target never starts
datasheet:
	$(PYTHON) datasheet/plots.py --build $(BUILD) --out doc
	$(PYTHON) datasheet/generate.py --build $(BUILD) --out doc/datasheet.md

clean:
	rm -rf $(BUILD)
