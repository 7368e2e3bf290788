.SECONDEXPANSION:
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/asap7/models
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNERS := tt ss ff

corner_tt := TT 0.7 25 1.0
corner_ss := SS 0.665 125 1.2
corner_ff := FF 0.735 -40 0.8

.PHONY: all tables clean measures test-measures rtl test-logic lint-logic synth-logic reset-test cosim-smoke test loop loop-fine-held model test-model dco-mismatch loop-half-step \
  wire-study crossings dco-settling plots datasheet-tables flow

all: measures rtl model

# corner headers for runs made outside signoff, in the form signoff writes
build/corners/%.spice:
	@mkdir -p $(@D)
	@set -- $(corner_$*); printf '%s\n' "* $*" \
	  ".include $(MODELS)/ngspice/7nm_$$1.pm" ".temp $$3" ".param vdd=$$2" \
	  ".param passive_scale=$$4" ".param wire_scale=1.0" > $@

build/spiceinit:
	@mkdir -p $(@D)
	@printf '%s\n' "set num_threads=1" "osdi $(MODELS)/osdi/bsimcmg.osdi" > $@

# sizing tables
TABLE_DECKS := gmid inverter_delay
tables: $(foreach c,$(CORNERS),$(foreach d,$(TABLE_DECKS),build/tables/$c/$d.done))

build/tables/%.done: sizing/$$(*F).sp build/spiceinit build/corners/$$(*D).spice
	@mkdir -p $(@D)
	cp build/spiceinit $(@D)/.spiceinit
	{ head -n 1 $<; cat build/corners/$(*D).spice; tail -n +2 $<; } > $(@D)/$(*F).run.sp
	cd $(@D) && ngspice -b $(*F).run.sp > $(*F).log 2>&1
	! grep -iE '^error|simulation interrupted|aborted' $(@D)/$(*F).log
	touch $@

clean:
	rm -rf build

# measurement programs
MEASURES := $(patsubst model/measure/%.cpp,build/bin/measure-%,$(wildcard model/measure/*.cpp))
measures: $(MEASURES)

build/bin/measure-%: model/measure/%.cpp $(wildcard model/measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

# synthetic edge streams for the cases, written at test time
build/tests/generate-edges: tests/cases/generate_edges.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

test-measures: $(MEASURES) build/tests/generate-edges
	tests/measure_cases.sh

# logic
RTL := rtl/tdc_decode.sv rtl/divider_counter.sv rtl/band_search.sv rtl/loop_filter.sv \
  rtl/gain_cal.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/registers.sv rtl/goujon_logic.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
LOGIC_BENCHES := tb_loop_filter tb_registers tb_divider_counter tb_band_search tb_gain_cal \
  tb_lock_detect tb_sequencer tb_goujon_logic

rtl: build/rtl/goujon_cosim.vvp

build/rtl/goujon_cosim.vvp: rtl/goujon_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s goujon_cosim -o $@ $^

build/rtl/tb_%.vvp: tb/tb_%.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_$* -o $@ $^

test-logic: $(LOGIC_BENCHES:%=build/rtl/%.vvp)
	for bench in $(LOGIC_BENCHES); do vvp -n build/rtl/$$bench.vvp || exit 1; done

lint-logic:
	verilator --lint-only -Wall --top-module goujon_cosim rtl/goujon_cosim.sv $(RTL)
	for bench in $(LOGIC_BENCHES); do \
	  verilator --lint-only -Wall --timing --top-module $$bench tb/$$bench.sv $(RTL) || exit 1; \
	done

# prints reset_unknowns = N whatever N is, and fails only when the line is missing
reset-test: build/rtl/tb_reset.vvp
	vvp -n $< > build/rtl/reset_test.log 2>&1 || { cat build/rtl/reset_test.log; exit 1; }
	grep '^reset_unknowns = [0-9][0-9]*$$' build/rtl/reset_test.log

synth-logic:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top goujon_logic; \
	  synth -top goujon_logic -flatten; select -assert-none t:\$$_DLATCH* t:\$$dlatch*; \
	  tee -o build/rtl/synth_stat.txt stat"

# the logic through the kit's OpenROAD flow, then its sign-off timing and power,
# into build/flow; the flow bench runs the same script. FLOW_CORES sets its threads
flow: model
	flow/run.sh build/flow

# loop model: the Verilated logic and the event-driven simulator around it
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_FLAGS := -std=c++17 -O2 -I . -I $(VERILATOR_ROOT)/include -I $(VERILATOR_ROOT)/include/vltstd
MODEL_SOURCES := $(filter-out model/tests.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp) $(wildcard model/measure/*.hpp)
MODEL_LIBRARY := $(filter-out model/main.cpp,$(MODEL_SOURCES))

model: build/bin/goujon-model

# unknown bits take seeded values (randReset 2 in the model), so a missing
# reset shows up, the same way every run
build/verilated/Vgoujon_logic.h: $(RTL)
	rm -rf build/verilated
	mkdir -p build/verilated
	verilator --cc --Mdir build/verilated --top-module goujon_logic \
	  --x-assign unique --x-initial unique $(RTL)

build/verilated/logic.a: build/verilated/Vgoujon_logic.h
	cd build/verilated && rm -f *.o && \
	  for source in Vgoujon_logic*.cpp $(VERILATOR_ROOT)/include/verilated.cpp \
	      $(VERILATOR_ROOT)/include/verilated_threads.cpp; do \
	    $(CXX) $(VERILATED_FLAGS) -c $$source || exit 1; \
	  done && ar rcs logic.a *.o

build/bin/goujon-model: $(MODEL_SOURCES) $(MODEL_HEADERS) build/verilated/logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -isystem build/verilated -isystem $(VERILATOR_ROOT)/include -o $@ \
	  $(MODEL_SOURCES) build/verilated/logic.a -pthread

build/bin/model-tests: model/tests.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS) build/verilated/logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -isystem build/verilated -isystem $(VERILATOR_ROOT)/include -o $@ \
	  model/tests.cpp $(MODEL_LIBRARY) build/verilated/logic.a -pthread

test-model: build/bin/model-tests build/bin/goujon-model
	build/bin/model-tests tests/cases/model/tables
	tests/model_cases.sh

# the smoke deck names the .vvp relative to the project's root, and a missing
# .vvp hangs ngspice, so the file is a prerequisite
cosim-smoke: build/rtl/goujon_cosim.vvp build/spiceinit
	ngspice -b tb/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1 || { tail -n 30 build/rtl/cosim_smoke.log; exit 1; }
	grep -q '^cosim_failures = 0' build/rtl/cosim_smoke.log

# the main job: the transistor loop at the typical corner
loop: all
	signoff sim signoff/goujon.toml loop --corner tt

# every test of the sources: measurements, model, logic, lint, co-simulation;
# the sign-off (signoff run signoff/goujon.toml) follows it in CI
test: all test-measures test-model test-logic lint-logic cosim-smoke

# the transistor loop at tt at half its maximum time step (3 ps), for the
# numerical spread of the loop runs (design review D5); recorded in doc/notes.rst
loop-half-step: all
	LOOP_MAX_STEP=3p signoff sim signoff/goujon.toml loop --corner tt --out build/signoff/loop_half_step

# the loop at tt with the fine output held, in a patched copy (design review R7);
# the run is recorded in doc/notes.rst and is expected to miss lock_typical
loop-fine-held:
	rm -rf build/faults/fine_held
	mkdir -p build/faults/fine_held
	git ls-files -z | xargs -0 cp --parents -t build/faults/fine_held
	cd build/faults/fine_held && patch -p1 < $(CURDIR)/tests/faults/fine_held.patch
	$(MAKE) -C build/faults/fine_held all
	cd build/faults/fine_held && signoff sim signoff/goujon.toml loop --corner tt

# the sign-off's dco_mismatch bench at one corner (design review D7), for example
# make dco-mismatch CORNER=ss
CORNER ?= tt
dco-mismatch:
	signoff sim signoff/goujon.toml dco_mismatch --corner $(CORNER)

# studies run by hand, not in CI (doc/notes.rst, "Doubled wire loads" and "Crossings");
# STUDY_JOBS is signoff's -j, and STUDY_ARGS narrows a trial, e.g. "--bench tdc --corner tt"
STUDY_JOBS ?= 1
STUDY_ARGS ?=

# every bench at every corner with wire_scale = 1 and 2, into doc/wire_study.rst
wire-study: all
	studies/wire_study.py --jobs $(STUDY_JOBS) $(STUDY_ARGS)

# the block benches at the crossings of the corners, into doc/notes.rst
crossings: all
	studies/crossings.py --jobs $(STUDY_JOBS) $(STUDY_ARGS)

# the DCO at tt from a uic start for 80 ns, its frequency and the floating plates of its
# band bank over time (doc/notes.rst, "Model against transistors")
dco-settling: build/corners/tt.spice build/spiceinit
	@mkdir -p build/dco_settling
	cp build/spiceinit build/dco_settling/.spiceinit
	{ head -n 1 tb/dco_settling.sp; cat build/corners/tt.spice; tail -n +2 tb/dco_settling.sp; } > build/dco_settling/run.sp
	cd build/dco_settling && ngspice -b run.sp > run.log 2>&1
	! grep -iE '^error|timestep too small|aborted' build/dco_settling/run.log
	awk -f tb/dco_settling.awk build/dco_settling/settling.txt > build/dco_settling/windows.txt
	cat build/dco_settling/windows.txt

# The datasheet's plots and tables of figures, from a sign-off run's folder, for example
# make plots datasheet-tables DATASHEET_RUN=build/signoff/goujon DATASHEET_RUN_NAME="sign-off run of commit e1aee02"
# POWER_RUN and POWER_RUN_NAME give the power by block from another loop run at tt, and
# FLOW_RUN and FLOW_RUN_NAME the logic's figures from another flow bench run, where
# DATASHEET_RUN has none. matplotlib goes into build/venv, since nothing else needs it.
DATASHEET_RUN ?= build/signoff/goujon
DATASHEET_RUN_NAME ?= $(error give DATASHEET_RUN_NAME, the run that made $(DATASHEET_RUN))
POWER_RUN ?=
POWER_RUN_NAME ?=
FLOW_RUN ?=
FLOW_RUN_NAME ?=
PLOT_PYTHON := build/venv/bin/python
RUN_MODEL := $(DATASHEET_RUN)/spec/model

build/venv/ready:
	python3 -m venv build/venv
	build/venv/bin/pip install matplotlib numpy
	touch $@

plots: build/venv/ready build/bin/goujon-model
	@mkdir -p build/plots
	$(PLOT_PYTHON) doc/plots/tuning_curves.py $(RUN_MODEL) doc/tuning_curves.png \
	  --title "goujon DCO tuning curves under the divider's load (model bench tables, schematic, $(DATASHEET_RUN_NAME))"
	phase=$$(awk '$$1 == "lock_time_worst_phase_ns" { print $$3 }' $(RUN_MODEL)/ss/model_figures.txt); \
	  [ -n "$$phase" ] || { echo "plots: no lock_time_worst_phase_ns in $(RUN_MODEL)/ss/model_figures.txt" >&2; exit 1; }; \
	  build/bin/goujon-model cold-start --ratio 16 --tables $(RUN_MODEL)/ss --phase $${phase}e-9 \
	    --trace build/plots/cold_start.txt > build/plots/cold_start_summary.txt && \
	  $(PLOT_PYTHON) doc/plots/lock_transient.py build/plots/cold_start.txt build/plots/cold_start_summary.txt \
	    doc/lock_transient.png --title "goujon cold start at N = 16, ss, phase $$phase ns (loop model, $(DATASHEET_RUN_NAME))"
	ratio=$$(awk '$$1 == "rj_worst_ratio" { print $$3 }' $(RUN_MODEL)/ss/model_figures.txt); \
	  [ -n "$$ratio" ] || { echo "plots: no rj_worst_ratio in $(RUN_MODEL)/ss/model_figures.txt" >&2; exit 1; }; \
	  $(PLOT_PYTHON) doc/plots/phase_noise.py $(RUN_MODEL)/ss/model/phase_noise.txt doc/phase_noise.png \
	    --title "goujon phase noise by source, ss, N = $$ratio (model, $(DATASHEET_RUN_NAME); estimate)"

datasheet-tables:
	python3 doc/plots/tables.py $(DATASHEET_RUN) --name "$(DATASHEET_RUN_NAME)" \
	  $(if $(POWER_RUN),--power $(POWER_RUN) --power-name "$(POWER_RUN_NAME)") \
	  $(if $(FLOW_RUN),--flow $(FLOW_RUN) --flow-name "$(FLOW_RUN_NAME)")
	python3 doc/plots/area.py analog > doc/tables/area.rst
