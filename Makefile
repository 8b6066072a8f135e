# isthmus-slice build. Every step reads the template spec and writes under build/.

SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
# The source tree comes first on the path, so that a patched copy of the project runs its own code.
RUN := PYTHONPATH=$(CURDIR)/src $(PYTHON)
SIGNOFF ?= signoff
CONFIG := signoff/isthmus.toml
BACKEND ?= gdstk

BLOCK := build/block
DATAPATH := build/datapath
SAMPLER := build/sampler/isthmus__strap_sampler.gds
# make test runs its steps side by side on these many jobs, and the characteriser runs as many sessions
# at once. The fine runs of the accuracy check run on two cores fewer, at a lower priority.
# They are set once here, because a $(shell) inside a recipe runs through the step timer.
ifndef JOBS
JOBS := $(shell nproc)
endif
ifndef WORKERS
WORKERS := $(shell n=$$(( $$(nproc) - 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
endif

# Every recipe line runs through the step timer, which logs its wall time and the CPU time of all that
# it ran under the name of its target. make test and make all start the log afresh and print it.
TIMES ?= build/times.tsv
SHELL := $(SYSTEM_PYTHON)
.SHELLFLAGS = $(CURDIR)/src/isthmus_slice/steptime.py $(abspath $(TIMES)) step=$@ -c
TIMED = $(SYSTEM_PYTHON) src/isthmus_slice/steptime.py $(TIMES) --whole $@

.PHONY: all main gds lef extract characterise models views rtl datapath block sampler sizing unit rules magic roundtrip \
  crosscheck resistance fine accuracy profile signoff bitscheck pending test steps clean

# The main job, with the routed block built while the corners are characterised
all:
	@rm -f $(TIMES)
	@$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target main
	@$(TIMED)

main: gds lef extract characterise models datapath block sampler

$(INSTALLED): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(INSTALLED)
	$(RUN) -m isthmus_slice.build gds --backend $(BACKEND) --out build/gds

lef: $(INSTALLED)
	$(RUN) -m isthmus_slice.build lef --out build/lef

# The library's cells only. The strap sampler and the datapath macro are built by steps that may not
# have run yet, and signoff's own checks extract them.
LIBRARY_CELLS := $(shell $(SYSTEM_PYTHON) -c 'import tomllib; print(*tomllib.load(open("$(CONFIG)", "rb"))["library"]["cells"])')
extract: gds lef
	$(SIGNOFF) extract $(CONFIG) $(LIBRARY_CELLS)

# Liberty at both corners from the extracted netlists, then Verilog from the tt Liberty
characterise: extract
	$(RUN) -m isthmus_slice.characterise --netlists build/extracted --out build/lib --work build/characterise \
	  --workers $(JOBS)

models: characterise
	$(RUN) -m isthmus_slice.characterise.verilog --lib build/lib/isthmus__tt_025C_1v80.lib --out build/verilog

# Copies the views just built over the committed ones, which signoff compares
views: models datapath
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp $(DATAPATH)/isthmus_datapath.lef lef/

# The RTL's self-checking testbench in Icarus Verilog, over every pair of 8-bit inputs
rtl: $(INSTALLED)
	$(RUN) -m isthmus_slice.datapath testbench --work build/rtl

# The datapath's structural netlist from the bit-slice description and Yosys's proofs that it and the
# macro's behavioural model equal the RTL, then the tiled macro with its DEF, LEF and schematic, and
# OpenROAD's read of the DEF
datapath: gds lef
	$(RUN) -m isthmus_slice.datapath netlist --out $(DATAPATH)
	$(RUN) -m isthmus_slice.datapath prove --netlist $(DATAPATH)/isthmus_datapath.v --work $(DATAPATH)/proof
	$(RUN) -m isthmus_slice.datapath prove --netlist rtl/isthmus_datapath.v --work $(DATAPATH)/model_proof
	$(RUN) -m isthmus_slice.datapath tile --gds build/gds --lef build/lef --out $(DATAPATH)
	$(RUN) -m isthmus_slice.datapath readback --def $(DATAPATH)/isthmus_datapath.def --gds build/gds --lef build/lef \
	  --work $(DATAPATH)/readback

# The test block: the datapath's netlist and the spare group placed and routed by OpenROAD on one thread,
# streamed with the cells' GDS by KLayout
block: gds lef datapath
	rm -rf $(BLOCK)
	$(RUN) -m isthmus_slice.block --source $(DATAPATH)/isthmus_datapath.v --source flow/block.v --lef build/lef \
	  --gds build/gds --lib lib/isthmus__tt_025C_1v80.lib --out $(BLOCK) --threads 1

# Every row cell beside every other in two mirrored rows under the datapath's met2 bit straps, with its
# schematic, which signoff checks as a block
sampler: gds
	$(RUN) -m isthmus_slice.studies.sampler --gds build/gds --out build/sampler

sizing: $(INSTALLED)
	$(RUN) benches/sizing.py

unit: $(INSTALLED)
	$(RUN) -m pytest -q -rx tests

# Kit rules that neither sign-off deck judges, on every cell, the routed block, the datapath macro and
# the strap sampler
MACRO := $(DATAPATH)/isthmus_datapath.gds
rules: gds block datapath sampler
	$(RUN) -m isthmus_slice.studies.uncoded_rules --gds build/gds --block $(BLOCK)/6_final.gds --block $(MACRO) \
	  --block $(SAMPLER)

# Magic's DRC of every cell, the routed block, the strap sampler, the datapath macro and signoff's
# abutment array, on each as read and on a flattened copy. The array comes from signoff's abutment
# check, run alone in a project folder of its own under build/magic, because every signoff run
# empties build/signoff/isthmus.
magic: gds block sampler datapath
	$(RUN) -m isthmus_slice.studies.magic_drc --gds build/gds --layout $(BLOCK)/6_final.gds --layout $(SAMPLER) \
	  --layout $(MACRO) --abutment \
	  --out build/magic --workers 2

# Every cell, the routed block, the strap sampler and the datapath macro read into Magic, saved, loaded
# and written back, and XORed with the original on diff, tap, poly, li1 and met1
roundtrip: gds block sampler datapath
	$(RUN) -m isthmus_slice.studies.round_trip --gds build/gds --layout $(BLOCK)/6_final.gds --layout $(SAMPLER) \
	  --layout $(MACRO) \
	  --out build/roundtrip --workers 2

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# inv_1's balance and xor3_1's delays by pin from the bench against the same figures from the tt tables,
# and the bench's memory of xor3_1's last edge on one arc against a deck of our own.
# The bench log is kept in build/crosscheck for the negative-arc fault, because signoff's copy of the
# project for a fault leaves build/signoff out.
crosscheck: models
	$(RUN) -m isthmus_slice.studies.balance_check --lib build/lib/isthmus__tt_025C_1v80.lib
	mkdir -p build/crosscheck
	cp build/signoff/isthmus.sim.balance/spec/balance/tt_025C_1v80/run.log build/crosscheck/balance_tt_025C_1v80.log
	$(RUN) -m isthmus_slice.studies.history compare --log build/crosscheck/balance_tt_025C_1v80.log \
	  --netlist build/extracted/isthmus__xor3_1.spice --cell isthmus__xor3_1 --arc C:A=0,B=1 --edge rise \
	  --work build/history

# The bits bench's X figures at tt from the run of signoff run, against a second simulation of the
# slowest and the fastest bit, with a deck and a reader of its own, on the netlist that the bench used
bitscheck:
	$(RUN) -m isthmus_slice.datapath.bits_check --bench build/signoff/isthmus/spec/bits/tt_025C_1v80 \
	  --work build/bitscheck

# Worst delays at tt from the c and the rc netlists, and from rc with ideal input nets. The c netlists
# are extracted in a project folder of its own under build/resistance.
resistance: models
	$(RUN) -m isthmus_slice.studies.resistance --lib build/lib/isthmus__tt_025C_1v80.lib

# The characteriser's time step against sessions at a fine fixed step, one per corner and cell, each
# transient stopped once its outputs have settled after the second edge. They yield the cores to the
# characterisation, which the steps after it wait for.
fine: extract
	PYTHONPATH=$(CURDIR)/src nice -n 10 $(PYTHON) -m isthmus_slice.characterise.accuracy run --fine build/accuracy \
	  --workers $(WORKERS)

accuracy: fine characterise
	$(RUN) -m isthmus_slice.characterise.accuracy compare --fine build/accuracy --lib build/lib

# Where the time of one corner goes: the whole session, then each timed cell in a session of its own
profile: extract
	$(RUN) -m isthmus_slice.characterise.profile --corner tt_025C_1v80 --work build/profile

signoff: gds lef models block sampler datapath
	$(SIGNOFF) run $(CONFIG)

# make test runs its steps side by side through a second make with JOBS jobs, and each step writes
# folders of its own. The unit tests, the routed block, our rule check, the Magic DRC tool and the
# round trip run while the corners are characterised, and the fine runs start once the netlists are
# extracted. signoff run waits for every other step, because its faults copy the project and build/ with it, and
# the bits bench's second simulation reads its run. A step that fails stops make test, and make names it. The
# testbench and the datapath's proof run beside the unit tests.
test:
	@rm -f $(TIMES)
	@$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target steps
	@$(TIMED)

steps: pending .WAIT unit rtl datapath rules magic roundtrip crosscheck resistance accuracy .WAIT signoff .WAIT bitscheck

clean:
	rm -rf build
