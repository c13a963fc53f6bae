# ------------------------------------------------------------------------------
# Makefile    benches, build and checks of yerquadpll
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/yerquadpll.toml
CORNERS := tt ss ff
CROSSINGS := ss_cold ff_hot ff_rc_high ss_rc_low
DECKS   := $(patsubst benches/%_tb.spice,%,$(wildcard benches/*_tb.spice))
CORNER  ?= tt
BLOCK   ?= vco

.PHONY: all deps headers build unit loop bench crossings signoff test pending clean

all: headers build

CXX      := g++
LDLIBS   := -lgtest_main -lgtest -pthread

include model/model.mk

MODEL_TESTS := build/bin/model_tests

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

build: $(MODEL_TESTS) $(LOGIC_BENCH)

$(MODEL_TESTS): $(patsubst %.cpp,build/obj/%.o,$(LOOP_TESTS) $(LOOP_SOURCES)) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ -o $@ $(LDLIBS)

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

# Every block deck at every crossing, outside CI; a failed run is listed, not fatal
crossings: headers
	@status=0; for corner in $(CROSSINGS); do for block in $(DECKS); do \
	    echo "== $$block at $$corner"; \
	    $(MAKE) -s --no-print-directory bench BLOCK=$$block CORNER=$$corner || \
	        { echo "FAILED: $$block at $$corner"; status=1; }; \
	done; done; exit $$status

# Closed loop at the typical corner, figures printed
loop: deps all
	signoff sim $(CONFIG) loop --corner tt

# ==============================================================================
# Checks
# ==============================================================================

unit: $(MODEL_TESTS)
	$(PYTHON) -m unittest discover -s tests -v
	$(MODEL_TESTS)

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: deps all unit
	status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
