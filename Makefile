SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
IVFLAGS  := -g2012 -Wall

BUILD := build
RTL   := rtl/mrss_pkg.sv rtl/column_logic.sv rtl/mrss_ctrl.sv
COSIM := $(RTL) rtl/mrss_cosim.sv

# Icarus has no -Werror, so any warning or "sorry" in the log fails the build.
define compile
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVFLAGS) -s $(1) -o $@ $(2) 2>&1 | tee $@.log
	@if grep -qiE 'warning|sorry' $@.log; then rm -f $@; exit 1; fi
endef

.PHONY: tools all rtl cosim levels test test-rtl test-cosim test-scripts logic-figures clean channel $(BENCHES)

CONFIG  := signoff/mrss_adc.toml
CORNER  ?= tt
BENCHES := buffer_step buffer_loop power ramp_offset fine_taps cal_levels sampling line_noise startup

all: tools rtl cosim levels

# A missing tool or kit stops here with its name.
tools:
	@for tool in $(IVERILOG) $(VVP) $(NGSPICE) signoff python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "missing kit: PDK_ROOT has no sky130A" >&2; exit 1; }

# LEVEL NETLISTS
# The generator and column netlists are written by a script; a stale copy fails the build.
levels:
	python3 scripts/gen_levels.py --check

# RTL
rtl: $(BUILD)/rtl/mrss_ctrl.vvp $(BUILD)/rtl/mrss_cosim.vvp

$(BUILD)/rtl/mrss_ctrl.vvp: $(RTL)
	$(call compile,mrss_ctrl,$^)

$(BUILD)/rtl/mrss_cosim.vvp: $(COSIM)
	$(call compile,mrss_cosim,$^)

# CO-SIMULATION
# d_cosim loads this file by its path from the project root.
cosim: $(BUILD)/cosim/mrss_cosim.vvp

$(BUILD)/cosim/mrss_cosim.vvp: $(COSIM)
	$(call compile,mrss_cosim,$^)

# TESTS
$(BUILD)/rtl/tb_mrss_ctrl.vvp: $(RTL) tests/rtl/tb_mrss_ctrl.sv
	$(call compile,tb_mrss_ctrl,$^)

$(BUILD)/rtl/tb_reset.vvp: $(COSIM) tests/rtl/tb_reset.sv
	$(call compile,tb_reset,$^)

test-rtl: $(BUILD)/rtl/tb_mrss_ctrl.vvp $(BUILD)/rtl/tb_reset.vvp
	$(VVP) -n $(BUILD)/rtl/tb_mrss_ctrl.vvp | tee $(BUILD)/rtl/tb_mrss_ctrl.out
	tail -n 1 $(BUILD)/rtl/tb_mrss_ctrl.out | grep -Eq '^[0-9]+ passed, 0 failed$$'
	$(VVP) -n $(BUILD)/rtl/tb_reset.vvp | tee $(BUILD)/rtl/tb_reset.out
	grep -qx 'reset_unknowns = 0' $(BUILD)/rtl/tb_reset.out
	grep -qx 'failures = 0' $(BUILD)/rtl/tb_reset.out

test-cosim: cosim
	$(NGSPICE) -b tests/cosim/cosim_smoke.sp | tee $(BUILD)/cosim/cosim_smoke.out
	grep -Eq '^code0 = 3\.850000e\+02$$' $(BUILD)/cosim/cosim_smoke.out
	grep -Eq '^code1 = 5\.120000e\+02$$' $(BUILD)/cosim/cosim_smoke.out

test-scripts:
	python3 -m pytest -q tests/scripts

test: test-scripts test-rtl test-cosim

# Figures of the reset test for the sign-off logic bench
logic-figures: $(BUILD)/rtl/tb_reset.vvp
	$(VVP) -n $(BUILD)/rtl/tb_reset.vvp > $(BUILD)/rtl/tb_reset.out
	grep -E '^reset_unknowns = [0-9]+$$' $(BUILD)/rtl/tb_reset.out

# BENCHES
# One bench at one corner, for example: make buffer_step CORNER=ss_cold
$(BENCHES): tools cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/signoff/$@-$(CORNER)

# The whole-channel conversion. signoff sim exits non-zero while any row of the bench is open,
# so the codes decoded from the run decide the outcome: no codes, no success.
CHANNEL_RUN := $(BUILD)/signoff/channel-$(CORNER)/spec/channel/$(CORNER)
channel: tools cosim
	signoff sim $(CONFIG) channel --corner $(CORNER) --out $(BUILD)/signoff/channel-$(CORNER) || true
	@echo "Codes at $(CORNER):"
	@grep -E '^(code|ideal|over)[01] = |^code_error_lsb = ' $(CHANNEL_RUN)/post.log

clean:
	rm -rf $(BUILD)
