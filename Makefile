PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
TIMED := tools/timed

.PHONY: all venv layouts block unit signoff test clean

all: layouts

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check klayout pytest
	touch $@

layouts: venv
	@$(TIMED) layouts $(PY) -m uttile build

block: layouts
	@$(MAKE) --no-print-directory -f flow/block/Makefile PY=$(PY)

unit: venv
	@$(TIMED) unit $(PY) -m pytest -q tests

signoff: layouts block
	@$(TIMED) signoff signoff run signoff/uttile.toml

test: unit signoff

clean:
	rm -rf build
