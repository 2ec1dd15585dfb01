# ------------------------------------------------------------------------------
# Makefile   Trabim demo, sign-off and crossings
# ------------------------------------------------------------------------------
# demo        the mixer at tt: gain, compression, two-tone, power, noise, bias
# test        what CI runs: the whole sign-off, then signoff/pending
# crossings   the crossed corners, once on a block change (not in CI)
# Needs ngspice 45, the kit under PDK_ROOT and signoff (see the README).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
CONFIG := signoff/trabim.toml

.PHONY: demo test crossings check-tools clean

check-tools:
	@for tool in ngspice $(SIGNOFF) python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (see the README)"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# The mixer at tt: each bench's figures as ngspice printed them (signoff sim: not a sign-off).
demo: check-tools
	$(SIGNOFF) sim $(CONFIG) conversion compression twotone power noise oppoint gm gainloss --corner tt

# The whole sign-off; it ends SIGNOFF OPEN while items on signoff/pending stay open, and fails otherwise.
test: check-tools
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending: what is not built or not met yet =="
	@cat signoff/pending

# Crossed corners that signoff/trabim.toml does not keep, each block's shortest bench.
crossings: check-tools
	$(SIGNOFF) sim tests/cases/crossings.toml oppoint conversion gm ifbuf twotone startup \
	  --corner ss_cold_bcs,tt_wcs,tt_bcs

clean:
	rm -rf build
