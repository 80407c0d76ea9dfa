# Maiden-bias build and checks

BUILD   := build
SAR_DIR := $(BUILD)/sar
SAR_SO  := $(SAR_DIR)/mb_sar_cosim.so
RTL     := rtl/mb_sar.sv rtl/mb_sar_cosim.sv
DRAWN   := mb_core mb_startup mb_mirror mb_trim mb_comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORES   ?= $(shell nproc)

.PHONY: all sar layout pictures test wake mismatch crossings model-records datasheet clean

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

# Pictures of the drawn blocks for the documents, with KLayout's Python module ($(PYTHON_EXE))
pictures: layout
	mkdir -p doc/layout
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/render_layout.py $(BUILD)/layout/$$cell.gds doc/layout/$$cell.png --width 480 || exit 1; done

test: all
	python3 -m pytest -q tests

# The whole circuit waking at tt, with its figures
wake: all
	signoff sim signoff/maiden_bias.toml wake_fast --corner tt --samples 0

# Longer records that CI does not make. A run that fails is kept in the record as a failed run.
MISMATCH_RUN := signoff sim signoff/maiden_bias.toml wake_fast --corner tt,ss_cold,ff_hot --samples 100 -j $(CORES) --out $(BUILD)/mismatch
# The 100 uA range on 30 samples a corner, because each whole-circuit run costs about 30 CPU-seconds
MISMATCH_LNA_RUN := signoff sim signoff/maiden_bias.toml wake_fast_lna --corner tt,ss_cold,ff_hot --samples 30 -j $(CORES) --out $(BUILD)/mismatch_lna
mismatch: all
	$(MISMATCH_RUN) > $(BUILD)/mismatch.log 2>&1 || true
	python3 tools/records.py mismatch $(BUILD)/mismatch $(BUILD)/mismatch.log --command "$(MISMATCH_RUN)" > $(BUILD)/mismatch.md
	mv $(BUILD)/mismatch.md doc/mismatch.md
	$(MISMATCH_LNA_RUN) > $(BUILD)/mismatch_lna.log 2>&1 || true
	python3 tools/records.py mismatch $(BUILD)/mismatch_lna $(BUILD)/mismatch_lna.log --high-range \
		--command "$(MISMATCH_LNA_RUN)" > $(BUILD)/mismatch_lna.md
	mv $(BUILD)/mismatch_lna.md doc/mismatch_lna.md

CROSSING_BENCHES := core_block startup_block core_ramp core_loop mirror_fold mirror_steer comparator_kick supply_step \
	comparator_decision trim_step trim_transfer wake_fast wake_fast_lna mirror_ratio
CROSSING_CORNERS := ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,ss_hot_low_vdd,ff_cold_high_vdd
CROSSING_RUN := signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(CORES) --out $(BUILD)/crossings
crossings: all
	$(CROSSING_RUN) > $(BUILD)/crossings.log 2>&1 || true
	python3 tools/records.py crossings $(BUILD)/crossings $(BUILD)/crossings.log --command "$(CROSSING_RUN)" \
		--config benches/crossings.toml $(CROSSING_BENCHES:%=--bench %) > $(BUILD)/crossings.md
	mv $(BUILD)/crossings.md doc/crossings.md

# Records of the real-number model: fits at the three corners and over temperature, the clock range and the
# trim transfer over all 256 codes
MODEL_DIR := $(BUILD)/model
MODEL_CORNERS := signoff sim signoff/maiden_bias.toml model_startup --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_DIR)/corners
MODEL_TEMPERATURE := signoff sim signoff/maiden_bias.toml model_startup --corner tt --at temp=-40,0,27,85 -j 4 --out $(MODEL_DIR)/temperature
# The trim transfer runs on the tt fit of the corner runs
MODEL_TT_FIT := $(MODEL_DIR)/corners/spec/model_startup/tt
# model_startup is a tt row, and signoff sim exits 1 where it reads missed at another corner or temperature, as
# at ff_hot. So the runs go on past that exit, and model_records.py fails on any run that wrote no fit.
model-records: all
	mkdir -p $(MODEL_DIR)
	$(MODEL_CORNERS) > $(MODEL_DIR)/corners.log 2>&1 || true
	$(MODEL_TEMPERATURE) > $(MODEL_DIR)/temperature.log 2>&1 || true
	python3 model/model_records.py --corners $(MODEL_DIR)/corners --temperature $(MODEL_DIR)/temperature \
		--corners-command "$(MODEL_CORNERS)" --temperature-command "$(MODEL_TEMPERATURE)" > $(MODEL_DIR)/records.md
	mv $(MODEL_DIR)/records.md doc/model-records.md
	test -f $(MODEL_TT_FIT)/model_params.vh || { echo "no tt fit in $(MODEL_TT_FIT)"; exit 1; }
	iverilog -g2012 -DFITTED -I $(MODEL_TT_FIT) -I model -o $(MODEL_DIR)/trim_transfer.vvp model/trim_transfer_tb.sv \
		model/maiden_bias_model.sv rtl/mb_sar.sv
	cd $(MODEL_DIR) && vvp -n trim_transfer.vvp > trim_transfer.log
	grep -q '^failures = 0$$' $(MODEL_DIR)/trim_transfer.log || { tail -20 $(MODEL_DIR)/trim_transfer.log; exit 1; }

# Datasheet curves, from runs of their own, and the characteristics table from the last signoff run
# (build/signoff/maiden_bias). The plots need matplotlib in $(PYTHON_EXE).
# signoff sim judges every row of a bench at every corner and point that it runs, and exits 1 when one reads
# missed there, as supply_current_low (a tt row) does at ff_hot. So the wake runs go on past that exit, and
# the plot script fails on any run that printed no figures.
DATASHEET_DIR := $(BUILD)/datasheet
DATASHEET_SIM := signoff sim signoff/maiden_bias.toml
datasheet: all
	mkdir -p $(DATASHEET_DIR)
	$(DATASHEET_SIM) wake_fast --corner tt,ss_cold,ff_hot --samples 0 -j $(CORES) --out $(DATASHEET_DIR)/wake > $(DATASHEET_DIR)/wake.log 2>&1 || true
	$(DATASHEET_SIM) wake_fast --corner tt --samples 0 --at temp=-40,0,27,55,85 -j $(CORES) --out $(DATASHEET_DIR)/temp > $(DATASHEET_DIR)/temp.log 2>&1 || true
	$(DATASHEET_SIM) wake_fast --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98 -j $(CORES) --out $(DATASHEET_DIR)/supply > $(DATASHEET_DIR)/supply.log 2>&1 || true
	$(DATASHEET_SIM) compliance --corner tt,ss_cold,ff_hot --samples 0 -j $(CORES) --out $(DATASHEET_DIR)/compliance > $(DATASHEET_DIR)/compliance.log 2>&1
	$(DATASHEET_SIM) compliance_lna --corner ss_cold --samples 0 --out $(DATASHEET_DIR)/compliance_lna > $(DATASHEET_DIR)/compliance_lna.log 2>&1
	$(DATASHEET_SIM) wake_fast_lna --corner tt,ss_cold,ff_hot --samples 0 -j $(CORES) --out $(DATASHEET_DIR)/wake_lna > $(DATASHEET_DIR)/wake_lna.log 2>&1 || true
	$(DATASHEET_SIM) output_noise --corner tt,ss_cold,ff_hot --samples 0 -j $(CORES) --out $(DATASHEET_DIR)/noise > $(DATASHEET_DIR)/noise.log 2>&1
	$(DATASHEET_SIM) wake_fast --corner tt,ss_cold,ff_hot --samples 0 --at temp=27 -j $(CORES) --out $(DATASHEET_DIR)/calibration > $(DATASHEET_DIR)/calibration.log 2>&1 || true
# drift holds the code that the search reached at 27 C, ripple the one that it reached at the corner
	for corner in tt ss_cold ff_hot; do \
		calibrated=$$(sed -n 's/^code = //p' $(DATASHEET_DIR)/calibration/spec/wake_fast/$${corner}_temp_27.0/post.log); \
		reached=$$(sed -n 's/^code = //p' $(DATASHEET_DIR)/wake/spec/wake_fast/$$corner/post.log); \
		test -n "$$calibrated" && test -n "$$reached" || { echo "no code from wake_fast at $$corner"; exit 1; }; \
		$(DATASHEET_SIM) drift --corner $$corner --samples 0 --at code=$$calibrated --out $(DATASHEET_DIR)/drift/$$corner > $(DATASHEET_DIR)/drift_$$corner.log 2>&1 || exit 1; \
		$(DATASHEET_SIM) ripple --corner $$corner --samples 0 --at code=$$reached --out $(DATASHEET_DIR)/ripple/$$corner > $(DATASHEET_DIR)/ripple_$$corner.log 2>&1 || exit 1; \
	done
	test -f $(MODEL_DIR)/trim_transfer.txt || { echo "run make model-records first"; exit 1; }
	$(PYTHON_EXE) tools/datasheet_plots.py --transfer $(MODEL_DIR)/trim_transfer.txt --drift $(DATASHEET_DIR)/drift --ripple $(DATASHEET_DIR)/ripple
	python3 tools/datasheet_table.py $(BUILD)/signoff/maiden_bias

clean:
	rm -rf $(BUILD)
