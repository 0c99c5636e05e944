# Epilay cell library

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
EPILAY := $(PY) -m epilay.cli
SIGNOFF ?= signoff
STAGE := scripts/stage
LOGIC_CELLS = $(shell $(PY) -m epilay.models.characterise --list)

.PHONY: all venv cells characterised models views block routed stages fanout test levels truth signoff cases check clean

all: models

venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "Python 3.11 is needed")'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# build every cell that has a schematic, then hold it to the template
cells: venv
	$(STAGE) cells sh -c '$(EPILAY) build && $(EPILAY) check'

# extract the drawn cells, characterise them at every corner, and write Liberty, Verilog, the swing deck and the driver deck
characterised: cells
	$(STAGE) extraction $(SIGNOFF) extract signoff/epilay.toml $(LOGIC_CELLS)
	$(STAGE) characterisation $(PY) -m epilay.models.characterise
	$(PY) -m epilay.models.swing deck --output build/benches/swing.sp
	$(PY) -m epilay.models.drivers deck --output build/benches/drivers.sp

# run the committed swing deck, and hold the figures that sign-off does not simulate to a second simulation
models: characterised
	$(STAGE) swing $(PY) -m epilay.models.swing report
	$(STAGE) model-tests $(PY) -m pytest -s -m built tests/models/test_built.py

# copy the built views that are committed; the swing stage reads the committed deck, so this does not wait for it
views: characterised
	cp build/layout/*.json layout/
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/benches/swing.sp benches/
	cp build/benches/drivers.sp benches/

# build the views, assemble the OpenROAD platform from them, and place and route the proving block
block: characterised
	$(MAKE) --no-print-directory routed

# the same from views already built
routed:
	$(STAGE) platform $(PY) -m epilay.proof.platform
	$(STAGE) block scripts/block
	$(STAGE) block-report sh -c '$(PY) -m epilay.proof.block && $(PY) -m pytest -s -m block tests/proof/test_block_built.py'
	$(STAGE) gate-sim $(PY) -m epilay.proof.gatesim
	$(STAGE) block-study sh -c '$(PY) -m epilay.proof.adder && $(PY) -m epilay.proof.counts'

test: venv
	$(STAGE) unit-tests $(PY) -m pytest -m "not built and not block"

# level study of the basic GDI cell and level check of every drawn cell with pass devices
levels: venv
	$(STAGE) levels $(PY) -m epilay.studies.levels

# EAFA truth table against the paper's Table 2 and the library's SUM, and every schematic at switch level
truth: venv
	$(STAGE) truth sh -c '$(PY) -m epilay.studies.truth && $(PY) -m epilay.studies.switch'

signoff: cells
	$(STAGE) signoff $(SIGNOFF) run signoff/epilay.toml

# restoring-stage study of the GDI cells, outside CI: build/stages/frontier.txt
stages: venv
	$(STAGE) stages $(PY) -m epilay.studies.stages

# fanout study of every driving cell on pass-diffusion inputs, outside CI: doc/fanout.txt
fanout: characterised
	$(STAGE) fanout $(PY) -m epilay.studies.fanout report

# build the layout cases into build/cases and sign them off, outside CI
cases: cells
	$(STAGE) cases $(PY) scripts/cases --signoff '$(SIGNOFF)'

check:
	$(STAGE) set-up $(MAKE) --no-print-directory venv
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory truth
	$(MAKE) --no-print-directory levels
	$(MAKE) --no-print-directory models
	$(MAKE) --no-print-directory routed
	@status=0; $(STAGE) signoff $(SIGNOFF) run signoff/epilay.toml || status=$$?; \
	echo "=== levels of the swing fault"; $(PY) -m epilay.models.swing fault || status=1; \
	echo "=== signoff/pending (open items)"; cat signoff/pending; exit $$status

clean:
	rm -rf build
