.SECONDEXPANSION:
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/asap7/models
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNERS := tt ss ff

corner_tt := TT 0.7 25 1.0
corner_ss := SS 0.665 125 1.2
corner_ff := FF 0.735 -40 0.8

.PHONY: all tables clean measures test-measures

all: tables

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

build/bin/measure-%: model/measure/%.cpp model/measure/table.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

test-measures: $(MEASURES)
	tests/measure_cases.sh
