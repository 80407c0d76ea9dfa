# Maiden-bias build and checks

BUILD   := build
SAR_DIR := $(BUILD)/sar
SAR_SO  := $(SAR_DIR)/mb_sar_cosim.so
RTL     := rtl/mb_sar.sv rtl/mb_sar_cosim.sv
DRAWN   := mb_core mb_startup mb_mirror
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sar layout test wake clean

all: sar layout

sar: $(SAR_SO)

# vlnggen names its library after the first .v file on its command line. Our sources are .sv, so it
# writes a bare ".so", which we rename.
$(SAR_SO): $(RTL)
	rm -rf $(SAR_DIR) && mkdir -p $(SAR_DIR)
	cd $(SAR_DIR) && ngspice vlnggen -- --top-module mb_sar_cosim -Wall $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	test -f $(SAR_DIR)/.so || { tail -40 $(SAR_DIR)/vlnggen.log; exit 1; }
	mv $(SAR_DIR)/.so $@

# Drawn blocks, one Magic script each. Magic in batch exits 0 after a Tcl error, so the rule checks that
# the view was written.
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(BUILD)/layout && rm -f $@ $(BUILD)/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null \
		|| { tail -40 $(BUILD)/layout/$*.log; exit 1; }
	test -f $@ || { tail -40 $(BUILD)/layout/$*.log; exit 1; }

test: all
	python3 -m pytest -q tests

# The whole circuit waking at tt, with its figures
wake: all
	signoff sim signoff/maiden_bias.toml wake_fast --corner tt --samples 0

clean:
	rm -rf $(BUILD)
