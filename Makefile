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
	@grep -E '^[a-z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z0-9_-]+):.*## (.*)/  \1\t\2/' | expand -t 22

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

.PHONY: logic reset lint training-trace

logic: ## cocotb logic bench around the lane model, through signoff sim
	signoff sim signoff/lane.toml logic --corner tt

reset: ## Icarus reset test of the logic, through signoff sim
	signoff sim signoff/lane.toml reset --corner tt

# The target shares its name with the flow/ folder, so it must be phony
.PHONY: flow
flow: ## logic through the OpenROAD flow to a routed layout, through signoff sim
	signoff sim signoff/lane.toml flow --corner tt

lint: ## Verilator lint and Yosys slang read of the RTL
	$(PYTHON) -m pytest tests/test_rtl.py

training-trace: ## draw doc/training_trace.png from the trace of the last make logic
	$(PYTHON) doc/plots/training_trace.py

.PHONY: model bathtub

model: ## link model from block benches at one corner, through signoff sim
	signoff sim signoff/lane.toml model --corner $(CORNER)

bathtub: ## draw doc/bathtub.png from the bathtub.csv of the last model runs
	$(PYTHON) doc/plots/bathtub.py

.PHONY: lane-eye channel-plot
channel-plot: ## draw doc/channel_loss.png from an .ac run of the channel deck at tt
	$(PYTHON) doc/plots/channel_loss.py

lane-eye: ## draw doc/lane_eye.png from the raw file of the last make lane at tt
	$(PYTHON) doc/plots/lane_eye.py

.PHONY: overload
overload: ## front end and slices at 200 uA average and 400 uApp, HBT self-heating on
	signoff sim signoff/lane.toml overload --corner $(CORNER)

.PHONY: offset
IAVG ?= 20e-6
SAMPLES ?= 8
offset: ## fixed-seed slice offsets, trimmed and untrimmed, e.g. CORNER=ss_hot IAVG=200e-6 SAMPLES=8
	signoff sim signoff/lane.toml offset -j 1 --corner $(CORNER) --at iavg=$(IAVG) --samples $(SAMPLES)

.PHONY: deser4
deser4: ## deserialiser words with the lane's shift clock and data edges, through signoff sim
	signoff sim signoff/lane.toml deser4 --corner $(CORNER)

.PHONY: lane-codes
lane-codes: ## model at the lane's skew and RTL calibration codes, no transistor lane (development)
	$(PYTHON) benches/lane_bench.py --codes-only --corner $(CORNER) --dir build/lanebench/$(CORNER)

.PHONY: crossed_corners
crossed_corners: ## front end, reset, DACs, back end, deserialiser and overload at the crossed corners (outside sign-off)
	$(PYTHON) benches/crossed_corners.py --dir build/crossed

.PHONY: array
array: ## integration gain of the four slices on the extracted ID array, through signoff sim
	signoff sim signoff/id_array.toml array --corner $(CORNER)

.PHONY: gds id-array-plot
gds: ## draw build/gds/id_array.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -n sg13g2 -zz -r layout/id_array.py

id-array-plot: ## draw doc/id_array_layout.png from build/gds/id_array.gds
	$(PYTHON) doc/plots/id_array_layout.py

.PHONY: start
start: ## operating points from scratch over lights and codes, and the reference deck, through signoff sim
	signoff sim signoff/lane.toml start --corner $(CORNER)
