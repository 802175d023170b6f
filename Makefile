# ============================================================================
# Makefile  Build, simulate and sign off the Lunsa channel
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL         := rtl/lunsa_seq.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl stimulus sim sequencer-bench unit test clean

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
all: rtl stimulus

rtl: build/rtl/lunsa_seq.vvp

build/rtl/lunsa_seq.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s lunsa_seq -o $@ $(RTL) -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v \
	    > build/rtl/iverilog.log 2>&1 || { cat build/rtl/iverilog.log; exit 1; }

stimulus: benches/channel_stimulus.inc

benches/channel_stimulus.inc: benches/gen_channel_stimulus.py tests/cases/stored_word.txt tests/cases/keys.txt
	$(PYTHON) benches/gen_channel_stimulus.py tests/cases/stored_word.txt tests/cases/keys.txt $@

# ----------------------------------------------------------------------------
# Main job: the channel at the typical corner, with the flag of every search
# ----------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/lunsa.toml channel --corner tt
	@for log in build/signoff/lunsa.sim.channel/spec/channel/*/run.log; do \
	    echo "== $$log"; grep -h '^search ' $$log || exit 1; done

# ----------------------------------------------------------------------------
# Sequencer testbench (command bench of the sign-off configuration)
# ----------------------------------------------------------------------------
sequencer-bench:
	@sh tests/sequencer/run.sh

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
