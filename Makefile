# lapwing-hold build and checks

PYTHON ?= python3
CONFIG ?= signoff/lapwing.toml
BENCH ?= sine
CORNER ?= tt

.PHONY: all test gmid size predict sim signoff ron stress settle-seeds records layout layout-png

all: test

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Sweep the gm/ID tables
gmid:
	$(PYTHON) -m lapwing.gmid

# Size the OTA from the tables
size:
	$(PYTHON) -m lapwing.sizing

# Predict the settling of the OTA as built
predict:
	$(PYTHON) -m lapwing.sizing --as-built lapwing/as_built.json --output lapwing/ota_prediction.json

# Draw the OTA core into build/gds
layout:
	$(PYTHON) layout/ota_core.py

# Picture the OTA core's layout in doc
layout-png: layout
	klayout -zz -r layout/render_png.py

# Run one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run every configuration as CI does
signoff:
	signoff run $(CONFIG)

# Record the switch on-resistance at the two cold corners
ron:
	signoff sim $(CONFIG) switch_ron --corner ss_cold
	signoff sim $(CONFIG) switch_ron --corner ff_cold

# Record the switch stress at the highest supply
stress:
	signoff sim $(CONFIG) switch_stress --corner ff_cold

# Record settling with seeded mismatch at the slow hot corner
settle-seeds:
	signoff sim $(CONFIG) settle --corner ss_hot --samples 10

# Run the recorded design-review checks
records: ron stress settle-seeds
