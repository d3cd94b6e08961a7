PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: run test views layout layout-bgr

run: $(STAMP)
	$(VENV_PYTHON) -m atrel size targets/uwb_lna.toml
	$(VENV_PYTHON) -m atrel views
	$(VENV_PYTHON) -m atrel table

test: $(STAMP)
	$(VENV_PYTHON) -m pytest tests

views: $(STAMP)
	$(VENV_PYTHON) -m atrel views

# the kit's PCell library writes and deletes one preprocessed module in the temporary folder, so
# layouts drawn at the same time each get a folder of their own
layout: $(STAMP)
	mkdir -p build/gds
	scratch=$$(mktemp -d) && status=0 && \
	TMPDIR=$$scratch KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r atrel/layout/lna.py \
		-rd sizes=design/lna/sizes.toml -rd out=build/gds/lna.gds || status=$$?; \
	rm -rf $$scratch; exit $$status

# the bandgap's device list; `make layout-bgr BGR_SIZES=FILE` draws another
BGR_SIZES ?= design/bgr/sizes.toml

layout-bgr: $(STAMP)
	mkdir -p build/gds
	scratch=$$(mktemp -d) && status=0 && \
	TMPDIR=$$scratch KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r atrel/layout/bgr.py \
		-rd sizes=$(BGR_SIZES) -rd out=build/gds/bgr.gds || status=$$?; \
	rm -rf $$scratch; exit $$status

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
		{ echo "atrel needs Python 3.11; set PYTHON=/path/to/python3.11" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@
