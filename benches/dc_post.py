#!/usr/bin/env python3
# DC bitstream figures

import os
import sys

# Put the repository root on the path, because the script runs as a file from there
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dsm.measure import dc_figures  # noqa: E402
from dsm.waves import (  # noqa: E402
    WaveformError, environment_path, environment_value, read_wrdata)


def main():
    try:
        vdd = environment_value("SIGNOFF_VDD")
        dcin = environment_value("SIGNOFF_DCIN")
        path = os.path.join(environment_path("SIGNOFF_DIR"), "dc.txt")
        waves = read_wrdata(path, ["v(clk)", "v(dout)"])
        figures = dc_figures(waves["v(clk)"], waves["v(dout)"], vdd, dcin)
    except WaveformError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1

    print(f"mean = {figures['mean']:.9g}")
    print(f"error_pct = {figures['error_pct']:.9g}")
    print(f"ones = {figures['ones']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
