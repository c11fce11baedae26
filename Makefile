# ----------------------------------------------------------------------
# Makefile  benches, tests and sign-off of daeclk-ilcm
# ----------------------------------------------------------------------

CONFIG  := signoff/ilcm.toml
DRAWN   := signoff/pfdcp.toml
CORNER  ?= tt
BENCHES := osc ringstart drift detector pwin pwinsync divcount inject buffer preset thresholds align loop model logic
DESIGN_BENCHES := pumpstep platecreep pwinedge
MODELS  := bias injgen replica ring divider pfdcp filter window outbuf

.PHONY: all check test signoff pending layout extracted $(BENCHES) $(DESIGN_BENCHES) loop-acq loop-model swaps plots crossings clean cosim logic-reset logic-synth logic-unit osdi model-typical flow

all: check

# Measurement tests, both sign-offs, then the open items; fails if any fails.
# The drawn block's sign-off runs beside the rest, and its report is
# printed after the IP's.
check: layout extracted
	@mkdir -p build; \
	signoff run $(DRAWN) > build/signoff-drawn.log 2>&1 & drawn_job=$$!; \
	tests=0; tclsh tests/run.tcl || tests=$$?; \
	verdict=0; signoff run $(CONFIG) || verdict=$$?; \
	drawn=0; wait $$drawn_job || drawn=$$?; \
	cat build/signoff-drawn.log; \
	$(MAKE) --no-print-directory pending; \
	test $$tests -eq 0 -a $$verdict -eq 0 -a $$drawn -eq 0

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

# Design benches with no row of the sign-off
$(DESIGN_BENCHES):
	signoff sim benches/design.toml $@ --corner $(CORNER)

# Detector and pump layout, and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/pfdcp.gds build/layout/pfdcp.png

build/layout/pfdcp.gds: layout/pfdcp.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pfdcp.tcl \
	    < /dev/null > pfdcp.log 2>&1 || true
	@grep "^pfdcp:" build/layout/pfdcp.log
	@test -s $@ || { tail -20 build/layout/pfdcp.log; exit 1; }

build/layout/pfdcp.png: build/layout/pfdcp.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# The extraction that the benches simulate: Magic's, through signoff
# extract, with each transistor's parallel fingers folded into one
# instance (tcl/fold.tcl). signoff extract stops where the layout does not
# match the schematic, so this is a target of its own, apart from the
# drawing that the layout fault of signoff/pfdcp.toml builds.
extracted: build/layout/pfdcp_folded.spice

# Every sign-off simulation of the drawn pfdcp reads it
$(BENCHES) $(DESIGN_BENCHES) model-typical loop-acq loop-model swaps: extracted

build/layout/pfdcp_folded.spice: build/layout/pfdcp.gds tcl/fold.tcl signoff/pfdcp.toml
	signoff extract $(DRAWN) pfdcp
	tclsh tcl/fold.tcl build/extracted/pfdcp.spice $@

# Verilog-A models for the behavioural loop
VA   := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Typical model parameters, fitted by the model bench at tt on the netlists
# that CI simulates. SCHEMATIC=--schematic fits the schematic pfdcp instead
# of its extraction. The run's exit status is ignored, because any missed
# row fails it, the old file's mismatches among them, and the written file
# is checked instead.
TYPICAL_RUN := build/model-typical

model-typical:
	-signoff sim $(CONFIG) model --corner tt --samples 0 $(SCHEMATIC) --out $(TYPICAL_RUN)
	@test -s $(TYPICAL_RUN)/spec/model/tt/typical_params.txt || \
	    { echo "model-typical: the model bench wrote no typical_params.txt" >&2; exit 1; }
	{ echo "# Netlists: $(if $(SCHEMATIC),schematic pfdcp,drawn pfdcp as extracted) (make model-typical$(if $(SCHEMATIC), SCHEMATIC=$(SCHEMATIC)))"; \
	    cat $(TYPICAL_RUN)/spec/model/tt/typical_params.txt; } > model/typical_params.txt

# Closed loop with the transistor acquisition run from the presets as
# well (over 20 minutes a corner more than the bench in the sign-off)
loop-acq:
	ILCM_LOOP_ACQ=1 signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0

# Closed loop with every block behavioural
loop-model:
	ILCM_MODEL_BLOCKS="$(MODELS)" signoff sim $(CONFIG) loop --corner $(CORNER)

# Behavioural loop, then one more block on transistors at each step; each
# step's figures go to build/swaps/BLOCK.txt
SWAPS := filter window outbuf bias pfdcp replica divider injgen ring

swaps:
	@mkdir -p build/swaps; models="$(MODELS)"; \
	for block in none $(SWAPS); do \
	    models=$$(echo " $$models " | sed "s/ $$block / /"); \
	    ILCM_MODEL_BLOCKS="$$models" signoff sim $(CONFIG) loop --corner $(CORNER) > build/swaps/$$block.txt 2>&1; \
	    status=$$?; cat build/swaps/$$block.txt; \
	    test $$status -eq 0 || exit $$status; \
	done

# Each block's shortest bench at the crossings of the specification's
# ranges, outside the sign-off; outputs in build/crossings/BENCH.CROSSING.txt
CROSSING_BENCHES := osc ringstart inject divcount pwin preset thresholds buffer align
CROSSINGS        := slow_cold fast_hot slow_low_passives fast_high_passives

crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for crossing in $(CROSSINGS); do \
	        signoff sim benches/crossings.toml $$bench --corner $$crossing \
	            > build/crossings/$$bench.$$crossing.txt 2>&1 || status=1; \
	    done; \
	done; exit $$status

# Logic: Icarus reset test, Yosys mapping to sky130_fd_sc_hd, host unit cases
logic-reset:
	tclsh benches/logic/reset.tcl

logic-synth:
	tclsh benches/logic/synth.tcl

logic-unit:
	tclsh benches/logic/unit.tcl

# Logic through the stock OpenROAD flow at its own slow and fast corners
# (flow/run.tcl, doc/flow.md); tclsh flow/run.tcl alone runs it in build/flow
flow:
	signoff sim $(CONFIG) flow --corner tt

# Datasheet, the README's results and the plots from one sign-off run:
# make datasheet RUN=build/signoff/ilcm RUN_NAME="sign-off run of CI on a
# clean clone of commit abc1234, 2026-12-26". A plot whose data is not in
# the run is listed as missing, never drawn from an older run.
RUN        ?= build/signoff/ilcm
RUN_NAME   ?=
LAYOUT_GDS ?= build/layout/pfdcp.gds

.PHONY: datasheet

datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: give the run's name, RUN_NAME=\"...\"" >&2; exit 1; }
	tclsh doc/datasheet/make.tcl $(RUN) "$(RUN_NAME)" --layout $(LAYOUT_GDS)

plots:
	tclsh doc/datasheet/make.tcl $(RUN) "$(or $(RUN_NAME),run folder $(RUN))" --layout $(LAYOUT_GDS) --plots-only

# ----------------------------------------------------------------------
# Logic library for d_cosim
# ----------------------------------------------------------------------

LOGIC_DIRS    := rtl benches/logic
LOGIC_SOURCES := $(wildcard $(addsuffix /*.sv,$(LOGIC_DIRS)))
COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/ilcm_cosim.so
COSIM_VVP     := $(COSIM_DIR)/ilcm_cosim.vvp
COSIM_SHIM    := /usr/local/share/ngspice/scripts/src
COSIM_TOP     := $(lastword $(LOGIC_DIRS))/ilcm_cosim.sv

PWIN_SYNC_DIR     := $(COSIM_DIR)/pwin_sync
PWIN_SYNC_LIBRARY := $(COSIM_DIR)/pwin_sync_cosim.so
PWIN_SYNC_TOP     := $(lastword $(LOGIC_DIRS))/pwin_sync_cosim.sv

cosim: $(COSIM_LIBRARY) $(COSIM_VVP) $(PWIN_SYNC_LIBRARY)

# The cosim tests load the library
check test: cosim osdi

# Steps of a d_cosim library: $(call cosim_build,TOP,SOURCE,FOLDER), with
# an optional fourth argument of objects for Verilator's link. The recipe
# clears FOLDER and works in it, and the library is the target.
#
# The installed shim frees its VerilatedContext when setup returns, so
# $finish, $stop and $time hang or read freed memory. A copy that keeps the
# context is placed in src/ of the build folder, which vlnggen searches
# first. vlnggen names its output after the first .v argument, so with .sv
# sources it writes a bare ".so", which is renamed. It exits with status 0
# on every failure, so the library is removed first and its absence is the
# error. Its own make runs without this one's flags, because under make -s
# it prints no compile lines and the shim check below would fail.
define cosim_build
	@for tool in ngspice verilator g++; do \
	    command -v $$tool > /dev/null || { echo "cosim: missing tool $$tool" >&2; exit 1; }; \
	done
	@test -f $(2) || { echo "cosim: $(2) is missing" >&2; exit 1; }
	rm -rf $(3) && mkdir -p $(3)
	cp -r $(COSIM_SHIM) $(3)/src
	sed -i -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' $(3)/src/verilator_shim.cpp
	@! grep -n 'unique_ptr<VerilatedContext>\|contextp\.get()' $(3)/src/verilator_shim.cpp || \
	    { echo "cosim: the shim's context fix did not apply" >&2; exit 1; }
	@cd $(3) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL ngspice -b vlnggen -- -j 1 --top-module $(1) \
	    $(addprefix -y $(CURDIR)/,$(LOGIC_DIRS)) +libext+.sv \
	    $(CURDIR)/$(2) $(addprefix $(CURDIR)/,$(4)) > vlnggen.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || [ ! -f .so ]; then \
	    grep -E '%(Error|Warning)|error' vlnggen.log >&2; \
	    echo "cosim: build failed, see $(3)/vlnggen.log" >&2; exit 1; \
	fi
	@grep -q ' \.\./src/verilator_shim\.cpp' $(3)/vlnggen.log || \
	    { echo "cosim: vlnggen did not take the fixed shim" >&2; exit 1; }
	mv $(3)/.so $@
	@echo "cosim: built $@"
endef

$(COSIM_LIBRARY): $(LOGIC_SOURCES) Makefile
	$(call cosim_build,ilcm_cosim,$(COSIM_TOP),$(COSIM_DIR))

# The pwin synchroniser alone, for the pwinsync bench. It is rebuilt after
# the first library, whose recipe clears the whole folder.
$(PWIN_SYNC_LIBRARY): $(LOGIC_SOURCES) Makefile $(COSIM_LIBRARY)
	$(call cosim_build,pwin_sync_cosim,$(PWIN_SYNC_TOP),$(PWIN_SYNC_DIR))

# Icarus image for ngspice's ivlng, a slower four-state alternative. It
# waits for the library, whose recipe clears the folder.
$(COSIM_VVP): $(LOGIC_SOURCES) Makefile | $(COSIM_LIBRARY)
	@command -v iverilog > /dev/null || { echo "cosim: missing tool iverilog" >&2; exit 1; }
	iverilog -g2012 -s ilcm_cosim $(addprefix -y ,$(LOGIC_DIRS)) -Y .sv -o $@ $(COSIM_TOP)
	@echo "cosim: built $@"

# ----------------------------------------------------------------------
# Bring-up code
# ----------------------------------------------------------------------

SW_CFLAGS       := -std=c11 -O2 -Wall -Wextra -Werror
SW_BUILD        := build/sw
SW_HEADERS      := $(wildcard sw/*.h sw/test/*.h)
BRINGUP_OBJECTS := $(SW_BUILD)/pic/ilcm_bringup.o $(SW_BUILD)/pic/ilcm_bringup_dpi.o
BRINGUP_DIR     := $(COSIM_DIR)/bringup
BRINGUP_LIBRARY := $(COSIM_DIR)/ilcm_bringup_cosim.so
BRINGUP_TOP     := $(lastword $(LOGIC_DIRS))/ilcm_bringup_cosim.sv
BRINGUP_TEST    := $(SW_BUILD)/bringup_test
BRINGUP_TEST_C  := sw/ilcm_bringup.c sw/test/fake_logic.c sw/test/bringup_test.c

.PHONY: bringup-test

cosim: $(BRINGUP_LIBRARY)

$(SW_BUILD)/pic/%.o: sw/%.c $(SW_HEADERS) Makefile
	@command -v gcc > /dev/null || { echo "sw: missing tool gcc" >&2; exit 1; }
	@mkdir -p $(dir $@)
	gcc $(SW_CFLAGS) -fpic -c $< -o $@

# Logic with the bring-up code as its bus master. Verilator compiles a .c
# source as C++, so the code is built by gcc and its objects are passed
# to vlnggen, whose executable links them. vlnggen's own shared library
# leaves them out and still loads with the DPI symbol unresolved, so the
# library is linked again with them and rejected while any symbol is
# undefined.
$(BRINGUP_LIBRARY): $(LOGIC_SOURCES) $(BRINGUP_OBJECTS) Makefile $(COSIM_LIBRARY)
	$(call cosim_build,ilcm_bringup_cosim,$(BRINGUP_TOP),$(BRINGUP_DIR),$(BRINGUP_OBJECTS))
	rm -f $@
	cd $(BRINGUP_DIR) && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
	    _obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a $(addprefix $(CURDIR)/,$(BRINGUP_OBJECTS)) \
	    -pthread -lpthread -o linked.so
	@! ldd -r $(BRINGUP_DIR)/linked.so 2>&1 | grep 'undefined symbol' >&2 || \
	    { echo "cosim: the bring-up library has undefined symbols" >&2; exit 1; }
	@for symbol in ilcm_bringup_tick ilcm_bringup; do \
	    nm -D --defined-only $(BRINGUP_DIR)/linked.so | grep -qw $$symbol || \
	        { echo "cosim: the bring-up library lacks $$symbol" >&2; exit 1; }; \
	done
	mv $(BRINGUP_DIR)/linked.so $@
	@echo "cosim: linked the bring-up code into $@"

# Host test program of the bring-up code, on a fake register model
$(BRINGUP_TEST): $(BRINGUP_TEST_C) $(SW_HEADERS) Makefile
	@command -v gcc > /dev/null || { echo "sw: missing tool gcc" >&2; exit 1; }
	@mkdir -p $(dir $@)
	gcc $(SW_CFLAGS) -Isw -o $@ $(BRINGUP_TEST_C)

bringup-test: $(BRINGUP_TEST)
	$(BRINGUP_TEST) tests/cases/bringup_good.seq

clean:
	rm -rf build
