# ------------------------------------------------------------------------------
# model.mk    Verilated logic, loop model and its programs
# ------------------------------------------------------------------------------

VERILATOR      ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2> /dev/null)
VERILATED_DIR  := build/verilated
VERILATED_LIBS := $(VERILATED_DIR)/libVpll_ctrl.a $(VERILATED_DIR)/libverilated.a
VERILATED_DONE := $(VERILATED_DIR)/built
LOGIC_RTL      := rtl/pll_ctrl.sv

LOOP_SOURCES   := model/loop/parameters.cpp model/loop/filter.cpp \
                  model/loop/oscillator.cpp model/loop/loop.cpp model/loop/trace.cpp
LOOP_TESTS     := model/tests/loop_test.cpp
LOOP_OBJECTS    = $(patsubst %.cpp,build/obj/%.o,$(LOOP_SOURCES))
LINEAR_SOURCES := model/linear.cpp model/noise.cpp
PLLMODEL       := build/bin/pllmodel

MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -fPIC -MMD -MP -Imodel \
                  -I$(VERILATED_DIR) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd

# ==============================================================================
# Verilated logic
# ==============================================================================

# One stamp for the header and both libraries, so that a parallel make runs
# Verilator once
$(VERILATED_DONE): $(LOGIC_RTL)
	@test -n "$(VERILATOR_ROOT)" || { echo "model.mk: verilator is not installed" >&2; exit 1; }
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc $(LOGIC_RTL) --top-module pll_ctrl --prefix Vpll_ctrl \
	    --Mdir $(VERILATED_DIR) --build -j 1 \
	    -CFLAGS "-O2 -std=c++17 -fPIC"
	@touch $@

$(VERILATED_LIBS): $(VERILATED_DONE)

# ==============================================================================
# Loop model
# ==============================================================================

build/obj/model/loop/%.o: model/loop/%.cpp $(VERILATED_DONE)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/obj/model/tests/loop_test.o: model/tests/loop_test.cpp $(VERILATED_DONE)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/obj/model/main.o: model/main.cpp $(VERILATED_DONE)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(PLLMODEL): build/obj/model/main.o $(LOOP_OBJECTS) \
             $(patsubst %.cpp,build/obj/%.o,$(LINEAR_SOURCES) $(MEASURE_SOURCES)) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ -o $@ -pthread

# The logic's self-checking bench
LOGIC_BENCH    := build/bin/logic_bench

build/obj/model/logic_bench.o: model/logic_bench.cpp $(VERILATED_DONE)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/bin/logic_bench: build/obj/model/logic_bench.o $(LOOP_OBJECTS) \
                       $(patsubst %.cpp,build/obj/%.o,$(MEASURE_SOURCES)) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ -o $@ -pthread

-include $(patsubst %.cpp,build/obj/%.d,$(LOOP_SOURCES) $(LOOP_TESTS) model/main.cpp model/logic_bench.cpp)
