PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: setup build test lock benches bench wire-loads crossings plots area signoff params-typical review clean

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

# one bench at one corner, with AT='cwire=3e-16' or AT='temp=0 vdd=0.665' for its conditions
BENCH ?= ring
CORNER ?= typical
AT ?=
JOBS ?= 8
LIMITS := signoff/pll.limits.toml
at_flags = $(foreach one,$(1),--at $(one))

bench: setup build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(call at_flags,$(AT)) --out build/runs/$(BENCH)-$(CORNER)

# every bench with a row figure at the corner's own wire load and at the doubled load of the layout step;
# lock runs at typical alone for its cost, pump_mismatch has one corner and vprop_noise's row is at slow; the
# logic bench runs the model on committed parameters, which no wire load reaches
WIRE_LOADS := default doubled
WIRE_AT_default :=
WIRE_AT_doubled := cwire=3e-16
WIRE_CORNERED := ring dtc divider model pfd_pump
WIRE_TYPICAL := lock pump_mismatch
WIRE_SLOW := vprop_noise
WIRE_RUNS := $(foreach load,$(WIRE_LOADS),$(foreach bench,$(WIRE_CORNERED),$(foreach corner,typical slow fast,$(load)/$(bench)-$(corner))) \
  $(foreach bench,$(WIRE_TYPICAL),$(load)/$(bench)-typical) $(foreach bench,$(WIRE_SLOW),$(load)/$(bench)-slow))

wire-loads: setup build
	$(MAKE) -k -j$(JOBS) $(WIRE_RUNS:%=build/wire-loads/%/spec/values.csv)
	$(PYTHON) tools/wire_load_table.py --limits $(LIMITS) --config $(CONFIG) \
	  --default build/wire-loads/default --doubled build/wire-loads/doubled > build/wire-loads/table.md.part
	mv build/wire-loads/table.md.part build/wire-loads/table.md
	cat build/wire-loads/table.md

# a missed row still leaves its figure, so the exit code goes to the run's log and the table judges the values;
# -k makes every other run when one leaves no values.csv, and the table is then not written
build/wire-loads/%/spec/values.csv:
	mkdir -p $(dir $(@D:/spec=))
	run=$(*F); bench=$${run%-*}; corner=$${run##*-}; \
	signoff sim $(CONFIG) $$bench --corner $$corner $(call at_flags,$(WIRE_AT_$(*D))) --out build/wire-loads/$* \
	  > build/wire-loads/$*.log 2>&1 || echo "signoff sim exited $$? for $*" >> build/wire-loads/$*.log
	test -f $@

# the shortest bench of each block where the ranges cross: slow and cold (its supply is already the low one),
# fast and hot at the low supply, and each extreme with the other's passives
CROSSING_BENCHES := ring dtc divider pfd pump
CROSSINGS := slow-cold fast-hot-low fast-slow-passives slow-fast-passives
corner_value = $(shell $(PYTHON) -c "import tomllib; corners = {one['name']: one | one.get('params', {}) for one in tomllib.load(open('$(LIMITS)', 'rb'))['corner']}; print(corners['$(1)']['$(2)'])")
CROSSING_slow-cold = --corner slow --at temp=$(call corner_value,fast,temp)
CROSSING_fast-hot-low = --corner fast --at temp=$(call corner_value,slow,temp) --at vdd=$(call corner_value,slow,vdd)
CROSSING_fast-slow-passives = --corner fast --at rscale=$(call corner_value,slow,rscale) --at cscale=$(call corner_value,slow,cscale)
CROSSING_slow-fast-passives = --corner slow --at rscale=$(call corner_value,fast,rscale) --at cscale=$(call corner_value,fast,cscale)

crossings: setup build
	$(MAKE) -k -j$(JOBS) $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(crossing)/%/spec/values.csv))

build/crossings/%/spec/values.csv:
	mkdir -p $(dir $(@D:/spec=))
	signoff sim $(CONFIG) $(*F) $(CROSSING_$(*D)) --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1 || echo "signoff sim exited $$? for $*" >> build/crossings/$*.log
	test -f $@

# the lock transient from the lock bench's run at typical
LOCK_RUN ?= build/runs/lock-typical
PLOTS := build/plots

plots: setup
	test -f $(LOCK_RUN)/spec/lock/typical/phase_error.csv || $(MAKE) bench BENCH=lock CORNER=typical
	mkdir -p $(PLOTS)
	$(PYTHON) doc/plots/lock_transient.py $(LOCK_RUN)/spec/lock/typical/phase_error.csv $(PLOTS)/lock_transient.png

# area estimate of every block from its netlist and of the logic from synthesis
area: setup build
	mkdir -p build/area
	$(PYTHON) tools/area.py --stat build/synth/pll_logic_stat.json spice/*.sp > build/area/area.md.part
	mv build/area/area.md.part build/area/area.md
	cat build/area/area.md

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
