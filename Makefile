# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off towgain
# ----------------------------------------------------------------------------

CELLS    := towgain_bias towgain_fc towgain_boost_p towgain_boost_n towgain_out towgain_fbnet towgain_amp towgain_g4
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlists schematics test signoff records clean
.DELETE_ON_ERROR:

all: netlists build/bench/towgain_amp_split.spice

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

build/xschem/towgain_amp.spice: $(CELLS:%=xschem/%.sch)
build/xschem/towgain_g4.spice: $(CELLS:%=xschem/%.sch)

# the boost benches break gp and gn between the auxiliary outputs and the cascode gates
build/bench/towgain_amp_split.spice: build/xschem/towgain_amp.spice towgain/split.py
	@mkdir -p $(@D)
	$(PYTHON) -m towgain.split $< $@

schematics:
	$(PYTHON) xschem/draw.py

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Records outside CI, failures kept
# ----------------------------------------------------------------------------
# Each record holds the command, everything it printed and its exit status.

RECORDS := records/openloop_return.txt records/offset_300.txt records/overload_step.txt
SIM     := signoff sim signoff/towgain.toml

records: $(RECORDS)

define record
	@mkdir -p $(@D)
	@echo "$$ $(1)" >> $@.new
	@$(1) >> $@.new 2>&1; echo "exit status $$?" >> $@.new
	@cat $(2) >> $@.new 2>/dev/null || echo "no post log" >> $@.new
	@echo >> $@.new
endef

# DR2: the network returned to its own source, then to inp
records/openloop_return.txt: all
	@rm -f $@.new
	$(call record,$(SIM) openloop --corner tt --at shared=0,build/signoff/towgain.sim.openloop/spec/openloop/*/post.log)
	$(call record,$(SIM) openloop --corner tt --at shared=1,build/signoff/towgain.sim.openloop/spec/openloop/*/post.log)
	@mv $@.new $@

# DR8: 300 fixed seeds against the 30 of CI
records/offset_300.txt: all
	@rm -f $@.new
	$(call record,$(SIM) offset --corner tt --samples 300,/dev/null)
	@mv $@.new $@

# DR7: a 300 mV input overload at slow_cold and tt
records/overload_step.txt: all
	@rm -f $@.new
	$(call record,$(SIM) step --corner slow_cold --at step=0.3,build/signoff/towgain.sim.step/spec/step/*/post.log)
	$(call record,$(SIM) step --corner tt --at step=0.3,build/signoff/towgain.sim.step/spec/step/*/post.log)
	@mv $@.new $@

clean:
	rm -rf build
