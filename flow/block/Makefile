# The routed block of uttile_block, run from the project's root: make -f flow/block/Makefile
PY ?= build/venv/bin/python
FLOW_HOME ?= /opt/orfs/flow
NETLIST ?= flow/block/uttile_block.v
LEFS ?= build/lef/*.lef
GDS ?= build/gds/*.gds
OUT ?= build/block
THREADS ?= 2
export FLOW_HOME

.PHONY: block

# The shell expands the patterns, so a pattern that matches nothing reaches
# run_block.py as it is and fails with its name.
block:
	@tools/timed block $(PY) flow/block/run_block.py --netlist $(NETLIST) --lef $(LEFS) --gds $(GDS) --out $(OUT) --threads $(THREADS)
