# lapwing-hold build and checks

PYTHON ?= python3
CONFIG ?= signoff/lapwing.toml
RECORDS ?= benches/records.toml
BENCH ?= sine
CORNER ?= tt
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS = ff_hot_low_vdd,ss_hot_fast_passives,ff_cold_slow_passives
CROSSING_BENCHES = switch_ron switch_stress ota_ac loop settle startup sine
OUT = build/records
JOBS ?= 2

.PHONY: all test gmid size predict sim signoff ron stress settle-seeds records layout layout-png
.PHONY: stress-probes stress-circuit thd-seeds crossings long-hold settle-ramp margins saturation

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

# Write the stress probes of the whole circuit from the settle bench
stress-probes:
	$(PYTHON) -m lapwing.post stress-probes benches/settle.sp > benches/stress_probes.spice

# Record the stress inside the whole circuit at the highest supply
stress-circuit:
	signoff sim $(RECORDS) stress_sine stress_settle --corner ff_cold -j $(JOBS) --out $(OUT)/stress-circuit

# Record the sine bench with seeded mismatch
thd-seeds:
	signoff sim $(CONFIG) sine --corner tt,ss_hot --samples 10 -j $(JOBS) --out $(OUT)/thd-seeds

# Record each block's shortest bench at the crossings of the ranges
crossings:
	signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(OUT)/crossings

# Record one long hold of 64 periods at the fast hot corner
long-hold:
	signoff sim $(RECORDS) long_hold --corner ff_hot -j 1 --out $(OUT)/long-hold

# Record settling with the input ramping at the sampling edge
settle-ramp:
	signoff sim $(RECORDS) settle_ramp --corner $(CORNERS) -j $(JOBS) --out $(OUT)/settle-ramp

# Record settling and the hold-start kick with seeded mismatch at every corner
settle-seeds:
	signoff sim $(CONFIG) settle --corner $(CORNERS) --samples 10 -j $(JOBS) --out $(OUT)/settle-seeds

# Run the recorded design-review checks
# Record the schematic's loop margins at every corner
margins:
	signoff sim $(CONFIG) loop --schematic --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(OUT)/margins

# Record each OTA device's saturation on the schematic
saturation:
	signoff sim $(RECORDS) saturation --schematic --corner $(CORNERS) -j $(JOBS) --out $(OUT)/saturation

records: margins saturation ron stress stress-circuit thd-seeds crossings long-hold settle-ramp settle-seeds
