"""OTA pole-positioning sizing"""

from lapwing.sizing.hold import evaluate, hold_loop, hold_network, meets_targets
from lapwing.sizing.noise import sampled_noise
from lapwing.sizing.record import (AS_BUILT_PATH, OUTPUT_PATH, PREDICTION_PATH, predict_as_built,
                                   read_devices, summary)
from lapwing.sizing.search import design
from lapwing.sizing.settling import settling_time, standard_denominator, step_response
from lapwing.sizing.targets import BAND, ZERO_CELSIUS

__all__ = ["AS_BUILT_PATH", "BAND", "OUTPUT_PATH", "PREDICTION_PATH", "ZERO_CELSIUS", "design",
           "evaluate", "hold_loop", "hold_network", "meets_targets", "predict_as_built",
           "read_devices", "sampled_noise", "settling_time", "standard_denominator",
           "step_response", "summary"]
