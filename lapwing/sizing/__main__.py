"""Sizing command line"""

import argparse
import json
import sys
from pathlib import Path

from lapwing.sizing.record import GENERATED_BY, OUTPUT_PATH, predict_as_built, summary
from lapwing.sizing.search import design


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA by pole positioning")
    parser.add_argument("--as-built", metavar="JSON",
                        help="predict settling for as-built sizes instead of sizing")
    parser.add_argument("--output", metavar="JSON", help="where to write the result")
    arguments = parser.parse_args(argv)

    if arguments.as_built:
        data = predict_as_built(arguments.as_built)
        data["generated_by"] = GENERATED_BY + " --as-built"
        if arguments.output:
            Path(arguments.output).write_text(json.dumps(data, indent=2) + "\n")
        for name in ("cc_split", "predicted_settle_ns", "alpha", "zeta", "omega_n", "gain_db",
                     "gain_db_125c", "predicted_settle_ns_125c", "crossover_hz",
                     "phase_margin_deg", "gain_margin_db", "gain_margin_db_125c",
                     "noise_uvrms_125c"):
            print(f"{name} = {data[name]:.6g}")
        return 0

    devices, capacitors, result, peak = design()
    data = summary(devices, result, capacitors, worst_peak=peak)
    output = Path(arguments.output) if arguments.output else OUTPUT_PATH
    output.write_text(json.dumps(data, indent=2) + "\n")
    print(f"sizing: wrote {output}, predicted settling {data['predicted_settle_ns']:.2f} ns, "
          f"gain margin {data['gain_margin_db']:.1f} dB, noise {data['noise_uvrms_125c']:.0f} "
          f"uVrms at 125 C, OTA current {1e6 * data['ota_current']:.0f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
