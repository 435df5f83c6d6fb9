# withstanddac build and checks; needs PDK_ROOT and the signoff command
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/withstanddac.toml
CORNER ?= tt

.PHONY: all logic layout layout-png test pytest signoff function sim cases clean

all: logic layout

logic: build/logic/dac_logic.spice

build/logic/dac_logic.v: rtl/dac_logic.sv rtl/dac_logic.ys
	TMPDIR=/tmp yosys -q -s rtl/dac_logic.ys

build/logic/dac_logic.spice: build/logic/dac_logic.v withstanddac/logic_spice.py
	$(PYTHON) -m withstanddac.logic_spice $< $@

# the drawn core, always redrawn, since its sizes come from the subcircuits in cells/
layout:
	$(PYTHON_EXE) layout/dac_core.py

# the committed picture of the core
layout-png: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/dac_core.gds -rd png=doc/layout.png

# the main job: the whole converter, clocked, at the typical corner
function: logic
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=glitch CORNER=ss_cold
sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: layout
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
