# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off towgain
# ----------------------------------------------------------------------------

CELLS    := towgain_bias towgain_fc towgain_boost_p towgain_boost_n towgain_out towgain_fbnet towgain_amp towgain_g4
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlists layouts test signoff records clean
.DELETE_ON_ERROR:

# every script in layout/ but the shared procedures draws one cell
SCRIPTS  := $(filter-out layout/helpers.tcl,$(wildcard layout/*.tcl))
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(SCRIPTS))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := towgain_bias towgain_fc towgain_boost_p towgain_boost_n towgain_out towgain_fbnet

all: venv netlists lvs-netlists layouts lef model build/bench/towgain_amp_split.spice

# ----------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------
# A system Python may refuse pip as externally managed, so every post script
# and test runs in a virtual environment made from pyproject.toml.

.PHONY: venv
venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
	    $$(python3 -c "import tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	        print(' '.join(project['dependencies'] + sum(project['optional-dependencies'].values(), [])))")
	touch $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

build/xschem/towgain_amp.spice: $(CELLS:%=xschem/%.sch)
build/xschem/towgain_g4.spice: $(CELLS:%=xschem/%.sch)

# The macro's LVS reference leaves out the ideal wire loads (lvs_ignore=open),
# which the simulation netlists keep.
.PHONY: lvs-netlists
lvs-netlists: build/xschem/lvs/towgain_g4.spice

build/xschem/lvs/towgain_g4.spice: $(CELLS:%=xschem/%.sch) xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set lvs_ignore 1' -o $(@D) -N $(@F) xschem/towgain_g4.sch
	@test -s $@

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

.PHONY: model
model: build/model/towgain_amp.osdi

build/model/towgain_amp.osdi: model/towgain_amp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each cell is drawn in a folder of its own. Magic goes on to its prompt
# after a failed command, so a run counts only when it has written the GDS.

layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	@rm -rf $@ build/layout/$*.run
	@mkdir -p build/layout/$*.run
	cd build/layout/$*.run && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< </dev/null > magic.log 2>&1
	@test -s build/layout/$*.run/$*.gds || { tail -20 build/layout/$*.run/magic.log; exit 1; }
	mv build/layout/$*.run/$*.gds $@

# the macro reads the six leaves' GDS and places them
build/layout/towgain_g4.gds: $(LEAVES:%=build/layout/%.gds)

# the macro's abstract for the level above, written by Magic from its GDS
.PHONY: lef
lef: build/lef/towgain_g4.lef

build/lef/%.lef: build/layout/%.gds lef/abstract.tcl
	@rm -rf $@ build/lef/$*.run
	@mkdir -p build/lef/$*.run
	cd build/lef/$*.run && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../lef/abstract.tcl </dev/null > magic.log 2>&1
	@test -s build/lef/$*.run/$*.lef || { tail -20 build/lef/$*.run/magic.log; exit 1; }
	{ echo "# $*.lef, written by Magic with lef/abstract.tcl"; cat build/lef/$*.run/$*.lef; } > $@

# one small picture of each drawn cell for the documents (make pictures), with
# KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PICTURES := $(patsubst layout/%.tcl,doc/layout/%.png,$(SCRIPTS))

.PHONY: pictures
pictures: $(PICTURES)

doc/layout/%.png: build/layout/%.gds layout/picture.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# the boost benches break gp and gn between the auxiliary outputs and the cascode gates
build/bench/towgain_amp_split.spice: build/xschem/towgain_amp.spice towgain/split.py $(VENV)/ready
	@mkdir -p $(@D)
	$(PYTHON) -m towgain.split $< $@

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config --release || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Records outside CI, failures kept
# ----------------------------------------------------------------------------
# Each record holds the command, everything it printed and its exit status.

RECORDS   := records/openloop_return.txt records/offset_300.txt records/overload_step.txt records/headroom.txt \
             records/pair_dummies.txt records/aux_ratio.txt records/powerdown_paths.txt records/two_tone_g4.txt \
             records/wire_loads.txt
SIM       := signoff sim signoff/towgain.toml
CORNERS   := tt slow_cold slow_hot fast_cold fast_hot
CROSSINGS := ss_cold_low ff_hot_low ss_cold_high ss_passives_low ff_passives_high
SHORTEST  := openloop boost_p boost_n psrr step startup supply powerdown wakeup

.PHONY: headroom crossings noise
records: $(RECORDS) records/crossings.txt records/noise_budget.txt
headroom: records/headroom.txt
crossings: records/crossings.txt
noise: records/noise_budget.txt doc/noise_budget.rst

define record
	@mkdir -p $(@D)
	@echo "$$ $(1)" >> $@.new
	@$(1) >> $@.new 2>&1; echo "exit status $$?" >> $@.new
	@cat $(2) >> $@.new 2>/dev/null || echo "no post log" >> $@.new
	@echo >> $@.new
endef

# the same inside a shell loop
each = echo "$$ $(1)" >> $@.new; $(1) >> $@.new 2>&1; echo "exit status $$?" >> $@.new; echo >> $@.new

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

# vds less vdsat of every first-stage device at full power and with lp high;
# devices keep their names only in the schematic. A margin under 50 mV fails
# the target once the record is written.
records/headroom.txt: all
	@rm -f $@.new
	@for corner in $(CORNERS); do $(call each,$(SIM) headroom --schematic --corner $$corner); done
	@for corner in $(CORNERS); do $(call each,$(SIM) headroom --schematic --corner $$corner --at lp=1); done
	@$(call each,$(PYTHON) -m towgain.headroom $@.new)
	@mv $@.new $@
	@$(PYTHON) -m towgain.headroom $@

# input noise at 100 kHz by device on the schematic, where the devices keep
# their names, and the extracted total beside it, at every corner
records/noise_budget.txt: all
	@rm -f $@.new
	@for corner in $(CORNERS); do \
	    $(call each,$(SIM) noise_devices --schematic --corner $$corner); \
	    grep -v " = " build/signoff/towgain.sim.noise_devices/spec/noise_devices/$$corner/post.log >> $@.new; echo >> $@.new; \
	    $(call each,$(SIM) noise --corner $$corner); done
	@mv $@.new $@

doc/noise_budget.rst: records/noise_budget.txt towgain/noisebudget.py
	$(PYTHON) -m towgain.noisebudget table $< $@

# each block's shortest bench once at the crossings of bench/crossings.toml,
# with the drawn cells extracted
records/crossings.txt: all bench/crossings.toml
	@rm -f $@.new
	@for corner in $(CROSSINGS); do for bench in $(SHORTEST); do \
	    $(call each,signoff sim bench/crossings.toml $$bench --corner $$corner); done; done
	@mv $@.new $@

# LVS of the input pair's end dummies: as drawn, behind a diffusion break,
# then sharing the outer drain strips (tests/cases/pair_dummies_sharing_drains.patch)
records/pair_dummies.txt: all tests/cases/pair_dummies_sharing_drains.patch
	@rm -rf $@.new build/dummies
	@mkdir -p build/dummies/towgain_fc.run
	@cp layout/helpers.tcl build/dummies/
	@patch -s -o build/dummies/towgain_fc.tcl layout/towgain_fc.tcl tests/cases/pair_dummies_sharing_drains.patch
	@cd build/dummies/towgain_fc.run && magic -dnull -noconsole -rcfile $(MAGICRC) ../towgain_fc.tcl </dev/null > magic.log 2>&1
	@printf '%s\n' 'include = "signoff/include/corners.toml"' 'kind = "analog"' 'kit = "sky130"' '[library]' \
	    'cells = ["towgain_fc"]' 'layout = "build/dummies/towgain_fc.run/{cell}.gds"' \
	    'schematic = ["build/xschem/{cell}.spice"]' > build/dummies/dummies.toml
	$(call record,signoff extract signoff/towgain_fc.toml towgain_fc,/dev/null)
	$(call record,signoff extract build/dummies/dummies.toml towgain_fc,/dev/null)
	@mv $@.new $@

# DR11: the auxiliary ratios at slow_cold with the three cells extracted
records/aux_ratio.txt: all
	@rm -f $@.new
	$(call record,$(SIM) boost_p --corner slow_cold,/dev/null)
	$(call record,$(SIM) boost_n --corner slow_cold,/dev/null)
	@mv $@.new $@

# every supply path of the stage with pd high and the devices held off on it,
# on the sheets, then with the six leaves extracted, with lp low and high
records/powerdown_paths.txt: all
	@rm -f $@.new
	$(call record,$(PYTHON) -m towgain.paths build/xschem/towgain_g4.spice,/dev/null)
	$(call record,$(PYTHON) -m towgain.paths build/xschem/towgain_g4.spice --lp high,/dev/null)
	$(call record,signoff extract signoff/towgain.toml $(LEAVES),/dev/null)
	$(call record,$(PYTHON) -m towgain.paths $(LEAVES:%=build/extracted/%.spice) build/xschem/towgain_g4.spice,/dev/null)
	$(call record,$(PYTHON) -m towgain.paths $(LEAVES:%=build/extracted/%.spice) build/xschem/towgain_g4.spice --lp high,/dev/null)
	@mv $@.new $@

# two tones through the gain-of-4 stage at tt: the transistors at the deck's
# step bound and at half of it, then the model fitted at tt in the same deck,
# as fitted and with a linear amplifier for the floor. About four minutes on
# one core.
TWO_TONE       := build/two_tone
TWO_TONE_FIT   := $(TWO_TONE)/fit/spec/model/tt
TWO_TONE_RUN   := $(TWO_TONE)/transistors/spec/two_tone/tt
TWO_TONE_FINER := $(TWO_TONE)/finer/spec/two_tone/tt_timestep_2.5n
TWO_TONE_ARGS  := --fit $(TWO_TONE_FIT) --run $(TWO_TONE_RUN) --finer $(TWO_TONE_FINER) --build $(TWO_TONE)/model

records/two_tone_g4.txt: all
	@rm -rf $@.new $(TWO_TONE)
	$(call record,$(SIM) model --corner tt -j 1 --out $(TWO_TONE)/fit,/dev/null)
	$(call record,$(SIM) two_tone --corner tt -j 1 --out $(TWO_TONE)/transistors,$(TWO_TONE_RUN)/post.log)
	$(call record,$(SIM) two_tone --corner tt -j 1 --at timestep=2.5n --out $(TWO_TONE)/finer,$(TWO_TONE_FINER)/post.log)
	$(call record,$(PYTHON) -m towgain.twotone model $(TWO_TONE_ARGS),/dev/null)
	@mv $@.new $@

# DR19: the capacitance that the macro's straps add to each net between its
# leaves, against the wire loads of the sheets
records/wire_loads.txt: all
	@rm -f $@.new
	$(call record,signoff extract signoff/towgain_g4.toml towgain_g4,/dev/null)
	$(call record,signoff extract signoff/towgain.toml $(LEAVES),/dev/null)
	$(call record,$(PYTHON) -m towgain.wireloads --sheet build/xschem/towgain_g4.spice build/extracted/towgain_g4.spice \
	    $(LEAVES:%=build/extracted/%.spice),/dev/null)
	@mv $@.new $@

# ----------------------------------------------------------------------------
# Channel filter on the model
# ----------------------------------------------------------------------------
# The model bench runs at every corner, each in a folder of its own, and the
# filter is recorded on the model fitted at tt and at the corner of the lowest
# fitted GBW. Failures are recorded too.

FIT_RUNS := $(CORNERS:%=build/filter/fit/%)

# doc/curves/filter.png is drawn from the committed record, so `make curves`
# does not rerun the filter
.PHONY: filter
filter: all
	@rm -rf build/filter/fit
	@mkdir -p build/filter/fit
	printf '%s\n' $(CORNERS) | xargs -P 2 -I CORNER sh -c \
	    '$(SIM) model --corner CORNER -j 1 --out build/filter/fit/CORNER > build/filter/fit/CORNER.log 2>&1 || { cat build/filter/fit/CORNER.log; exit 1; }'
	@slowest=$$($(PYTHON) -m towgain.fittable slowest $(FIT_RUNS)) || exit 1; status=0; \
	for corner in tt $$slowest; do \
	    echo "make filter: the model bench at $$corner (signoff sim signoff/towgain.toml model --corner $$corner)"; \
	    $(PYTHON) -m towgain.filter --fit build/filter/fit/$$corner/spec/model/$$corner --corner $$corner --out records \
	        || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# The tables come from the runs that `make signoff` leaves in build/signoff,
# and the curves from fresh tt runs of five benches, two at a time whatever
# make -j is, each in a folder of its own, and of openloop with lp high.

CURVES := openloop step psrr noise wakeup

.PHONY: tables curves datasheet
datasheet: tables curves

tables: $(VENV)/ready
	$(PYTHON) -m towgain.datasheet --runs build/signoff --rst doc/electrical.rst --markdown doc/results.md --splice README.md
	$(PYTHON) -m towgain.fittable table build/signoff/towgain doc/model_fit.rst

curves: all doc/curves/filter.png
	@mkdir -p build/curves
	printf '%s\n' $(CURVES) | xargs -P 2 -I BENCH sh -c \
	    '$(SIM) BENCH --corner tt -j 1 --out build/curves/BENCH > build/curves/BENCH.log 2>&1 || { cat build/curves/BENCH.log; exit 1; }'
	@# signoff sim exits 1 here, because it judges the full-power ugbw row at lp
	@# high as well; towgain.curves reads the run and fails on one it can't read
	-$(SIM) openloop --corner tt --at lp=1 -j 1 --out build/curves/openloop_lp > build/curves/openloop_lp.log 2>&1
	$(PYTHON) -m towgain.curves --no-filter --corner tt --runs build/curves --out doc/curves

doc/curves/filter.png: records/filter_ac_tt.csv towgain/curves.py $(VENV)/ready
	@mkdir -p $(@D)
	$(PYTHON) -m towgain.curves filter --corner tt --records records --out doc/curves

clean:
	rm -rf build
