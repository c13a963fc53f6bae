# ------------------------------------------------------------------------------
# Makefile    benches, build and checks of yerquadpll
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG  := signoff/yerquadpll.toml
CONFIGS := signoff/quaddiv.toml $(CONFIG)
SIGNOFF_ALL = status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done
CORNERS := tt ss ff
CROSSINGS := ss_cold ff_hot ff_rc_high ss_rc_low
DECKS   := $(patsubst benches/%_tb.spice,%,$(wildcard benches/*_tb.spice))
CORNER  ?= tt
BLOCK   ?= vco

CXX      := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -fPIC
CPPFLAGS := -Imodel
DEPFLAGS  = -MMD -MP
LDLIBS   := -lgtest_main -lgtest -pthread

# Measurement library, also linked into every C++ program of the model
MEASURE_SOURCES := model/measure/checks.cpp model/measure/window.cpp \
                   model/measure/waveform.cpp model/measure/edges.cpp \
                   model/measure/timing.cpp model/measure/spectrum.cpp \
                   model/measure/tables.cpp model/measure/jitter.cpp \
                   model/measure/extraction.cpp model/measure/capi.cpp
TEST_SOURCES    := $(wildcard model/tests/*.cpp)

objects = $(patsubst %.cpp,build/obj/%.o,$(1))

MEASURE_LIBRARY := build/lib/libpllmeasure.so
MODEL_TESTS     := build/bin/model_tests

include model/model.mk

.PHONY: all deps headers build layout unit loop bench crossings divider-crossings noise signoff test pending clean check-feedback-ratio \
        matplotlib plots characteristics

all: headers build

# Packages of the build and benches, installed where missing
deps:
	bash tools/deps.sh

# ==============================================================================
# Build
# ==============================================================================

headers: $(CORNERS:%=build/corner/%.spice) $(CROSSINGS:%=build/corner/%.spice)

build/corner/%.spice: benches/corner.sh
	@mkdir -p $(@D)
	bash benches/corner.sh $* > $@

build: $(MEASURE_LIBRARY) $(MODEL_TESTS) $(PLLMODEL) $(LOGIC_BENCH)

build/obj/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) $(DEPFLAGS) -c $< -o $@

$(MEASURE_LIBRARY): $(call objects,$(MEASURE_SOURCES))
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -shared $^ -o $@

$(MODEL_TESTS): $(call objects,$(TEST_SOURCES) $(MEASURE_SOURCES) $(LOOP_SOURCES) $(LINEAR_SOURCES)) \
                $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ -o $@ $(LDLIBS)

-include $(patsubst %.o,%.d,$(call objects,$(MEASURE_SOURCES) $(TEST_SOURCES) $(LINEAR_SOURCES)))

# ==============================================================================
# Layout
# ==============================================================================

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/quaddiv.gds build/layout/quaddiv.spice

# Magic exits with 0 after a script error, so the GDS itself is the verdict
build/layout/quaddiv.gds: layout/quaddiv.tcl
	rm -f $@
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/quaddiv.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s $@ || { grep -i error $(@D)/magic.log; echo "no GDS written, see $(@D)/magic.log"; exit 1; }

# Magic's extraction through sign-off, then fingers merged and dummies dropped
build/layout/quaddiv.spice: build/layout/quaddiv.gds layout/compact.py signoff/quaddiv.toml
	signoff extract signoff/quaddiv.toml quaddiv -D compact=
	$(PYTHON) layout/compact.py build/extracted/quaddiv.spice $@

# ==============================================================================
# Benches
# ==============================================================================

# One block deck at one corner, in a run folder of its own
bench: headers
	@mkdir -p build/run/$(BLOCK)_$(CORNER)
	sed 's|^\.include \.\./build/corner/tt\.spice|.include $(CURDIR)/build/corner/$(CORNER).spice|; s|^\.include \.\./|.include $(CURDIR)/|' \
	    benches/$(BLOCK)_tb.spice > build/run/$(BLOCK)_$(CORNER)/deck.spice
	cd build/run/$(BLOCK)_$(CORNER) && ngspice -b deck.spice > run.log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ += ' run.log; exit $$status

# The feedback divider's ratio in both modes at tt: 125 and 100 MHz from 1 GHz
check-feedback-ratio: headers
	@mkdir -p build/run
	@$(MAKE) -s --no-print-directory bench BLOCK=feedback_ratio CORNER=tt > build/run/feedback_ratio.txt || \
	    { echo "feedback divider ratio wrong: the deck failed"; exit 1; }
	@awk '$$1 == "f_fb_mhz" { low = $$3 } $$1 == "f_fb_rate_high_mhz" { high = $$3 } \
	    END { printf "f_fb_mhz = %.3f\nf_fb_rate_high_mhz = %.3f\n", low, high; \
	    if (low < 124 || low > 126 || high < 99 || high > 101) { print "feedback divider ratio wrong"; exit 1 } }' \
	    build/run/feedback_ratio.txt

# Every block deck at every crossing, outside CI; a failed run is listed, not fatal
crossings: headers
	@status=0; for corner in $(CROSSINGS); do for block in $(DECKS); do \
	    echo "== $$block at $$corner"; \
	    $(MAKE) -s --no-print-directory bench BLOCK=$$block CORNER=$$corner || \
	        { echo "FAILED: $$block at $$corner"; status=1; }; \
	done; done; exit $$status

# Divider bench at every crossing, outside CI, with the models of build/corner
DIVIDER_CELLS := bias vco quaddiv cml2cmos tspc_div2 tspc_div45
divider-crossings: headers build
	@status=0; for corner in $(CROSSINGS); do \
	    run=build/run/divider_$$corner; mkdir -p $$run; \
	    { cat build/corner/$$corner.spice; echo ".include $(CURDIR)/spice/coil.spice"; } > $$run/header.spice; \
	    cat $(DIVIDER_CELLS:%=spice/%.spice) > $$run/cells.spice; \
	    echo "== divider at $$corner"; \
	    SIGNOFF_HEADER=$(CURDIR)/$$run/header.spice SIGNOFF_NETLIST=$(CURDIR)/$$run/cells.spice \
	    SIGNOFF_DIR=$(CURDIR)/$$run SIGNOFF_CORNER=$$corner \
	    SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' build/corner/$$corner.spice) \
	    $(PYTHON) benches/divider.py || { echo "FAILED: divider at $$corner"; status=1; }; \
	done; exit $$status

# Noise section at one corner, outside CI, into tests/cases. CODES is BAND
# TRIM VCTL/VDD of the lock at that corner, as the calibration picks them:
# 9 11 0.5539 at tt, 13 10 0.4410 at ss, 4 12 0.5098 at ff.
noise: headers build
	$(PYTHON) benches/noise.py $(CORNER) tests/cases/noise_$(CORNER).json $(CODES)

# Plots and characteristics of the datasheet from the spec folder of a sign-off
# run, with Debian's Python, which has matplotlib as a package. RUN names the
# run where the folder is not in a checkout of its commit.
SPEC ?= build/signoff/yerquadpll/spec
RUN  ?=
RUN_OPTION = $(if $(RUN),--run "$(RUN)")

matplotlib:
	dpkg-query -W -f='$${Status}' python3-matplotlib 2> /dev/null | grep -q "ok installed" || \
	    { apt-get update -qq && apt-get install -y -qq python3-matplotlib > /dev/null; }

plots: build matplotlib layout-png
	/usr/bin/python3 doc/plots.py $(SPEC) $(RUN_OPTION)

characteristics:
	$(PYTHON) doc/characteristics.py $(SPEC) $(RUN_OPTION)

# Closed loop at the typical corner, figures printed. signoff sim prints only
# at the end, so the bench's progress lines are followed in its log meanwhile.
# Rows not built yet show as not measured and make signoff sim end non-zero,
# so the target fails only when the bench itself fails.
LOOP_OUT := build/loop
LOOP_LOG := $(LOOP_OUT)/spec/loop/tt/command.log

loop: deps all layout
	@rm -f $(LOOP_LOG); mkdir -p build
	@signoff sim $(CONFIG) loop --corner tt --out $(LOOP_OUT) > build/loop.out 2>&1 & sim=$$!; \
	    tail --pid=$$sim -n +1 -F $(LOOP_LOG) 2> /dev/null | grep --line-buffered -E '^run [a-z_0-9]+$$'; \
	    wait $$sim; status=$$?; cat build/loop.out; \
	    [ $$status -eq 0 ] || echo "signoff sim ended with status $$status, its rows are above"; \
	    test -s $(LOOP_LOG) && ! grep -q '^loop bench failed' $(LOOP_LOG)

# ==============================================================================
# Checks
# ==============================================================================

unit: build
	$(MODEL_TESTS)

signoff: all layout
	$(SIGNOFF_ALL); exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: deps all unit layout
	$(SIGNOFF_ALL); echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# ==============================================================================
# Logic
# ==============================================================================

.PHONY: logic flow

# Reset test in Icarus and the logic bench, as sign-off runs them, after a build
logic: build
	bash benches/logic.sh

# Stock OpenROAD flow of the logic into build/flow, with its routed figures
flow:
	$(PYTHON) flow/run.py

# ==============================================================================
# Layout picture
# ==============================================================================

.PHONY: layout-png

# Picture of the drawn divider for the datasheet, with KLayout's Python
layout-png: doc/quaddiv_layout.png

doc/quaddiv_layout.png: build/layout/quaddiv.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $< $@
