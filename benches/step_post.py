#!/usr/bin/env python3
# Integrator step figures

import argparse
import os
import sys

import numpy as np

# Put the repository root on the path, because the script runs as a file from there
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dsm.measure import (  # noqa: E402
    FINAL_LEAD, INPUT_LEAD, cm_drop_mv, differential, enable_pulses, fit_leak_and_gain,
    held_change_mv, logic_levels, overshoot_pct, release_rise_mv, settling_error_pct,
    start_transient_mv, stretched_pulses)
from dsm.waves import (  # noqa: E402
    WaveformError, crossings, environment_path, environment_value, read_wrdata, sample)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Measure integrator steps from a wrdata file.")
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--enable", required=True)
    parser.add_argument("--outp", required=True)
    parser.add_argument("--outn", required=True)
    parser.add_argument("--stretched", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--ratio", type=float)
    parser.add_argument("--inp")
    parser.add_argument("--inn")
    parser.add_argument("--d")
    parser.add_argument("--vref-env", action="store_true")
    parser.add_argument("--x2p")
    parser.add_argument("--x2n")
    parser.add_argument("--reset", help="reset, low while the outputs are held at VDD")
    parser.add_argument("--final-lead", type=float, default=FINAL_LEAD * 1e9,
                        help="ns before the enable ends where the transfer is read")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)

    # Reject incomplete option sets
    if arguments.stretched < 0 or arguments.skip < 0:
        parser.error("--stretched and --skip must not be negative")
    if not 0 < arguments.final_lead < 50:
        parser.error("--final-lead must lie between 0 and 50 ns")
    fit_options = [arguments.inp, arguments.inn, arguments.d, arguments.x2p, arguments.x2n]
    if arguments.ratio is None and (any(fit_options) or arguments.vref_env):
        parser.error("--inp, --inn, --d, --vref-env, --x2p and --x2n need --ratio")
    if arguments.ratio is not None and not (arguments.inp and arguments.inn):
        parser.error("--ratio needs --inp and --inn")
    if bool(arguments.d) != arguments.vref_env:
        parser.error("--d and --vref-env go together")
    if bool(arguments.x2p) != bool(arguments.x2n):
        parser.error("--x2p and --x2n go together")
    return arguments


def gain_fit_figures(arguments, waves, rises, falls, selected, vd_wave, vdd):
    vref = environment_value("SIGNOFF_VREF") if arguments.vref_env else 0.0

    # Read the transfer of every selected pulse
    pulses = np.nonzero(selected)[0]
    vo = sample(*vd_wave, falls[pulses] - arguments.final_lead * 1e-9)
    t_in, vin, _ = differential(waves[arguments.inp], waves[arguments.inn])
    dv = sample(t_in, vin, rises[pulses] - INPUT_LEAD)
    if arguments.d:
        dbit = logic_levels(sample(*waves[arguments.d], rises[pulses]), vdd, arguments.d)
        dv = dv - (2 * dbit.astype(float) - 1) * vref
    x2 = None
    if arguments.x2p:
        t_x2, vx2, _ = differential(waves[arguments.x2p], waves[arguments.x2n])
        x2 = sample(t_x2, vx2, rises[pulses] - INPUT_LEAD)

    # Chain only pulses whose predecessor is also selected
    chained = np.nonzero(np.diff(pulses) == 1)[0] + 1
    leak_p, gain, g_fit = fit_leak_and_gain(
        vo[chained - 1], vo[chained], arguments.ratio * dv[chained],
        None if x2 is None else x2[chained])
    figures = {"leak_p": leak_p, "gain": gain, "gain_error_pct": 100 * abs(1 - gain)}
    if g_fit is not None:
        figures["g_fit"] = g_fit
    return figures


def step_figures(arguments):
    vdd = environment_value("SIGNOFF_VDD")
    path = os.path.join(environment_path("SIGNOFF_DIR"), arguments.file)
    names = [arguments.enable, arguments.outp, arguments.outn]
    names += [name for name in (arguments.inp, arguments.inn, arguments.d,
                                arguments.x2p, arguments.x2n, arguments.reset) if name]
    waves = read_wrdata(path, names)

    # Find and classify the enable pulses
    rises, falls = enable_pulses(waves[arguments.enable], vdd)
    stretched, median_width = stretched_pulses(rises, falls, arguments.stretched)
    t, vd, cm = differential(waves[arguments.outp], waves[arguments.outn])
    vd_wave, cm_wave = (t, vd), (t, cm)
    lead = arguments.final_lead * 1e-9
    figures = {}

    # Measure the stretched steps
    if arguments.stretched:
        steps = np.nonzero(stretched)[0]
        figures["settling_pct"] = max(
            settling_error_pct(vd_wave, rises[n], falls[n], median_width, lead) for n in steps)
        figures["overshoot_pct"] = max(
            overshoot_pct(vd_wave, rises[n], falls[n], lead) for n in steps)

    # Measure common mode over normal pulses
    selected = ~stretched & (np.arange(len(rises)) >= arguments.skip)
    if not np.any(selected):
        raise WaveformError(
            f"no normal enable pulse after the first {arguments.skip} "
            f"({len(rises)} pulses in the record)")
    figures["cm_drop_mv"] = max(
        cm_drop_mv(cm_wave, rises[n], falls[n], lead) for n in np.nonzero(selected)[0])

    # Measure the start of every normal pulse
    figures["start_transient_mv"] = max(
        start_transient_mv(vd_wave, cm_wave, rises[n]) for n in np.nonzero(selected)[0])

    # Measure the held output from each enable end to the next reset
    if arguments.reset:
        reset_t, reset_v = waves[arguments.reset]
        resets = crossings(reset_t, reset_v, vdd / 2, "fall")
        changes = []
        for n in np.nonzero(np.arange(len(rises)) >= arguments.skip)[0]:
            later = resets[resets > falls[n]]
            if len(later):
                changes.append(held_change_mv(vd_wave, falls[n], float(later[0])))
        if not changes:
            raise WaveformError(f"no reset of {arguments.reset} after an enable end")
        figures["held_change_mv"] = max(changes)

    # Measure the release of every pulse
    figures["release_rise_mv"] = max(
        release_rise_mv(waves[arguments.outp], waves[arguments.outn], rise, vdd)
        for rise in rises)

    if arguments.ratio is not None:
        figures.update(gain_fit_figures(arguments, waves, rises, falls, selected, vd_wave, vdd))
    return figures


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = step_figures(arguments)
    except WaveformError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is measured
    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
