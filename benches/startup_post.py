#!/usr/bin/env python3
# Start-up figures

import os
import sys

# Put the repository root on the path, because the script runs as a file from there
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dsm.startup import settle_cycles  # noqa: E402
from dsm.waves import (  # noqa: E402
    WaveformError, environment_path, environment_value, read_wrdata)

NODES = {"x1": ("v(xdsm.xb1)", "v(xdsm.e1)"), "x2": ("v(xdsm.xb2)", "v(xdsm.e2)"), "input_cm": ("cm_in1", "v(xdsm.e1)")}


def main():
    try:
        vdd = environment_value("SIGNOFF_VDD")
        path = os.path.join(environment_path("SIGNOFF_DIR"), "startup.txt")
        names = ["v(clk)", "v(vdd)", "v(xdsm.e1)", "v(xdsm.e2)", "v(xdsm.xb1)", "v(xdsm.xb2)", "cm_in1"]
        waves = read_wrdata(path, names)
        figures = {}
        for label, (node, enable) in NODES.items():
            print(f"startup_post: settling of {label}", file=sys.stderr)
            figures[label] = settle_cycles(waves[node], waves[enable], waves["v(clk)"], waves["v(vdd)"], vdd)
    except WaveformError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    for label, (cycles, settled) in figures.items():
        print(f"{label}_cycles = {cycles}")
        print(f"{label}_settled_v = {settled:.6g}")
    print(f"cycles = {max(figures['x1'][0], figures['x2'][0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
