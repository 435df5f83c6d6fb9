# withstanddac build and checks; needs PDK_ROOT and the signoff command
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/withstanddac.toml
CORNER ?= tt

.PHONY: all python logic logic-bench layout layout-png flow test pytest signoff datasheet function sim crossings dummies seeds powerup cases clean

all: logic layout

# the packages that the extractors, tests and layout script import
python: build/python.stamp

build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

logic: build/logic/dac_logic.spice

# the whole-circuit benches run the routed netlist of the stock flow
build/logic/dac_logic.v: rtl/dac_logic.sv $(wildcard flow/*)
	flow/run.sh
	mkdir -p build/logic
	cp build/flow/results/sky130hd/dac_logic/base/6_final.v $@

build/logic/dac_logic.spice: build/logic/dac_logic.v withstanddac/logic_spice.py | build/python.stamp
	$(PYTHON) -m withstanddac.logic_spice $< $@

# the logic testbenches in Icarus, on the RTL and on the routed netlist
logic-bench: build/logic/dac_logic.v
	$(PYTHON) -m withstanddac.logic_bench --out build/logic-bench

# the drawn blocks, always redrawn, since their sizes come from the subcircuits in cells/
BLOCKS := dac_core out_stage boost_amp

layout: | build/python.stamp
	@for block in $(BLOCKS); do echo "$(PYTHON_EXE) layout/$$block.py"; $(PYTHON_EXE) layout/$$block.py || exit 1; done

# the committed pictures of the drawn blocks
PICTURES := dac_core:doc/layout.png:600x1200 out_stage:doc/layout_out_stage.png:600x764 boost_amp:doc/layout_boost_amp.png:600x738

layout-png: layout
	@for picture in $(PICTURES); do \
		set -- $$(echo $$picture | tr : ' '); \
		echo "klayout -zz -r layout/picture.py -rd gds=build/layout/$$1.gds -rd png=$$2 -rd size=$$3"; \
		klayout -zz -r layout/picture.py -rd gds=build/layout/$$1.gds -rd png=$$2 -rd size=$$3 || exit 1; \
	done

# the logic through the stock OpenROAD flow at its slow and fast corners, into build/flow
flow: | build/python.stamp
	flow/run.sh
	$(PYTHON) -m withstanddac.flow build/flow

# the main job: the whole converter, clocked, at the typical corner
function: logic
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=glitch CORNER=ss_cold
sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: python layout
	$(PYTHON) -m pytest -q tests

# the converter's configuration on every core, beside the drawn blocks' own, which run one after another
# on a quarter of the cores more (at least one), so that no core stands idle once they have ended; each
# writes its own log, shown when all have ended
BLOCK_CONFIGS := core out_stage boost_amp
CORES := $(shell nproc)
BLOCK_JOBS := $(shell n=$(CORES); j=$$((n / 4)); [ $$j -ge 1 ] || j=1; echo $$j)
CONVERTER_JOBS := $(CORES)

signoff: logic layout
	@mkdir -p build
	@(status=0; for config in $(BLOCK_CONFIGS); do \
		signoff run signoff/$$config.toml -j $(BLOCK_JOBS) > build/signoff-$$config.log 2>&1 || status=1; \
	done; exit $$status) & blocks=$$!; \
	signoff run signoff/withstanddac.toml -j $(CONVERTER_JOBS) > build/signoff-withstanddac.log 2>&1 & converter=$$!; \
	status=0; wait $$blocks || status=1; wait $$converter || status=1; \
	for config in $(BLOCK_CONFIGS) withstanddac; do cat build/signoff-$$config.log; done; exit $$status

# the datasheet and its plots, from the runs that `make signoff` leaves; CI writes them into build/
RUNS ?= build/signoff
DOC ?= doc
datasheet: | build/python.stamp
	mkdir -p $(DOC)
	$(PYTHON) -m withstanddac.datasheet $(RUNS) $(DOC)

test: pytest signoff
	$(MAKE) datasheet DOC=build/datasheet

# the output during power-up with rst_n released at the end of the supply ramp, as in the function bench,
# and at 700 ns, after the loop has started; outside CI, into doc/powerup.csv
POWERUP_CORNERS := tt,ss_cold,ss_hot,ff_hot

powerup: logic layout
	signoff sim $(CONFIG) function --corner $(POWERUP_CORNERS) --out build/powerup/release_100
	signoff sim $(CONFIG) function --corner $(POWERUP_CORNERS) --at release=700n --out build/powerup/release_700
	$(PYTHON) -m withstanddac.powerup doc/powerup.csv 100 build/powerup/release_100 700 build/powerup/release_700

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# each block's shortest bench at the crossings that the four locked corners leave out,
# outside CI; doc/crossings.rst records what it printed
CROSSINGS := ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,sf_cold,fs_hot_low_vdd
crossings: logic
	signoff sim benches/crossings.toml linearity loop step glitch supply tempco --corner $(CROSSINGS) \
		--out build/crossings/benches
	signoff sim benches/crossings.toml function --corner ss_cold_low_rc \
		--out build/crossings/function

# the ladder with and without its dummy switches over supply and temperature at tt, ss and ff process,
# schematic blocks, outside CI; doc/dummies.csv records what it printed
DUMMY_CONDITIONS := --corner tt,ss,ff --schematic --at vdd=1.62,1.8,1.98 --at temp=-40,25,85
dummies: | build/python.stamp
	$(PYTHON) -m withstanddac.dummies core cells build/dummies/shorted
	signoff sim benches/dummies.toml dummies $(DUMMY_CONDITIONS) --out build/dummies/with_dummies
	signoff sim benches/dummies.toml dummies $(DUMMY_CONDITIONS) -D core=build/dummies/shorted --out build/dummies/dummies_shorted
	$(PYTHON) -m withstanddac.dummies record doc/dummies.csv build/dummies/with_dummies build/dummies/dummies_shorted

# the linearity bench with 30 mismatch seeds at tt and ss_cold, extracted core, outside CI; a run that
# fails is recorded as failed, so the record is written whatever the simulations did
SEED_CORNERS := tt,ss_cold
seeds: layout
	-signoff sim $(CONFIG) linearity --corner $(SEED_CORNERS) --samples 30 --out build/seeds
	$(PYTHON) -m withstanddac.seeds doc/seeds.csv doc/seed_steps.csv build/seeds
