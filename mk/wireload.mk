# Doubled wire load: every bench again at cwire 0.3 fF, and the table of the margins

# values.csv of a run at the corners' own load and its name; empty runs its own
WIRE_BASELINE ?=
WIRE_BASELINE_RUN ?=
WIRE_OUT ?= build/wireload
# also the block decks at a time in the model and loop benches
WIRE_CORES ?= 2
WIRE_CWIRE ?= 0.3e-15
WIRE_TABLE ?= doc/wire_load.md
WIRE_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD -- analog benches model rtl signoff 2>/dev/null || echo ' with changes')
WIRE_RUN ?= make wire-load at $(WIRE_COMMIT) ($(WIRE_CORES) cores)
WIRE_INPUTS = $(wildcard analog/*.sp benches/*.py benches/*/*.py benches/*/*.sp model/*.cpp model/*.hpp rtl/*.sv rtl/*/*.sv) \
  signoff/fracn.toml signoff/fracn.limits.toml

.PHONY: wire-load wire-load-table

# One bench at one corner a run. The exit code is kept beside the run folder, which
# signoff empties first, because a run that stops is a row of the table, not a failed build.
$(WIRE_OUT)/base/%.exit: $(WIRE_INPUTS)
	@mkdir -p $(@D)
	BLOCKS_WORKERS=$(WIRE_CORES) nice signoff sim signoff/fracn.toml $(*D) --corner $(*F) -j $(WIRE_CORES) \
	  --out $(WIRE_OUT)/base/$* > $(WIRE_OUT)/base/$*.log 2>&1; echo $$? > $@

$(WIRE_OUT)/doubled/%.exit: $(WIRE_INPUTS)
	@mkdir -p $(@D)
	BLOCKS_WORKERS=$(WIRE_CORES) nice signoff sim signoff/fracn.toml $(*D) --corner $(*F) \
	  --at cwire=$(WIRE_CWIRE) -j $(WIRE_CORES) --out $(WIRE_OUT)/doubled/$* > $(WIRE_OUT)/doubled/$*.log 2>&1; \
	  echo $$? > $@

# baseline: the given values.csv, or every bench at every corner of its rows
define wire_baseline
if [ -n "$(WIRE_BASELINE)" ]; then \
  test -n "$(WIRE_BASELINE_RUN)" || { echo "wire-load: set WIRE_BASELINE_RUN to the run that made $(WIRE_BASELINE)" >&2; exit 1; }; \
  baseline="$(WIRE_BASELINE)"; named="$(WIRE_BASELINE_RUN)"; \
else \
  runs=$$($(PYTHON) tools/wire_load.py baseline-runs); \
  $(1) \
  baseline=$$(for run in $$runs; do echo $(WIRE_OUT)/base/$$run/spec/values.csv; done); \
  named="the 0.15 fF runs of $(WIRE_RUN)"; \
fi
endef

wire-load: deps kit model logicbench build/rtl/modulator_$(LOOP_CHANNEL).vvp
	@set -e; \
	$(call wire_baseline,$(MAKE) --no-print-directory -j1 $$(for run in $$runs; do echo $(WIRE_OUT)/base/$$run.exit; done);); \
	runs=$$($(PYTHON) tools/wire_load.py plan --baseline $$baseline); \
	$(MAKE) --no-print-directory -j1 $$(for run in $$runs; do echo $(WIRE_OUT)/doubled/$$run.exit; done); \
	$(PYTHON) tools/wire_load.py table --baseline $$baseline --baseline-run "$$named" \
	  --runs $(WIRE_OUT)/doubled --run "$(WIRE_RUN)" --cwire $(WIRE_CWIRE) --out $(WIRE_TABLE)

# The table from the runs made so far, listing the others as not run
wire-load-table:
	@set -e; \
	$(call wire_baseline,); \
	$(PYTHON) tools/wire_load.py table --baseline $$baseline --baseline-run "$$named" --partial \
	  --runs $(WIRE_OUT)/doubled --run "$(WIRE_RUN)" --cwire $(WIRE_CWIRE) --out $(WIRE_TABLE)
