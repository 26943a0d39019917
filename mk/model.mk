# Loop model, its unit tests and the library that the logic bench links
MODEL_CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -I/usr/include/eigen3 -Imodel
MODEL_SOURCES = model/parameters.cpp model/network.cpp model/standin.cpp model/loop.cpp model/measure.cpp \
  model/noise.cpp
MODEL_HEADERS = $(wildcard model/*.hpp)
MODEL_OBJECTS = $(MODEL_SOURCES:model/%.cpp=build/model/%.o)

# The logic's rules set these too, and may be read after this file
LOGIC_VERILATED ?= build/logic/verilated
LOGIC_VERILATED_LIBS ?= $(LOGIC_VERILATED)/Vpll_logic__ALL.a $(LOGIC_VERILATED)/libverilated.a
VERILATOR_ROOT_DIR ?= $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

# Verilator's own headers are included as system headers, so -Wextra stays on for ours
MODEL_VERILATED_FLAGS = -DPLLMODEL_VERILATED -I$(LOGIC_VERILATED) \
  -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: model model-test
model: build/model/pllmodel

build/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

build/model/libpllmodel.a: $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

# The logic: pll_logic as Verilated by the logic's rules, or the stand-in alone for the unit tests
build/model/logic_verilated.o: model/verilated_logic.cpp model/logic.hpp $(LOGIC_VERILATED)/Vpll_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(MODEL_VERILATED_FLAGS) -c -o $@ $<

build/model/logic_standin.o: model/verilated_logic.cpp model/logic.hpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

build/model/pllmodel: build/model/main.o build/model/logic_verilated.o build/model/libpllmodel.a \
  $(LOGIC_VERILATED)/Vpll_logic__ALL.a
	$(CXX) -o $@ build/model/main.o build/model/logic_verilated.o build/model/libpllmodel.a \
	  $(LOGIC_VERILATED_LIBS) -pthread

build/model/model_tests: model/tests/model_tests.cpp build/model/logic_standin.o build/model/libpllmodel.a \
  $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< build/model/logic_standin.o build/model/libpllmodel.a

model-test: build/model/model_tests build/model/pllmodel
	timeout 600 build/model/model_tests tests/cases/model
	timeout 60 build/model/pllmodel trajectory tests/cases/model/example_tt.txt --channel 18:77 \
	  --cycles 100 --step 30e-12 --step-cycle 2 --out build/model/trajectory_check.txt
	test "$$(grep -vc '^#' build/model/trajectory_check.txt)" -eq 100

# Relock against the size of the change, on the committed parameter files of each corner
RELOCK_PARAMS = $(wildcard tests/cases/model/params_*.txt)

.PHONY: relock-table
relock-table: build/model/pllmodel
	@mkdir -p build/model/relock
	set -e; for params in $(RELOCK_PARAMS); do \
	  build/model/pllmodel relock-sizes $$params | tee build/model/relock/$$(basename $$params .txt).log; \
	done
