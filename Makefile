# robin-frac build, tests and benches
PYTHON ?= python3
CXX ?= g++
CORNER ?= tt
KIT_CELLS = INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R

LOOP_CHANNEL = n18_k77_m1000

.PHONY: all deps kit test loop lock-channel vco vco_mismatch crossings-vco buffer pfdcp loopfilter burst model-bench logic-bench phase-noise plots clean

all: deps kit tables build/rtl/modulator_$(LOOP_CHANNEL).vvp model logicbench

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# tests and benches
test: deps kit rtl-test rtl-cosim-check logic-test model-test logicbench-test spectrum-test
	$(PYTHON) -m pytest -q tests

loop: deps kit model build/rtl/modulator_$(LOOP_CHANNEL).vvp
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot plots/lock_$(CORNER).png

# A second fraction with another modulus, settling run only
lock-channel: deps kit model build/rtl/modulator_n18_k311_m1597.vvp
	$(PYTHON) benches/loop.py --corner tt --channel 18:311:1597 --only settling --folder build/bench/loop/tt_k311

vco: deps kit
	$(PYTHON) benches/vco.py --corner $(CORNER)

# The oscillator rows at the crossings, fast and hot at both supplies and slow and
# cold; every point runs, and a missed row fails the target at the end
CROSSINGS_VCO = ff:125:0.735 ff:125:0.665 ss:-40:0.665

crossings-vco: deps kit
	@status=0; for point in $(CROSSINGS_VCO); do \
	  corner=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  signoff sim signoff/fracn.toml vco --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	    --out build/signoff/crossings/$${corner}_$${temp}_$${vdd} || status=1; \
	done; exit $$status

buffer: deps kit
	$(PYTHON) benches/buffer.py --corner $(CORNER) --seeds 1-20

vco_mismatch: deps kit
	$(PYTHON) benches/vco_mismatch.py --corner $(CORNER)

pfdcp: deps kit
	$(PYTHON) benches/pfdcp.py --corner $(CORNER) --seeds 1-20

loopfilter: deps kit
	$(PYTHON) benches/filter_droop.py --corner $(CORNER)

burst: deps kit
	$(PYTHON) benches/burst.py --corner $(CORNER)

model-bench: deps kit model
	$(PYTHON) benches/model.py --corner $(CORNER)

# Oscillator phase noise at the band and lock vctrl that the model's cold start picks for n = 18
phase-noise: deps kit model
	$(PYTHON) benches/oscnoise.py --corner $(CORNER)

logic-bench: logicbench
	$(PYTHON) benches/logic/run.py

plots: deps kit
	$(PYTHON) benches/vco.py --corner tt
	$(PYTHON) tools/plot_tuning.py build/dev/vco/tt/vco_points.csv plots/tuning_tt.png \
	  --title "Band tuning curves, schematic, tt (vco bench)"
	$(PYTHON) benches/loop.py --corner tt --plot plots/lock_tt.png

kit: build/kit/cells.sp

build/kit/cells.sp: tools/kitcells.py
	$(PYTHON) tools/kitcells.py --out $@ $(KIT_CELLS)

# device tables
TABLE_CORNERS = tt ss ff
.PHONY: tables
tables: $(TABLE_CORNERS:%=build/tables/%/gmid.csv)

build/tables/%/gmid.csv: tools/gmid_sweep.py benches/spice.py signoff/fracn.limits.toml
	$(PYTHON) tools/gmid_sweep.py --corner $* --out build/tables/$*

# modulator
RTL_MODULATOR = rtl/modulator_pkg.sv rtl/channel_words.sv rtl/modulator.sv
MODULATOR_TRACES = 77,1000 -640,1600 1,3 -409,1023
modulator_field = $(patsubst $(1)%,%,$(filter $(1)%,$(subst _, ,$(2))))
.PHONY: rtl-test rtl-cosim-check kmax-table
build/rtl/kmax_search: tools/kmax_search.cpp
	@mkdir -p $(@D)
	$(CXX) -O2 -std=c++17 -Wall -Wextra -o $@ $<
build/rtl/modulator_tb.vvp: $(RTL_MODULATOR) tests/rtl/modulator_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^
rtl-test: build/rtl/modulator_tb.vvp build/rtl/kmax_search
	verilator --lint-only -Wall --top-module modulator $(RTL_MODULATOR)
	verilator --lint-only -Wall --top-module modulator_cosim $(RTL_MODULATOR) rtl/cosim/modulator_cosim.sv
	yosys -q -p 'read_slang $(RTL_MODULATOR) --top modulator; hierarchy -check -top modulator; proc; check -assert'
	vvp -n build/rtl/modulator_tb.vvp
	for channel in $(MODULATOR_TRACES); do k=$${channel%,*}; m=$${channel#*,}; \
	  build/rtl/kmax_search trace $$m $$k 4096 > build/rtl/trace_$${k}_$${m}.txt || exit 1; \
	  vvp -n build/rtl/modulator_tb.vvp +trace=build/rtl/trace_$${k}_$${m}.txt +k=$$k +m=$$m || exit 1; done
kmax-table: build/rtl/kmax_search
	build/rtl/kmax_search table --widths 16,18,19 > build/rtl/kmax_search.txt
	diff tools/kmax_search.txt build/rtl/kmax_search.txt
build/rtl/modulator_n%_int.vvp: $(RTL_MODULATOR) rtl/cosim/modulator_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s modulator_cosim -Pmodulator_cosim.N=$* -Pmodulator_cosim.FRAC_EN=0 -o $@ $^
build/rtl/modulator_%.vvp: $(RTL_MODULATOR) rtl/cosim/modulator_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s modulator_cosim -Pmodulator_cosim.N=$(call modulator_field,n,$*) \
	  -Pmodulator_cosim.K=$(call modulator_field,k,$*) -Pmodulator_cosim.M=$(call modulator_field,m,$*) -o $@ $^
rtl-cosim-check: build/rtl/modulator_n18_k77_m1000.vvp build/rtl/kmax_search build/kit/cells.sp
	$(PYTHON) tests/rtl/cosim_check.py $<

clean:
	rm -rf build

# rules of the logic, the model and their benches, one file a part
include $(wildcard mk/*.mk)
