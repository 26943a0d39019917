# Logic bench: pll_logic Verilated inside the loop model, and the reset test it runs with
LOGICBENCH_BUILD = build/logicbench

# Spelled out here because mk/model.mk is read after this file
LOGICBENCH_MODEL_HEADERS = $(wildcard model/*.hpp)
LOGICBENCH_CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -I/usr/include/eigen3 -Imodel -Ibenches/logic

.PHONY: logicbench logicbench-test logicbench-run spectrum-test
logicbench: $(LOGICBENCH_BUILD)/logic_bench build/logic/pll_logic_reset_tb.vvp $(LOGICBENCH_BUILD)/spectrum \
  $(LOGICBENCH_BUILD)/modulator_stream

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

# Spectrum tool, its tests and the stream of the Verilated modulator
$(LOGICBENCH_BUILD)/spectrum.o: benches/logic/spectrum.cpp benches/logic/spectrum.hpp
	@mkdir -p $(@D)
	$(CXX) $(LOGICBENCH_CXXFLAGS) -c -o $@ $<

$(LOGICBENCH_BUILD)/spectrum: benches/logic/spectrum_tool.cpp $(LOGICBENCH_BUILD)/spectrum.o
	$(CXX) $(LOGICBENCH_CXXFLAGS) -o $@ $< $(LOGICBENCH_BUILD)/spectrum.o -lfftw3

$(LOGICBENCH_BUILD)/spectrum_tests: benches/logic/spectrum_tests.cpp $(LOGICBENCH_BUILD)/spectrum.o
	$(CXX) $(LOGICBENCH_CXXFLAGS) -o $@ $< $(LOGICBENCH_BUILD)/spectrum.o -lfftw3

$(LOGICBENCH_BUILD)/modulator_stream: benches/logic/modulator_stream.cpp benches/logic/known_answers.hpp \
  benches/logic/spectrum.hpp $(LOGICBENCH_BUILD)/known_answers.o $(LOGICBENCH_BUILD)/spectrum.o \
  build/model/logic_verilated.o build/model/libpllmodel.a build/logic/verilated/Vpll_logic__ALL.a \
  $(LOGICBENCH_MODEL_HEADERS)
	$(CXX) $(LOGICBENCH_CXXFLAGS) -o $@ $< $(LOGICBENCH_BUILD)/known_answers.o $(LOGICBENCH_BUILD)/spectrum.o \
	  build/model/logic_verilated.o build/model/libpllmodel.a build/logic/verilated/Vpll_logic__ALL.a \
	  build/logic/verilated/libverilated.a -lfftw3 -pthread

# The Verilated modulator at K = 400 repeats every 20 cycles, so the tool must refuse its stream
SPECTRUM_SCRATCH = $(LOGICBENCH_BUILD)/spectrum_scratch
spectrum-test: $(LOGICBENCH_BUILD)/spectrum_tests $(LOGICBENCH_BUILD)/spectrum $(LOGICBENCH_BUILD)/modulator_stream
	@mkdir -p $(SPECTRUM_SCRATCH)
	$(LOGICBENCH_BUILD)/spectrum_tests $(SPECTRUM_SCRATCH)
	$(LOGICBENCH_BUILD)/modulator_stream tests/cases/logic/bench.txt tt 18:400:1000 65536 $(SPECTRUM_SCRATCH)/k400.txt
	! $(LOGICBENCH_BUILD)/spectrum $(SPECTRUM_SCRATCH)/k400.txt 2> $(SPECTRUM_SCRATCH)/k400.log
	grep "repeats every 20 samples" $(SPECTRUM_SCRATCH)/k400.log
	! $(LOGICBENCH_BUILD)/spectrum $(SPECTRUM_SCRATCH)/absent.txt

logicbench-run: logicbench
	$(PYTHON) benches/logic/run.py
