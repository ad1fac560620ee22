"""Sizing targets and fixed elements"""

# Settling target
# Slewing OUTPUT_SWING per side and the linear settling share TARGET_SETTLE at 27 C and at 125 C.
# Project goal on hold settling at every corner
SETTLING_GOAL = 25e-9
# Sizing row: the OTA's ngspice step may settle 20% later than this prediction
PREDICTION_ALLOWANCE = 0.20
TARGET_SETTLE = SETTLING_GOAL / (1 + PREDICTION_ALLOWANCE)

# Robustness
BAND = 5e-4
OVERSHOOT_SHARE = 0.7
SPREAD = 0.10
CAP_SPREAD = 0.10

# Margins of the differential hold loop, from the network's return ratio at the OTA's output
# pin, where the loop bench probes it
MIN_PHASE_MARGIN = 60.0
MIN_GAIN_MARGIN = 10.0
MARGIN_BAND = (1e3, 1e10)

# Hold noise at the output pins at 125 C, integrated over the noise bench's band at its 20 points
# a decade; the plan leaves 10% of the specification's 200 uVrms for the corners and for the
# flicker noise, which the estimate leaves out
NOISE_TEMP = 125
NOISE_PLAN = 180e-6
NOISE_BAND = (1e4, 1e10)
POINTS_PER_DECADE = 20
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Power at tt from the nominal supply
MAX_POWER = 4e-3
# Bias and switching: 3.566 mW at tt in the datasheet's sine run less the OTA's 1.31 mA
OTHER_CURRENT = 0.67e-3

# Hold network per side
SAMPLING_CAP = 1e-12
SUMMING_EXTRA = 0.1e-12
LOAD_CAP = 0.5e-12
LOAD_WIRE = 50e-15
COMPENSATION_CAP = 1.4e-12
PREDICTED_STEP = 0.1

# Allowances for switch junctions and wire on OTA nodes
CASCODE_NODE_EXTRA = 10e-15
FIRST_OUTPUT_EXTRA = 10e-15
PMOS_SOURCE_EXTRA = 5e-15
OUTPUT_EXTRA = 15e-15

# In hold each CMFB refresh capacitor sits beside its sense capacitor, from each output and each
# first-stage output to a control node that carries no differential signal. Each output has a
# 400 fF sense and a 200 fF refresh capacitor from both output networks, and each first-stage
# output 130 fF of each from its one network.
OUTPUT_CMFB_CAP = 1.2e-12
FIRST_CMFB_CAP = 260e-15

# Push-pull second stage. In hold each sink's gate follows its side's first-stage output through
# Cpush, divided against the gate's other capacitance: its output network's two 400 fF sense and
# two 200 fF refresh capacitors, and the sink's own gate.
PUSH_CAP = 400e-15
PUSH_GATE_CAP = 1.2e-12

# Bottom plate per side: met3 plate, wire, and the input, flip and zero switch junctions
BOTTOM_PLATE_CAP = 60e-15

# Bootstrapped flip and next-stage switches, W 12 L 0.15 at VGS 0.85 vdd with the source at
# 0.9 V (device operating point at tt); each sits in series with its capacitor
SWITCH_RESISTANCE = {27: 83.0, 125: 105.0}

# The NMOS cascode's source sits about 0.35 V above its body, so gmbs adds about 15% to the
# conductance looking into it (device operating point at tt); the tables are swept at VSB 0.
# The PMOS cascode's source sits about 0.35 V below vdd, where gmbs adds about 20%.
CASCODE_BODY_FACTOR = 0.15
PMOS_CASCODE_BODY_FACTOR = 0.20

# Supply, swing and gain
VDD_NOMINAL = 1.8
VDD_LOW = 1.62
INPUT_COMMON_MODE = 0.9
OUTPUT_COMMON_MODE = 0.9
OUTPUT_SWING = 0.25
HEADROOM = 0.05
MIN_GAIN_DB = 75.0
MIN_GAIN_HOT_DB = 66.0

# Headroom is checked at the low supply at each table temperature, design temperature first, and
# the loop at 27 C and 125 C
HEADROOM_TEMPS = (27, 125, -40)
LOOP_TEMPS = (27, 125)

# Layout grid
WIDTH_GRID = 0.05
MIN_WIDTH = 0.42
CURRENT_GRID = 5e-6

# Device kinds: model, lengths searched, gm/ID choices (None where the search grid sets it).
# The cascode sink pulls extra current from each cascode node to vss, so the NMOS cascode carries
# the pair's current and the sink's.
KINDS = {
    "input_pair": ("nfet_01v8_lvt", (0.35, 0.5), None),
    "tail": ("nfet_01v8", (1.0,), (14.0, 18.0)),
    "nmos_cascode": ("nfet_01v8_lvt", (0.35,), None),
    "cascode_sink": ("nfet_01v8_lvt", (1.0,), (4.0,)),
    "pmos_cascode": ("pfet_01v8", (0.5,), (14.0,)),
    "pmos_load": ("pfet_01v8", (0.5, 1.0), (4.0, 5.0, 6.0)),
    "second_stage": ("pfet_01v8_lvt", (0.35, 0.5, 1.0), None),
    "second_stage_load": ("nfet_01v8", (1.0,), (3.0, 4.0)),
}
COUNTS = {"input_pair": 2, "tail": 1, "nmos_cascode": 2, "cascode_sink": 2, "pmos_cascode": 2,
          "pmos_load": 2, "second_stage": 2, "second_stage_load": 2}
OPTIONAL_KINDS = ("cascode_sink",)
FIRST_KINDS = ("input_pair", "tail", "nmos_cascode", "cascode_sink", "pmos_cascode", "pmos_load")
SECOND_KINDS = ("second_stage", "second_stage_load")
