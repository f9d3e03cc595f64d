#!/usr/bin/env python3
# DC bitstream figures

import os
import sys

# Put the repository root on the path, because the script runs as a file from there
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dsm.measure import dc_figures  # noqa: E402
from dsm.waves import (  # noqa: E402
    environment_path, environment_value, read_wrdata, report)


def dc_report():
    vdd = environment_value("SIGNOFF_VDD")
    dcin = environment_value("SIGNOFF_DCIN")
    path = os.path.join(environment_path("SIGNOFF_DIR"), "dc.txt")
    waves = read_wrdata(path, ["v(clk)", "v(dout)"])
    figures = dc_figures(waves["v(clk)"], waves["v(dout)"], vdd, dcin)
    return [("mean", f"{figures['mean']:.9g}"), ("error_pct", f"{figures['error_pct']:.9g}"),
            ("ones", figures["ones"])]


if __name__ == "__main__":
    sys.exit(report("dc_post", dc_report))
