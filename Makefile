PYTHON ?= python3
CONFIG := signoff/pll.toml
RTL := rtl/mash1.sv rtl/dtc_code.sv rtl/loop_logic.sv

.PHONY: setup build test lock benches signoff clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# rtl elaboration
build: build/rtl/loop_logic.vvp

build/rtl/loop_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s loop_logic $(RTL)

test: setup build
	$(PYTHON) -m pytest -q tests

lock: setup build
	signoff sim $(CONFIG) lock --corner typical

benches: setup build
	for bench in ring dtc divider pfd pump; do \
	  for corner in typical slow fast; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
