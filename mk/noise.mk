# Noise bench, the long fraction sweep and the phase noise plot
NOISE_FOLDER = build/bench/noise/tt

.PHONY: noise-bench frac-spur-sweep noise-plot noise-levers

noise-bench: deps kit model
	$(PYTHON) benches/noise.py --corner tt

frac-spur-sweep: model
	@mkdir -p $(NOISE_FOLDER)
	$(PYTHON) benches/noise.py --corner tt --spur-sweep $(NOISE_FOLDER)/frac_spur_sweep.txt \
	  --folder $(NOISE_FOLDER) | tee $(NOISE_FOLDER)/frac_spur_sweep.log

noise-plot: $(NOISE_FOLDER)/phase_noise.csv
	$(PYTHON) tools/plot_phase_noise.py $< plots/phase_noise_tt.png \
	  --title "Phase noise by source, n 18, the worse of K = +-400, tt (noise bench, estimate)"

# Levers on the stand-in; NOISE_TABLES is a folder with osc_noise.csv, pump_noise.csv and filter_noise.csv
NOISE_TABLES ?= tests/cases/noise
noise-levers: model
	@mkdir -p $(NOISE_FOLDER)
	$(PYTHON) benches/noise.py --corner tt --levers $(NOISE_FOLDER)/levers.txt --tables $(NOISE_TABLES) \
	  --folder $(NOISE_FOLDER) | tee $(NOISE_FOLDER)/levers.log
