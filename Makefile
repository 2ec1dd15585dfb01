# Trabim: a 2.4 GHz current-bleeding Gilbert-cell downconversion mixer on IHP SG13G2.
#   make demo   the mixer at the typical corner: conversion gain, power, noise estimate, two-tone IIP3,
#               operating point and transconductor
#   make test   what CI runs: the whole sign-off of signoff/trabim.toml, then the list of open items
# Needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT and the signoff command (see the README).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
CONFIG := signoff/trabim.toml

.PHONY: demo test check-tools clean

check-tools:
	@for tool in ngspice $(SIGNOFF) python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (see the README)"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# The mixer at tt: each bench's figures as ngspice printed them (signoff sim: not a sign-off).
demo: check-tools
	$(SIGNOFF) sim $(CONFIG) conversion power noise twotone oppoint gm --corner tt

# The whole sign-off; it ends SIGNOFF OPEN while items on signoff/pending stay open, and fails otherwise.
test: check-tools
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending: what is not built or not met yet =="
	@cat signoff/pending

clean:
	rm -rf build
