#!/usr/bin/env python3
# Start-up figures

import os
import sys

# Put the repository root on the path, because the script runs as a file from there
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dsm.startup import settle_cycles, settled_level  # noqa: E402
from dsm.waves import (  # noqa: E402
    environment_path, environment_value, read_wrdata, report)

NODES = {"x1": ("v(xdsm.xb1)", "v(xdsm.e1)"), "x2": ("v(xdsm.xb2)", "v(xdsm.e2)")}


def startup_report():
    vdd = environment_value("SIGNOFF_VDD")
    path = os.path.join(environment_path("SIGNOFF_DIR"), "startup.txt")
    names = ["v(clk)", "v(vdd)", "v(xdsm.e1)", "v(xdsm.e2)", "v(xdsm.xb1)", "v(xdsm.xb2)", "cm_in1"]
    waves = read_wrdata(path, names)
    lines = []
    for label, (node, enable) in NODES.items():
        print(f"startup_post: settling of {label}", file=sys.stderr)
        cycles, settled = settle_cycles(waves[node], waves[enable], waves["v(clk)"], waves["v(vdd)"], vdd)
        lines += [(f"{label}_cycles", cycles), (f"{label}_settled_v", f"{settled:.6g}")]
    lines.append(("cycles", max(lines[0][1], lines[2][1])))

    # Log the input common mode without judging it, because at ss_cold its mid-enable value
    # follows the loop's state by about 24 mV from cycle to cycle
    level, spread_mv = settled_level(waves["cm_in1"], waves["v(xdsm.e1)"], vdd)
    lines += [("input_cm_settled_v", f"{level:.6g}"), ("input_cm_spread_mv", f"{spread_mv:.3g}")]
    return lines


if __name__ == "__main__":
    sys.exit(report("startup_post", startup_report))
