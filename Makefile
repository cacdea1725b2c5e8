# picket-dump receive lane

PYTHON ?= python3
CORNER ?= tt
RUN_DIR ?= build/lane
STANDINS ?= all
BITS ?= 508

.PHONY: help lane test behavioural-lane lane-dev channel frontend reset_release

# List the targets
help:
	@echo "make targets (CORNER=tt|ss_cold|ss_hot|ff_cold where a bench has corners):"
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z_-]+):.*## (.*)/  \1\t\2/' | expand -t 22

lane: ## transistor lane at one corner, through signoff sim
	signoff sim signoff/lane.toml lane --corner $(CORNER)

channel: ## optical-to-pad loss at 5 GHz
	signoff sim signoff/lane.toml channel --corner tt

frontend: ## front-end transimpedance and bandwidth at one corner
	signoff sim signoff/lane.toml frontend --corner $(CORNER)

reset_release: ## reset driver release time into its gate load
	signoff sim signoff/lane.toml reset_release --corner $(CORNER)

test: ## own tests (pytest)
	$(PYTHON) -m pytest

behavioural-lane: ## lane with every block behavioural (development)
	$(PYTHON) benches/lane.py --standins all --corner $(CORNER) --bits $(BITS) --dir $(RUN_DIR)/behavioural

lane-dev: ## lane with some blocks behavioural, e.g. STANDINS=deser4,dc_sense (development)
	$(PYTHON) benches/lane.py --standins $(STANDINS) --corner $(CORNER) --bits $(BITS) --dir $(RUN_DIR)/dev
