PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: setup build test lock benches signoff params-typical review clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# rtl elaboration and synthesis of pll_logic
PLL_RTL := $(addprefix rtl/,mash1.sv dtc_lms.sv lock_detect.sv ref_monitor.sv ref_window.sv pll_regs.sv pll_seq.sv pll_logic.sv)
ASAP7_LIB ?= $(firstword $(wildcard $(FLOW_HOME)/platforms/asap7/lib/NLDM $(PDK_ROOT)/asap7/lib/NLDM))
SYNTH_LIB := build/synth/lib

build: build/rtl/pll_logic.vvp build/synth/pll_logic_stat.json
	$(PYTHON) -m pllsim.synth_stat build/synth/pll_logic_stat.json

build/rtl/pll_logic.vvp: $(PLL_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pll_logic $(PLL_RTL)

# the kit's typical RVT libraries, unpacked where synth/synth.ys reads them
$(SYNTH_LIB)/seq.lib $(SYNTH_LIB)/simple.lib $(SYNTH_LIB)/invbuf.lib $(SYNTH_LIB)/ao.lib $(SYNTH_LIB)/oa.lib:
	@test -n "$(ASAP7_LIB)" || { echo "no ASAP7 liberty under FLOW_HOME or PDK_ROOT"; exit 1; }
	mkdir -p $(SYNTH_LIB)
	kind=$$(basename $@ .lib | tr a-z A-Z); \
	source=$$(ls $(ASAP7_LIB)/asap7sc7p5t_$${kind}_RVT_TT_nldm_*.lib* | sort | head -n 1); \
	test -n "$$source" || { echo "no $$kind RVT TT liberty in $(ASAP7_LIB)"; exit 1; }; \
	case $$source in *.gz) gunzip -c $$source > $@.part ;; *) cp $$source $@.part ;; esac && mv $@.part $@

build/synth/pll_logic_stat.json: $(PLL_RTL) synth/synth.ys $(addprefix $(SYNTH_LIB)/,seq.lib simple.lib invbuf.lib ao.lib oa.lib)
	yosys -q -l build/synth/yosys.log -s synth/synth.ys || { rm -f $@; exit 1; }

# the slow loop and divider step checks run beside the rest
test: setup build
	$(PYTHON) -m pytest -q -n auto tests

lock: setup build
	signoff sim $(CONFIG) lock --corner typical

benches: setup build
	for bench in ring dtc divider pfd pump; do \
	  for corner in typical slow fast; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# block parameters of the logic bench, fitted at typical
params-typical: setup build
	signoff sim $(CONFIG) model --corner typical
	$(PYTHON) benches/params_typical.py

# design review cases on the model, a sweep of about 25 minutes on two cores outside CI, with the mismatch
# seeds measured first at typical
REVIEW_MISMATCH := build/runs/review-pump_mismatch-typical

review: setup
	signoff sim $(CONFIG) pump_mismatch --corner typical --out $(REVIEW_MISMATCH)
	$(PYTHON) benches/review.py $(REVIEW_MISMATCH)/spec/pump_mismatch/typical

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
