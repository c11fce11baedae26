# ----------------------------------------------------------------------
# Makefile  benches, tests and sign-off of daeclk-ilcm
# ----------------------------------------------------------------------

CONFIG  := signoff/ilcm.toml
CORNER  ?= tt
BENCHES := osc ringstart drift detector pwin pumpstep divcount inject buffer preset thresholds align loop
MODELS  := bias injgen ring divider pfdcp filter window outbuf

.PHONY: all check test signoff pending $(BENCHES) loop-model swaps plots clean osdi

all: check

# Measurement tests, the whole sign-off, then the open items; fails if either fails
check:
	@tests=0; tclsh tests/run.tcl || tests=$$?; \
	verdict=0; signoff run $(CONFIG) || verdict=$$?; \
	$(MAKE) --no-print-directory pending; \
	test $$tests -eq 0 -a $$verdict -eq 0

test:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# One bench at one corner: make osc CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Verilog-A models for the behavioural loop
VA   := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Closed loop with every block behavioural
loop-model:
	ILCM_MODEL_BLOCKS="$(MODELS)" signoff sim $(CONFIG) loop --corner $(CORNER)

# Behavioural loop, then one more block on transistors at each step; each
# step's figures go to build/swaps/BLOCK.txt
SWAPS := filter window outbuf bias pfdcp divider injgen ring

swaps:
	@mkdir -p build/swaps; models="$(MODELS)"; \
	for block in none $(SWAPS); do \
	    models=$$(echo " $$models " | sed "s/ $$block / /"); \
	    ILCM_MODEL_BLOCKS="$$models" signoff sim $(CONFIG) loop --corner $(CORNER) > build/swaps/$$block.txt 2>&1; \
	    status=$$?; cat build/swaps/$$block.txt; \
	    test $$status -eq 0 || exit $$status; \
	done

plots:
	tclsh doc/plots/tuning.tcl
	tclsh doc/plots/lock.tcl

clean:
	rm -rf build
