# picket-dump receive lane

PYTHON ?= python3
CORNER ?= tt
RUN_DIR ?= build/lane
STANDINS ?= all
BITS ?= 508

.PHONY: lane test behavioural-lane lane-dev

# Lane bench at one corner, as sign-off runs it
lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# Own tests
test:
	$(PYTHON) -m pytest

# Lane with every block behavioural
behavioural-lane:
	$(PYTHON) benches/lane.py --standins all --corner $(CORNER) --bits $(BITS) --dir $(RUN_DIR)/behavioural

# Lane with some blocks behavioural, for instance STANDINS=deser4,dc_sense
lane-dev:
	$(PYTHON) benches/lane.py --standins $(STANDINS) --corner $(CORNER) --bits $(BITS) --dir $(RUN_DIR)/dev
