# Logic bench: pll_logic Verilated inside the loop model, and the reset test it runs with
LOGICBENCH_BUILD = build/logicbench

# Spelled out here because mk/model.mk is read after this file
LOGICBENCH_MODEL_HEADERS = $(wildcard model/*.hpp)
LOGICBENCH_CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -I/usr/include/eigen3 -Imodel -Ibenches/logic

.PHONY: logicbench logicbench-test logicbench-run
logicbench: $(LOGICBENCH_BUILD)/logic_bench build/logic/pll_logic_reset_tb.vvp

$(LOGICBENCH_BUILD)/known_answers.o: benches/logic/known_answers.cpp benches/logic/known_answers.hpp \
  $(LOGICBENCH_MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(LOGICBENCH_CXXFLAGS) -c -o $@ $<

$(LOGICBENCH_BUILD)/logic_bench: benches/logic/logic_bench.cpp benches/logic/known_answers.hpp \
  $(LOGICBENCH_BUILD)/known_answers.o build/model/logic_verilated.o build/model/libpllmodel.a \
  build/logic/verilated/Vpll_logic__ALL.a $(LOGICBENCH_MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(LOGICBENCH_CXXFLAGS) -o $@ $< $(LOGICBENCH_BUILD)/known_answers.o build/model/logic_verilated.o \
	  build/model/libpllmodel.a build/logic/verilated/Vpll_logic__ALL.a build/logic/verilated/libverilated.a -pthread

$(LOGICBENCH_BUILD)/known_answers_tests: benches/logic/known_answers_tests.cpp $(LOGICBENCH_BUILD)/known_answers.o \
  build/model/libpllmodel.a
	$(CXX) $(LOGICBENCH_CXXFLAGS) -o $@ $< $(LOGICBENCH_BUILD)/known_answers.o build/model/libpllmodel.a

logicbench-test: $(LOGICBENCH_BUILD)/known_answers_tests
	@mkdir -p $(LOGICBENCH_BUILD)/scratch
	$(LOGICBENCH_BUILD)/known_answers_tests tests/cases/logic/bench.txt $(LOGICBENCH_BUILD)/scratch

logicbench-run: logicbench
	$(PYTHON) benches/logic/run.py
