# ------------------------------------------------------------------------------
# Makefile    benches, build and checks of yerquadpll
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/yerquadpll.toml
CORNERS := tt ss ff
CORNER  ?= tt
BLOCK   ?= vco

.PHONY: all headers unit loop bench signoff test pending clean

all: headers

# ==============================================================================
# Build
# ==============================================================================

headers: $(CORNERS:%=build/corner/%.spice)

build/corner/%.spice: benches/corner.sh
	@mkdir -p $(@D)
	bash benches/corner.sh $* > $@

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

# Closed loop at the typical corner, figures printed
loop:
	signoff sim $(CONFIG) loop --corner tt

# ==============================================================================
# Checks
# ==============================================================================

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit
	status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# ==============================================================================
# Logic
# ==============================================================================

.PHONY: logic

# Reset test in Icarus and the logic bench, as sign-off runs them
logic:
	bash benches/logic.sh
