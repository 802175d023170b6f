# ============================================================================
# Makefile  Build, simulate and sign off the Lunsa channel
# ============================================================================
PYTHON   ?= python3
SIGNOFF  ?= signoff
IVERILOG ?= iverilog
JOBS     ?= 2

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KLAYOUT     ?= klayout
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz
RTL         := rtl/lunsa_seq.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl stimulus stimulus-update gds layout-png rules wiring sim array sequencer-bench flow-bench unit test clean cut-defeated \
        clock-load-check late-key-check key-hold-check csp-hold-check offset-shares crossings \
        plot-clock-to-flag plot-offset supply-wave model-fits ser plot-discharge well-check

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
all: rtl stimulus gds

rtl: build/rtl/lunsa_seq.vvp

build/rtl/lunsa_seq.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s lunsa_seq -o $@ $(RTL) -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v \
	    > build/rtl/iverilog.log 2>&1 || { cat build/rtl/iverilog.log; exit 1; }

# The channel deck includes the committed copy; sign-off compares it with this
# build, and `make stimulus-update` renews it after a change to the cases.
stimulus: build/gen/channel_stimulus.inc

build/gen/channel_stimulus.inc: benches/gen_channel_stimulus.py tests/cases/stored_word.txt tests/cases/keys.txt
	@mkdir -p build/gen
	$(PYTHON) benches/gen_channel_stimulus.py tests/cases/stored_word.txt tests/cases/keys.txt $@

stimulus-update: build/gen/channel_stimulus.inc
	cp build/gen/channel_stimulus.inc benches/channel_stimulus.inc

# ----------------------------------------------------------------------------
# Layout of the sense core
# ----------------------------------------------------------------------------
# The script is rerun on every call, since the kit's PCells are not a
# dependency that make can see.
gds:
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -r layout/mlsa.py -rd output=build/gds/mlsa.gds

# Picture for the datasheet, committed beside its generator
layout-png: gds
	$(KLAYOUT_RUN) -r layout/plot_layout.py -rd gds=build/gds/mlsa.gds -rd png=doc/mlsa_layout.png

# The kit's latch-up tie distance and wide-metal spacing, measured on the GDS
rules: gds
	$(PYTHON) layout/check_rules.py build/gds/mlsa.gds

# Wiring capacitance of each net of the extracted core, and in all
wiring: gds
	$(SIGNOFF) extract signoff/mlsa.toml mlsa
	$(PYTHON) layout/net_wiring.py build/extracted/mlsa.spice

# ----------------------------------------------------------------------------
# Main job: the channel at the typical corner, with the flag of every search
# ----------------------------------------------------------------------------
# Other rows of the bench may miss without failing the target: only a run
# that fails or a wrong flag at either level does.
SIM_OUT    := build/signoff/lunsa.sim.channel
SIM_LEVELS := 0.3 0.9

sim: all
	rm -rf $(SIM_OUT)
	$(SIGNOFF) sim signoff/lunsa.toml channel --corner tt -j $(JOBS) > build/sim-channel.log 2>&1; \
	    cat build/sim-channel.log
	$(PYTHON) benches/channel_flags.py build/sim-channel.log $(SIM_OUT)/spec/channel tt $(SIM_LEVELS)

# Array block bench: far-cell miss, droop, search-line edge, ML capacitance
array: all
	$(SIGNOFF) sim signoff/lunsa.toml array --corner tt

# ----------------------------------------------------------------------------
# Sequencer testbench (command bench of the sign-off configuration)
# ----------------------------------------------------------------------------
sequencer-bench:
	@sh tests/sequencer/run.sh

# ----------------------------------------------------------------------------
# Sequencer through ORFS (command bench of the sign-off configuration)
# ----------------------------------------------------------------------------
# The flow runs on one thread and writes only under build/flow.
flow-bench:
	@sh flow/run.sh

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: all unit
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; code=$$?; \
	    cat build/signoff-$$name.log; \
	    tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	    [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Experiments on a patched copy (tests/experiments), recorded in the design notes
# ----------------------------------------------------------------------------
# Each runs one bench at tt on the copy and prints the figures it is about.
# The copy is meant to miss rows, so only a figure that is not printed at all
# fails the target. The patches change schematics, so the copy simulates the
# schematic of the sense core and not its drawn layout.
define experiment
	rm -rf build/$(1) && mkdir -p build/$(1)
	cp -r Makefile ip benches rtl signoff tests layout build/$(1)/
	cd build/$(1) && patch -p1 < tests/experiments/$(1).patch && $(MAKE) -s rtl stimulus-update
	cd build/$(1) && $(SIGNOFF) sim signoff/lunsa.toml $(2) --corner tt --schematic > sim.log 2>&1; \
	    tail -n 12 sim.log
	@grep -H '$(3)' build/$(1)/build/signoff/lunsa.sim.$(2)/spec/$(2)/*/run.log
endef

# What the cut saves: the cut gate defeated
cut-defeated: all
	$(call experiment,cut_defeated,sense,^i_resid_na =)

# The search current counts the amplifier clock: 25 fF more on it
clock-load-check: all
	$(call experiment,clock_load_25f,channel,^i_search_ua =)

# Keys launched after slen has risen corrupt the search
late-key-check: all
	$(call experiment,late_key,channel,^search \|_errors =)

# Without the drivers' key latches an early key corrupts the running search
key-hold-check: all
	$(call experiment,no_key_hold,channel,^search \|_errors =)

# Holding the PMOS common source at VDDA in reset draws current
csp-hold-check: all
	$(call experiment,csp_hold,sense,^i_reset_na =)

# ----------------------------------------------------------------------------
# Sweeps outside CI, recorded in the design notes
# ----------------------------------------------------------------------------
# Offset sigma with mismatch on one device group of mlsa at a time (mm_ok=0 on
# the rest), at tt from the schematic. Only a missing figure fails the target.
SAMPLES      ?= 30
SHARE_VCM    ?= 0.05,1.0
SHARE_GROUPS  = $(shell $(PYTHON) benches/offset_shares.py groups)

offset-shares:
	rm -rf build/offset-shares
	@for group in $(SHARE_GROUPS); do \
	    copy=build/offset-shares/$$group; \
	    $(PYTHON) benches/offset_shares.py copy $$group $$copy || exit 1; \
	    (cd $$copy && $(SIGNOFF) sim signoff/lunsa.toml offset --corner tt --schematic \
	        --samples $(SAMPLES) --at vcm=$(SHARE_VCM) -j $(JOBS) --out sim > sim.log 2>&1); \
	    grep '^row offset_sigma' $$copy/sim.log || { tail -n 20 $$copy/sim.log; exit 1; }; \
	done
	$(PYTHON) benches/offset_shares.py table --samples $(SAMPLES) --vcm $(SHARE_VCM) \
	    build/offset-shares > build/offset-shares/table.md
	@cat build/offset-shares/table.md

# The sense and array benches once at each crossing of process, supply,
# temperature and passives that the corners leave out, on the extracted sense
# core. Only a missing figure fails the target.
CROSSING_CONFIG := tests/crossings/lunsa_crossings.toml
CROSSINGS       := ff_hot_1v08 ss_hot_1v08 ss_cold_bcs ff_hot_wcs
SENSE_VCM       := 0.05,0.3,0.55,0.8,1.0

crossings: all
	rm -rf build/crossings
	@for corner in $(CROSSINGS); do for bench in sense array; do \
	    mkdir -p build/crossings/$$corner; \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner -j $(JOBS) \
	        --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1; \
	    echo "== $$corner $$bench"; grep '^row ' build/crossings/$$corner/$$bench.log || true; \
	done; done
	@$(PYTHON) benches/crossings_table.py --vcm $(SENSE_VCM) build/crossings $(CROSSINGS) \
	    > build/crossings/table.md; status=$$?; cat build/crossings/table.md; exit $$status

# The rows on mlsa once more with the n-wells that Magic does not extract,
# added to the extracted core as the kit's ddnwpsub diode (build/gds/mlsa_wells.txt
# from make gds): the sense bench at every corner, the channel at tt and the
# flip point with no mismatch.
WELL_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot

well-check: all
	rm -rf build/well-check && mkdir -p build/well-check
	@for corner in $(WELL_CORNERS); do \
	    $(SIGNOFF) sim signoff/lunsa.toml sense --corner $$corner -j $(JOBS) --out build/well-check/sense-$$corner \
	        > build/well-check/sense-$$corner.log 2>&1; \
	    $(PYTHON) layout/well_check.py build/gds/mlsa_wells.txt build/well-check/wells-$$corner \
	        build/well-check/sense-$$corner/spec/sense/* || exit 1; \
	done
	$(SIGNOFF) sim signoff/lunsa.toml channel --corner tt -j $(JOBS) --out build/well-check/channel-tt \
	    > build/well-check/channel-tt.log 2>&1; \
	$(PYTHON) layout/well_check.py build/gds/mlsa_wells.txt build/well-check/wells-channel \
	    build/well-check/channel-tt/spec/channel/*
	$(SIGNOFF) sim signoff/lunsa.toml offset --corner tt --samples 0 -j $(JOBS) --out build/well-check/offset-tt \
	    > build/well-check/offset-tt.log 2>&1; \
	$(PYTHON) layout/well_check.py build/gds/mlsa_wells.txt build/well-check/wells-offset \
	    build/well-check/offset-tt/spec/offset/*

# ----------------------------------------------------------------------------
# Datasheet plots, committed beside their generators in doc/plots
# ----------------------------------------------------------------------------
# OUT is a sign-off output folder, and SOURCE names its run and netlist on the
# plot, as in "extracted sense core, signoff run, commit cad6bce".
OUT    ?= build/signoff/lunsa
SOURCE ?=
PLOTS  := doc/plots

plot-clock-to-flag:
	$(if $(SOURCE),,$(error SOURCE must name the run and netlist of $(OUT)))
	$(PYTHON) $(PLOTS)/clock_to_flag.py --source "$(SOURCE)" $(OUT)/spec/values.csv

plot-offset:
	$(if $(SOURCE),,$(error SOURCE must name the run and netlist of $(OUT)))
	$(PYTHON) $(PLOTS)/offset_histogram.py --source "$(SOURCE)" --samples $(SAMPLES) $(OUT)

# VDDA current of the sense core at tt, from the schematic, with the cut in
# place and on a copy patched as in `make cut-defeated`. The copy gets the
# plots configuration too, since its bench is not in signoff/.
WAVE_DIR   := build/supply-wave
WAVE_VCM   := 0.3
WAVE_VDIFF := 0.05
WAVE_SIM    = $(SIGNOFF) sim $(PLOTS)/plots.toml supply_wave --corner tt --schematic -j 1 \
              --at vcm=$(WAVE_VCM) --at vdiff=$(WAVE_VDIFF)
WAVE_RUN   := spec/supply_wave/*
WAVE_TEXT   = schematic sense core at tt, vcm $(WAVE_VCM) V, vdiff $(WAVE_VDIFF) V, signoff sim, \
              commit $(shell git describe --always --dirty)

supply-wave:
	rm -rf $(WAVE_DIR) && mkdir -p $(WAVE_DIR)/copy/doc
	$(WAVE_SIM) --out $(WAVE_DIR)/with_cut > $(WAVE_DIR)/with_cut.log 2>&1 \
	    || { tail -n 20 $(WAVE_DIR)/with_cut.log; exit 1; }
	cp -r Makefile ip benches rtl signoff tests layout $(WAVE_DIR)/copy/
	cp -r $(PLOTS) $(WAVE_DIR)/copy/doc/
	cd $(WAVE_DIR)/copy && patch -p1 < tests/experiments/cut_defeated.patch
	cd $(WAVE_DIR)/copy && $(WAVE_SIM) --out $(CURDIR)/$(WAVE_DIR)/cut_defeated \
	    > ../cut_defeated.log 2>&1 || { tail -n 20 ../cut_defeated.log; exit 1; }
	@for run in with_cut cut_defeated; do \
	    tail -n 3 $(WAVE_DIR)/$$run.log; \
	    for figure in i_vdda_match_na i_vdda_miss_na; do \
	        grep -H "^$$figure = " $(WAVE_DIR)/$$run/$(WAVE_RUN)/run.log \
	            || { echo "supply-wave: no $$figure in $(WAVE_DIR)/$$run"; exit 1; }; \
	    done; \
	    test -s $(WAVE_DIR)/$$run/$(WAVE_RUN)/supply_wave.txt \
	        || { echo "supply-wave: no waveform in $(WAVE_DIR)/$$run"; exit 1; }; \
	done
	$(PYTHON) $(PLOTS)/supply_current.py --source "$(WAVE_TEXT)" $(WAVE_DIR)/with_cut $(WAVE_DIR)/cut_defeated

# ----------------------------------------------------------------------------
# Model fits at every corner, and the search-error rate on the model alone
# ----------------------------------------------------------------------------
# The fits are the model bench's own runs (block runs through the sign-off
# netlist); `make ser FITS=build/signoff/lunsa` takes those of a sign-off run.
FITS      ?= build/model-fits
SEARCHES  ?= 100
FITS_NAME ?= the model bench in $(FITS)
FIT_TEXT   = transistors (extracted sense core, schematic array) and model fitted at $(CORNER), $(FITS_NAME)

model-fits: all
	$(SIGNOFF) sim signoff/lunsa.toml model -j $(JOBS) --out $(FITS) > build/model-fits.log 2>&1 \
	    || { tail -n 20 build/model-fits.log; exit 1; }
	@tail -n 3 build/model-fits.log

ser:
	@test -d $(FITS)/spec/model || { echo "ser: no model fits in $(FITS); run make model-fits"; exit 1; }
	$(PYTHON) model/ser.py $(FITS) build/ser doc/search_error_rate.rst doc/search_error_rate.png \
	    --searches $(SEARCHES) --jobs $(JOBS) --label "model only, parameters fitted by $(FITS_NAME)" \
	    --fits-name "$(FITS_NAME)"

CORNER ?= tt
plot-discharge:
	$(PYTHON) model/plot_discharge.py $(FITS)/spec/model/$(CORNER) doc/ml_discharge.png \
	    --source "$(FIT_TEXT)"
