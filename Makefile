# robin-frac build and benches
PYTHON ?= python3
CORNER ?= tt
KIT_CELLS = INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R

.PHONY: all kit clean

all: kit

kit: build/kit/cells.sp

build/kit/cells.sp: tools/kitcells.py
	$(PYTHON) tools/kitcells.py --out $@ $(KIT_CELLS)

clean:
	rm -rf build
