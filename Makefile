# KOMRIX receiver slice: the two commands.
#   make        the main job: the lane bench at the typical corner, then its table
#   make test   the unit checks, then the whole sign-off (signoff run), then the pending list
# Both need signoff, ngspice 45 and the ASAP7 kit under $PDK_ROOT; .ci/run installs the rest.

PYTHON ?= python3
CONFIG := signoff/komrix.toml
CORNER ?= tt_0v70_25c

.PHONY: all lane test unit signoff pending behavioural plots clean

all: lane

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)
	@cat build/signoff/komrix.sim.lane/spec/table.md

# the lane on the behavioural views, as it was first closed (not a sign-off)
behavioural:
	$(PYTHON) bench/lane.py --standalone $(CORNER) --behavioural --dir build/lane_behavioural/$(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; $(MAKE) --no-print-directory pending; \
	exit $$status

plots:
	$(PYTHON) bench/plot_channel.py
	$(PYTHON) bench/plot_eye.py build/signoff/komrix.sim.lane/spec/lane/$(CORNER)

clean:
	rm -rf build/signoff build/lane build/lane_behavioural
