PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
TIMED := tools/timed

.PHONY: all venv layouts extract characterise views block unit signoff test clean

all: layouts

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check klayout pytest
	touch $@

layouts: venv
	@$(TIMED) layouts $(PY) -m uttile build

extract: layouts
	@$(TIMED) extract signoff extract signoff/uttile.toml

# Liberty and Verilog of every characterised cell at the 1.2 V corners, into build/views/1v20/
characterise: extract
	@$(TIMED) characterise $(PY) -m uttile.characterise

# the same, copied over the committed views
views: characterise
	cp build/views/1v20/*.lib build/views/1v20/*.v views/1v20/

block: layouts
	@$(MAKE) --no-print-directory -f flow/block/Makefile PY=$(PY)

unit: venv
	@$(TIMED) unit $(PY) -m pytest -q tests

signoff: layouts block characterise
	@$(TIMED) signoff signoff run signoff/uttile.toml

test: unit signoff

clean:
	rm -rf build
