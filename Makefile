# ------------------------------------------------------------------------------
# Makefile   Trabim demo, sign-off and crossings
# ------------------------------------------------------------------------------
# demo            the mixer at tt: gain, compression, two-tone, power, noise, bias, PD
# test            what CI runs: the four drawn blocks' sign-offs, the mixer's, then signoff/pending
# gds             the four drawn blocks' layouts, build/layout/CELL.gds
# layout          the layouts, their extraction and the netlists the benches simulate
# layout-png      doc/CELL_layout.png of each drawn block
# iip3-extracted  two-tone IIP3 on the extracted blocks at tt, recorded in doc/records/
# crossings       the crossed corners, once on a block change (not in CI)
# model-test      the model's self-test under Icarus and Verilator
# bleed-sweep     bleed 0 to 70 %: gain, IIP3, switch headroom at 1.08 V (record)
# model-sweeps    the model's compression and gain against LO, every corner (record)
# plots           the datasheet's curves from the records
# Needs ngspice 45, the kit under PDK_ROOT, signoff, and a Python with the
# klayout module (PYTHON_EXE; see the README).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CONFIG := signoff/trabim.toml
BLOCKS := trabim_core trabim_load trabim_ifbuf trabim_bias

.PHONY: demo test gds layout layout-png iip3-extracted crossings model-test bleed-sweep model-sweeps plots \
        check-tools clean FORCE

check-tools:
	@for tool in ngspice $(SIGNOFF) python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (see the README)"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "missing: a Python with the klayout module (PYTHON_EXE)"; exit 1; }

# Each block drawn from its script (PCells of the kit), always redrawn; never committed.
gds: $(BLOCKS:%=build/layout/%.gds)

.PRECIOUS: build/layout/%.gds
build/layout/%.gds: FORCE check-tools
	$(PYTHON_EXE) layout/$*.py $@

# Extraction (Magic, capacitance only; it fails unless the layout matches the schematic), then each
# device's fingers merged into one ng-finger device under its schematic name, for the benches.
layout: $(BLOCKS:%=build/layout/%.extracted.spice)

# The buffer's isolboxes: Magic extracts the p-well under each (the device's bulk) but not the box, and
# signoff extract refuses a schematic that holds one. The buffer's extraction matches its layout against
# the schematic less the four isolbox lines; layout/extracted.py puts them back from the schematic.
build/layout/trabim_ifbuf.extracted.spice: build/layout/trabim_ifbuf.gds
	grep -v " isolbox " cells/trabim_ifbuf.spice > build/layout/trabim_ifbuf.no_isolbox.spice
	$(SIGNOFF) extract -D extracted= -D schematic=build/layout/trabim_ifbuf.no_isolbox.spice \
	  signoff/trabim_ifbuf.toml trabim_ifbuf
	python3 layout/extracted.py trabim_ifbuf build/extracted/trabim_ifbuf.spice $@

build/layout/%.extracted.spice: build/layout/%.gds
	$(SIGNOFF) extract -D extracted= signoff/$*.toml $*
	python3 layout/extracted.py $* build/extracted/$*.spice $@

layout-png: gds
	for cell in $(BLOCKS); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png \
	  || exit 1; done

# Bench twotone on the extracted blocks at tt, its figure and verdict written to doc/records/ (not in CI).
iip3-extracted: layout
	python3 benches/record_iip3.py

# The mixer at tt: each bench's figures as ngspice printed them (signoff sim: not a sign-off).
demo: layout
	$(SIGNOFF) sim $(CONFIG) conversion compression twotone power noise oppoint gm gainloss powerdown wakeup \
	  --corner tt

# The whole sign-off; it ends SIGNOFF OPEN while items on signoff/pending stay open, and fails otherwise.
# signoff shares -j equally among the planted faults: at one job a core the model bench's fault runs
# two corners at a time for over 20 minutes while the other faults' cores idle. Three jobs a core keep
# every core busy; the figures do not change.
JOBS ?= $(shell echo $$((3 * $$(nproc))))
test: layout model-test
	for cell in $(BLOCKS); do $(SIGNOFF) run -j $(JOBS) signoff/$$cell.toml || exit 1; done
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	@echo "== signoff/pending: what is not built or not met yet =="
	@cat signoff/pending

# Crossed corners that signoff/trabim.toml does not keep, each block's shortest bench.
crossings: check-tools
	$(SIGNOFF) sim tests/cases/crossings.toml oppoint conversion gm ifbuf twotone startup servo powerdown wakeup \
	  --corner ss_cold_bcs,tt_wcs,tt_bcs,ss_cold_132,tt_108

# Known answers (gain, IIP3 with a3 = 0, P1dB against the clip, LO phase) on the typical test
# parameters, then a missing and five broken parameter files, each of which must stop the model.
model-test:
	model/run_model.sh icarus selftest tests/cases/model_params_tt.txt
	model/run_model.sh verilator selftest tests/cases/model_params_tt.txt

# Records too long for CI, each written to doc/records/ with the command that made it, failures too.
bleed-sweep: layout
	python3 benches/bleed_sweep.py

model-sweeps: layout
	python3 benches/model_sweeps.py

# The datasheet's curves from the records; matplotlib from PyPI in a venv under build/.
plots:
	test -x build/plotenv/bin/python || { python3 -m venv build/plotenv && build/plotenv/bin/pip install -q matplotlib; }
	build/plotenv/bin/python doc/plots.py

clean:
	rm -rf build
