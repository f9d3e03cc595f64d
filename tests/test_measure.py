# Measurement and post-processor tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dsm.measure import (
    cycle_bits, dc_figures, enable_pulses, fit_leak_and_gain, held_change_mv, overshoot_pct,
    settling_error_pct, start_transient_mv, triangular_weights)
from dsm.waves import WaveformError, crossings, read_wrdata, sample, window_max

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2
NS = 1e-9
EDGE = 0.1 * NS
PERIOD = 325.52 * NS


# Test file writers

def write_wrdata(path, t, vectors):
    header = "".join(f" {'time':<15} {name:<15}" for name in vectors)
    columns = []
    for values in vectors.values():
        columns += [t, values]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, table, fmt="%.12e", delimiter="  ")
    return path


def grid(stop, step, knots):
    t = np.union1d(np.arange(0.0, stop, step), knots)
    t = t[(t >= 0) & (t <= stop)]
    return t[np.concatenate([[True], np.diff(t) > 1e-15])]


def pulse_knots(rises, falls, low=0.0, high=VDD):
    knot_t, knot_v = [0.0], [low]
    for rise, fall in zip(rises, falls):
        knot_t += [rise - EDGE, rise + EDGE, fall - EDGE, fall + EDGE]
        knot_v += [low, high, high, low]
    return np.array(knot_t), np.array(knot_v)


def pulse_train(widths, period=325 * NS, first_rise=100 * NS, gap=175 * NS):
    rises, falls, rise = [], [], first_rise
    for width in widths:
        rises.append(rise)
        falls.append(rise + width)
        rise += max(period, width + gap)
    return np.array(rises), np.array(falls), rise


def run_script(script, arguments=(), env=None, directory=None):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    environment.update(env or {})
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr, sep="")
    return result


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_failed(result, reason):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr


# Reading

def test_reads_ngspice_pairs():
    waves = read_wrdata(CASES / "ngspice_pairs.txt",
                        ["v(clk)", "V(DOUT)", "v(x_integrator1.output_node)"])
    t, clk = waves["v(clk)"]
    assert len(t) == 100 and t[-1] == pytest.approx(40 * NS)
    assert crossings(t, clk, VDD / 2, "rise") == pytest.approx([5.5 * NS, 25.5 * NS])
    assert crossings(t, clk, VDD / 2, "fall") == pytest.approx([15.5 * NS, 35.5 * NS])
    assert waves["V(DOUT)"][1][0] == pytest.approx(1.2)


def test_reads_ngspice_single_scale():
    pairs = read_wrdata(CASES / "ngspice_pairs.txt", ["v(dout)"])
    single = read_wrdata(CASES / "ngspice_single.txt", ["dout"])
    assert np.array_equal(pairs["v(dout)"][0], single["dout"][0])
    assert np.array_equal(pairs["v(dout)"][1], single["dout"][1])


def test_read_rejects_missing_vector():
    with pytest.raises(WaveformError, match="no vector v\\(dx\\)"):
        read_wrdata(CASES / "ngspice_pairs.txt", ["v(clk)", "v(dx)"])


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(clk)"])


def test_read_rejects_garbled_line(tmp_path):
    lines = (CASES / "ngspice_pairs.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=":41: unparsable"):
        read_wrdata(tmp_path / "garbled.txt", ["v(clk)"])


def test_read_rejects_partial_last_row(tmp_path):
    text = (CASES / "ngspice_pairs.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-30])
    with pytest.raises(WaveformError, match="columns where the header has 6"):
        read_wrdata(tmp_path / "cut.txt", ["v(clk)"])


def test_read_rejects_time_going_back(tmp_path):
    lines = (CASES / "ngspice_pairs.txt").read_text().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    (tmp_path / "swapped.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="time does not increase"):
        read_wrdata(tmp_path / "swapped.txt", ["v(clk)"])


def test_read_rejects_file_without_names(tmp_path):
    lines = (CASES / "ngspice_pairs.txt").read_text().splitlines()
    (tmp_path / "bare.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(tmp_path / "bare.txt", ["v(clk)"])


# Crossings and sampling

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.4, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.625])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.375])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.5])


def test_sample_and_window():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 1.0])
    assert sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 1.5])
    assert window_max(t, v, 0.25, 0.75) == pytest.approx(1.5)
    assert window_max(t, v, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(WaveformError, match="truncated"):
        sample(t, v, [2.5])


# Weighted mean

def clock_record(bits, edges):
    rises = 100 * NS + PERIOD * np.arange(edges)
    clk_t, clk_v = pulse_knots(rises, rises + PERIOD / 2)
    dout_t, dout_v = [0.0], [0.0]
    for cycle, edge in enumerate(rises, start=1):
        level = VDD if bits[cycle - 1] > 0 else 0.0
        dout_t += [edge + 20 * NS, edge + 21 * NS]
        dout_v += [dout_v[-1], level]
    stop = rises[-1] + PERIOD
    t = grid(stop, 5 * NS, np.concatenate([clk_t, dout_t]))
    return t, np.interp(t, clk_t, clk_v), np.interp(t, dout_t, dout_v)


def write_dc(directory, bits, edges=170):
    t, clk, dout = clock_record(bits, edges)
    return write_wrdata(directory / "dc.txt", t, {"v(clk)": clk, "v(dout)": dout})


def test_triangular_weights():
    weights = triangular_weights(128) * 4160
    assert weights.sum() == pytest.approx(4160)
    assert weights[[0, 1, 63, 64, 126, 127]] == pytest.approx([1, 2, 64, 64, 2, 1])


@pytest.mark.parametrize("cycle, expected", [
    (32, -1.0), (33, -1 + 2 / 4160), (96, -1 + 128 / 4160), (97, -1 + 128 / 4160),
    (160, -1 + 2 / 4160), (161, -1.0)])
def test_single_one_lands_on_its_weight(cycle, expected):
    bits = -np.ones(170)
    bits[cycle - 1] = 1
    t, clk, dout = clock_record(bits, 170)
    figures = dc_figures((t, clk), (t, dout), VDD, 0.0)
    assert figures["mean"] == pytest.approx(expected, abs=1e-12)
    assert figures["ones"] == (1 if 33 <= cycle <= 160 else 0)


def test_dc_post_pattern_and_inverse(tmp_path):
    pattern = np.resize([1, 1, -1, 1], 170)
    write_dc(tmp_path, pattern)
    figures = figures_of(run_script("dc_post.py", directory=tmp_path, env={
        "SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "0.25", "SIGNOFF_VREF": "0.5",
        "SIGNOFF_CORNER": "tt"}))
    assert figures == pytest.approx({"mean": 0.5, "error_pct": 25.0, "ones": 96}, abs=1e-9)

    write_dc(tmp_path, -pattern)
    figures = figures_of(run_script("dc_post.py", directory=tmp_path, env={
        "SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "-0.5", "SIGNOFF_CORNER": "tt"}))
    assert figures == pytest.approx({"mean": -0.5, "error_pct": 0.0, "ones": 32}, abs=1e-9)


def test_dc_post_needs_161_edges(tmp_path):
    pattern = np.resize([1, 1, -1, 1], 170)
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "0.5"}
    write_dc(tmp_path, pattern, edges=161)
    assert figures_of(run_script("dc_post.py", directory=tmp_path, env=env))["mean"] == \
        pytest.approx(0.5)
    write_dc(tmp_path, pattern, edges=160)
    assert_failed(run_script("dc_post.py", directory=tmp_path, env=env), "short bit record")


def test_dc_post_rejects_undecidable_bit(tmp_path):
    bits = np.resize([1, 1, -1, 1], 170)
    t, clk, dout = clock_record(bits, 170)
    edge = 100 * NS + PERIOD * 100
    dout = np.where(np.abs(t - edge) < 30 * NS, VDD / 2, dout)
    write_wrdata(tmp_path / "dc.txt", t, {"v(clk)": clk, "v(dout)": dout})
    result = run_script("dc_post.py", directory=tmp_path,
                        env={"SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "0.5"})
    assert_failed(result, "too close to VDD/2")


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_DCIN", "SIGNOFF_DIR"])
def test_dc_post_rejects_missing_environment(tmp_path, missing):
    write_dc(tmp_path, np.resize([1, 1, -1, 1], 170))
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "0.5", "SIGNOFF_DIR": str(tmp_path)}
    del env[missing]
    assert_failed(run_script("dc_post.py", env=env), missing)


def test_dc_post_rejects_bad_files(tmp_path):
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_DCIN": "0.5"}
    assert_failed(run_script("dc_post.py", directory=tmp_path, env=env), "cannot read")

    t, clk, dout = clock_record(np.ones(170), 170)
    write_wrdata(tmp_path / "dc.txt", t, {"v(clk)": clk, "v(dx)": dout})
    assert_failed(run_script("dc_post.py", directory=tmp_path, env=env), "no vector v(dout)")

    write_dc(tmp_path, np.ones(170))
    lines = (tmp_path / "dc.txt").read_text().splitlines()
    lines[500] = lines[500][:20] + "#" + lines[500][21:]
    (tmp_path / "dc.txt").write_text("\n".join(lines) + "\n")
    assert_failed(run_script("dc_post.py", directory=tmp_path, env=env), "unparsable")


# Step records

def exponential_steps(t, rises, falls, targets, taus, start=0.0):
    vd = np.full_like(t, start)
    level, starts = start, []
    for rise, fall, target, tau in zip(rises, falls, targets, taus):
        starts.append(level)
        during = (t >= rise) & (t <= fall)
        vd[during] = target + (level - target) * np.exp(-(t[during] - rise) / tau)
        level = target + (level - target) * math.exp(-(fall - rise) / tau)
        vd[t > fall] = level
    return vd, starts


def damped_steps(t, rises, falls, targets, zetas, start=0.0, omega=2 * math.pi * 20e6):
    vd = np.full_like(t, start)
    level = start
    for rise, fall, target, zeta in zip(rises, falls, targets, zetas):
        during = (t >= rise) & (t <= fall)
        x = t[during] - rise
        damped = omega * math.sqrt(1 - zeta ** 2)
        shape = np.exp(-zeta * omega * x) * (
            np.cos(damped * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * x))
        vd[during] = target + (level - target) * shape
        level = float(vd[during][-1])
        vd[t > fall] = level
    return vd


def write_step(path, t, rises, falls, vd, cm=None, extra=None):
    enable_t, enable_v = pulse_knots(rises, falls)
    cm = np.full_like(t, 0.6) if cm is None else cm
    vectors = {"v(e1)": np.interp(t, enable_t, enable_v),
               "v(op)": cm + vd / 2, "v(on)": cm - vd / 2}
    vectors.update(extra or {})
    return write_wrdata(path, t, vectors)


def step_arguments(stretched, skip, *more):
    return ["step.txt", "--enable", "v(e1)", "--outp", "v(op)", "--outn", "v(on)",
            "--stretched", str(stretched), "--skip", str(skip), *more]


def run_step(directory, arguments, env=None):
    return run_script("step_post.py", arguments, directory=directory,
                      env={"SIGNOFF_VDD": "1.2", **(env or {})})


def settling_expected(tau, width=110 * NS, stretched=400 * NS):
    normal = math.exp(-(width - 0.5 * NS) / tau)
    final = math.exp(-(stretched - 0.5 * NS) / tau)
    return 100 * (normal - final) / (1 - final)


def settling_record(taus_of_stretched):
    widths = [110 * NS, 110 * NS, 400 * NS, 110 * NS, 400 * NS, 110 * NS]
    rises, falls, stop = pulse_train(widths)
    taus = [5 * NS, 5 * NS, taus_of_stretched[0], 5 * NS, taus_of_stretched[1], 5 * NS]
    targets = [0.2, -0.2, 0.3, 0.1, -0.25, 0.2]
    enable_t, _ = pulse_knots(rises, falls)

    # Kick the output against the step just before the fall, after the final value is taken
    kick_t = np.concatenate([[fall - 0.4 * NS, fall - 0.3 * NS, fall + 3 * NS, fall + 3.1 * NS]
                             for fall in falls])
    t = grid(stop, 0.2 * NS, np.concatenate([enable_t, kick_t]))
    vd, starts = exponential_steps(t, rises, falls, targets, taus)
    kick_v = np.concatenate([np.array([0.0, -0.05, -0.05, 0.0]) * np.sign(target - start)
                             for target, start in zip(targets, starts)])
    return t, rises, falls, vd + np.interp(t, kick_t, kick_v)


@pytest.mark.parametrize("taus", [(11 * NS, 16 * NS), (16 * NS, 11 * NS)])
def test_settling_takes_worst_stretched_pulse(tmp_path, taus):
    t, rises, falls, vd = settling_record(taus)
    errors = [settling_error_pct((t, vd), rises[n], falls[n], 110 * NS) for n in (2, 4)]
    assert errors == pytest.approx([settling_expected(tau) for tau in taus], rel=1e-3)

    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    figures = figures_of(run_step(tmp_path, step_arguments(2, 0)))
    assert figures["settling_pct"] == pytest.approx(settling_expected(16 * NS), rel=1e-3)
    assert figures["settling_pct"] == pytest.approx(0.1066, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_final_lead_reads_before_the_end_kick(tmp_path):
    # A 5 mV kick in the last 4 ns of every pulse, as the switches that open before the enable
    # ends give, is read by the default lead and not by a 7 ns lead
    widths = [110 * NS, 110 * NS, 400 * NS, 110 * NS, 400 * NS, 110 * NS]
    rises, falls, stop = pulse_train(widths)
    enable_t, _ = pulse_knots(rises, falls)
    kick_t = np.concatenate([[fall - 4.2 * NS, fall - 4 * NS, fall + 1 * NS, fall + 1.2 * NS]
                             for fall in falls])
    t = grid(stop, 0.2 * NS, np.concatenate([enable_t, kick_t]))
    targets = [0.2, -0.2, 0.3, 0.1, -0.25, 0.2]
    vd, starts = exponential_steps(t, rises, falls, targets, [5 * NS, 5 * NS, 11 * NS, 5 * NS, 16 * NS, 5 * NS])
    kick_v = np.concatenate([np.array([0.0, -0.005, -0.005, 0.0]) * np.sign(target - start)
                             for target, start in zip(targets, starts)])
    vd = vd + np.interp(t, kick_t, kick_v)
    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    late = figures_of(run_step(tmp_path, step_arguments(2, 0, "--final-lead", "7")))
    assert late["settling_pct"] == pytest.approx(
        settling_expected(16 * NS, width=103.5 * NS, stretched=393.5 * NS), rel=2e-3)
    early = figures_of(run_step(tmp_path, step_arguments(2, 0)))
    assert early["settling_pct"] > 5 * late["settling_pct"]
    assert_failed(run_step(tmp_path, step_arguments(2, 0, "--final-lead", "0")), "final-lead")


def test_settling_rejects_truncated_record(tmp_path):
    t, rises, falls, vd = settling_record((11 * NS, 16 * NS))
    keep = t < falls[-1] - 20 * NS
    write_step(tmp_path / "step.txt", t[keep], rises, falls, vd[keep])
    assert_failed(run_step(tmp_path, step_arguments(2, 0)), "truncated waveform")


def test_settling_rejects_wrong_stretched_count(tmp_path):
    t, rises, falls, vd = settling_record((11 * NS, 16 * NS))
    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    assert_failed(run_step(tmp_path, step_arguments(1, 0)), "2 stretched enable pulses")


def test_settling_rejects_flat_stretched_pulse(tmp_path):
    t, rises, falls, vd = settling_record((11 * NS, 16 * NS))
    vd = np.where((t > falls[1]) & (t < rises[3]), vd[np.searchsorted(t, falls[1])], vd)
    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    assert_failed(run_step(tmp_path, step_arguments(2, 0)), "no measurable step")


def overshoot_expected(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zetas", [(0.3, 0.5), (0.5, 0.3)])
def test_overshoot_takes_worst_stretched_pulse(tmp_path, zetas):
    widths = [110 * NS, 400 * NS, 110 * NS, 400 * NS, 110 * NS]
    rises, falls, stop = pulse_train(widths)
    enable_t, _ = pulse_knots(rises, falls)
    t = grid(stop, 0.2 * NS, enable_t)
    vd = damped_steps(t, rises, falls, [0.1, 0.4, 0.2, -0.3, 0.0],
                      [0.9, zetas[0], 0.9, zetas[1], 0.9])
    for n, zeta in zip((1, 3), zetas):
        assert overshoot_pct((t, vd), rises[n], falls[n]) == \
            pytest.approx(overshoot_expected(zeta), rel=2e-3)

    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    figures = figures_of(run_step(tmp_path, step_arguments(2, 0)))
    assert figures["overshoot_pct"] == pytest.approx(37.23, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_expected(0.3), rel=2e-3)


# Common mode and release

def cm_record(drops, widths, bumps=()):
    rises, falls, stop = pulse_train(widths)
    knot_t, knot_v = [0.0], [0.6]
    for rise, fall, drop in zip(rises, falls, drops):
        knot_t += [rise, fall - 0.5 * NS, fall + 10 * NS]
        knot_v += [0.6, 0.6 - drop, 0.6]
    enable_t, _ = pulse_knots(rises, falls)
    bump_t = [when + offset for when, _ in bumps for offset in (-NS, 0.0, NS)]
    t = grid(stop, 1 * NS, np.concatenate([enable_t, knot_t, bump_t]))
    cm = np.interp(t, knot_t, knot_v)
    for when, peak in bumps:
        cm += np.interp(t, [when - NS, when, when + NS], [0.0, peak - 0.6, 0.0])
    targets = np.resize([0.2, -0.2], len(widths))
    vd, _ = exponential_steps(t, rises, falls, targets, [5 * NS] * len(widths))
    return t, rises, falls, vd, cm


@pytest.mark.parametrize("drops", [(0.020, 0.035, -0.010), (0.035, -0.010, 0.020)])
def test_cm_drop_takes_worst_normal_pulse(tmp_path, drops):
    widths = [150 * NS] * 3 + [400 * NS] + [150 * NS] * 3
    all_drops = [0.150, 0.150, drops[0], 0.200, drops[1], drops[2], 0.0]
    t, rises, falls, vd, cm = cm_record(all_drops, widths)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, cm)
    figures = figures_of(run_step(tmp_path, step_arguments(1, 2, "--prefix", "x1_")))
    assert figures["x1_cm_drop_mv"] == pytest.approx(35.0, abs=1e-6)
    assert set(figures) == {"x1_settling_pct", "x1_overshoot_pct", "x1_cm_drop_mv",
                            "x1_start_transient_mv", "x1_release_rise_mv"}


def test_cm_drop_ignores_release_spike(tmp_path):
    widths = [150 * NS] * 4
    rises, _, _ = pulse_train(widths)
    bumps = [(rises[index], 0.63) for index in range(4)]
    t, rises, falls, vd, cm = cm_record([0.010, 0.025, 0.015, 0.0], widths, bumps)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, cm)
    figures = figures_of(run_step(tmp_path, step_arguments(0, 1)))
    assert figures["cm_drop_mv"] == pytest.approx(25.0, abs=1e-6)


def start_record(early_drops, early_steps):
    widths = [150 * NS] * len(early_drops)
    rises, falls, stop = pulse_train(widths)
    enable_t, _ = pulse_knots(rises, falls)
    cm_t, cm_v, vd_t, vd_v = [0.0], [0.6], [0.0], [0.0]
    level = 0.0
    for rise, fall, drop, step in zip(rises, falls, early_drops, early_steps):
        cm_t += [rise, rise + 10 * NS, fall, fall + 5 * NS]
        cm_v += [0.6, 0.6 - drop, 0.6 - drop - 0.02, 0.6]
        vd_t += [rise, rise + 10 * NS]
        vd_v += [level, level + step]
        level += step
    t = grid(stop, 0.5 * NS, np.concatenate([enable_t, cm_t, vd_t]))
    return t, rises, falls, np.interp(t, vd_t, vd_v), np.interp(t, cm_t, cm_v)


@pytest.mark.parametrize("reverse", [False, True])
def test_start_transient_takes_worst_pulse(tmp_path, reverse):
    # 12 mV of early drop with a 14 mV rebuild leaves 5 mV, 9 mV with a -2 mV step leaves 8 mV
    pairs = [(0.012, 0.014), (0.009, -0.002), (0.004, 0.0)]
    if reverse:
        pairs = pairs[::-1]
    drops, steps = zip(*([(0.030, 0.0)] + pairs))
    t, rises, falls, vd, cm = start_record(drops, steps)
    first = 3 if reverse else 1
    assert start_transient_mv((t, vd), (t, cm), rises[first]) == pytest.approx(5.0, abs=1e-6)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, cm)
    figures = figures_of(run_step(tmp_path, step_arguments(0, 1)))
    assert figures["start_transient_mv"] == pytest.approx(8.0, abs=1e-6)


def held_record(kicks):
    widths = [150 * NS] * len(kicks)
    rises, falls, stop = pulse_train(widths)
    enable_t, _ = pulse_knots(rises, falls)
    vd_t, vd_v, reset_t, reset_v = [0.0], [0.01], [0.0], [1.2]
    for rise, fall, kick in zip(rises, falls, kicks):
        vd_t += [fall + 2 * NS, fall + 3 * NS, fall + 20 * NS, fall + 21 * NS]
        vd_v += [0.01, 0.01 + kick, 0.01 + kick, 0.01]
        reset_t += [rise - 30 * NS, rise - 29 * NS, rise - 5 * NS, rise - 4 * NS]
        reset_v += [1.2, 0.0, 0.0, 1.2]
    t = grid(stop, 0.5 * NS, np.concatenate([enable_t, vd_t, reset_t]))
    reset = np.interp(t, reset_t, reset_v)
    return t, rises, falls, np.interp(t, vd_t, vd_v), reset


@pytest.mark.parametrize("kicks", [(0.002, -0.004, 0.001, 0.0), (0.0, 0.001, -0.004, 0.002)])
def test_held_change_takes_worst_hold(tmp_path, kicks):
    t, rises, falls, vd, reset = held_record(kicks)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, extra={"v(rst)": reset})
    figures = figures_of(run_step(tmp_path, step_arguments(0, 0, "--reset", "v(rst)")))
    assert figures["held_change_mv"] == pytest.approx(4.0, abs=1e-6)


def test_held_change_needs_its_reset(tmp_path):
    t, rises, falls, vd, reset = held_record((0.002, 0.001, 0.0, 0.0))
    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    assert_failed(run_step(tmp_path, step_arguments(0, 0, "--reset", "v(rst)")), "v(rst)")
    write_step(tmp_path / "step.txt", t, rises, falls, vd, extra={"v(rst)": np.full_like(t, 1.2)})
    assert_failed(run_step(tmp_path, step_arguments(0, 0, "--reset", "v(rst)")), "no reset")
    with pytest.raises(WaveformError, match="does not follow"):
        held_change_mv((t, vd), falls[1], falls[1] - NS)


@pytest.mark.parametrize("sign, highest", [(1, 0), (-1, 1), (1, 5)])
def test_release_rise_window(tmp_path, sign, highest):
    widths = [150 * NS] * 6
    rises, _, _ = pulse_train(widths)
    bumps = [(rises[highest] + 5 * NS, 1.23), (rises[3] + 25 * NS, 1.30),
             (rises[4] - 3 * NS, 1.28), (rises[5] + 19 * NS, 1.21)]
    t, rises, falls, vd, cm = cm_record([0.0] * 6, widths, bumps)
    vd = np.full_like(t, sign * 0.1)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, cm)
    figures = figures_of(run_step(tmp_path, step_arguments(0, 1)))
    assert figures["release_rise_mv"] == pytest.approx(80.0, abs=1e-6)
    assert "settling_pct" not in figures


# Leak and gain fit

def integrator_sequence(count, leak, gain, ratio, g, seed=7, reverse=False):
    generator = np.random.default_rng(seed)
    vin = generator.uniform(-0.3, 0.3, count)
    dbit = generator.integers(0, 2, count)
    x2 = generator.uniform(-0.4, 0.4, count)
    if reverse:
        vin, dbit, x2 = vin[::-1], dbit[::-1], x2[::-1]
    vo = np.zeros(count)
    previous = 0.0
    for n in range(count):
        dv = vin[n] - (2 * dbit[n] - 1) * 0.5
        vo[n] = leak * previous + gain * ratio * dv - g * x2[n]
        previous = vo[n]
    return vin, dbit, x2, vo


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gain", [0.975, -0.975])
def test_fit_recovers_leak_gain_and_g(reverse, gain):
    vin, dbit, x2, vo = integrator_sequence(40, 0.998, gain, 0.5, 0.3, reverse=reverse)
    dv = vin - (2 * dbit - 1) * 0.5
    leak_p, fitted_gain, g_fit = fit_leak_and_gain(vo[:-1], vo[1:], 0.5 * dv[1:], x2[1:])
    assert (leak_p, fitted_gain, g_fit) == pytest.approx((0.998, gain, 0.3), abs=1e-4)

    leak_p, fitted_gain, g_fit = fit_leak_and_gain(vo[:-1], vo[1:], 0.5 * dv[1:])
    assert g_fit is None


def test_fit_rejects_too_few_equations_and_rank():
    with pytest.raises(WaveformError, match="3 equations for 3 unknowns"):
        fit_leak_and_gain(np.ones(3), np.ones(3), np.arange(3.0), np.arange(3.0))
    with pytest.raises(WaveformError, match="rank"):
        fit_leak_and_gain(np.arange(6.0), np.ones(6), np.arange(6.0), np.zeros(6))


def gain_record(reverse=False, count=40, stretched_at=20, g=0.3):
    vin, dbit, x2, vo = integrator_sequence(count, 0.998, 0.975, 0.5, g, reverse=reverse)
    widths = [150 * NS] * count
    widths[stretched_at] = 300 * NS
    rises, falls, stop = pulse_train(widths)

    # Hold each value only around the instant it is measured
    out_t, out_v = [0.0], [0.0]
    in_t, in_v, x2_v = [0.0], [0.0], [0.0]
    d_t, d_v = [0.0], [0.0]
    for n, (rise, fall) in enumerate(zip(rises, falls)):
        out_t += [rise, rise + 10 * NS, fall - 0.4 * NS, fall]
        out_v += [out_v[-1], vo[n], vo[n], -vo[n]]
        in_t += [rise - 170 * NS, rise - 165 * NS, rise - 40 * NS, rise - 35 * NS]
        in_v += [in_v[-1], vin[n], vin[n], 0.1 - vin[n]]
        x2_v += [x2_v[-1], x2[n], x2[n], 0.05 - x2[n]]
        d_t += [rise - 120 * NS, rise - 119 * NS, rise - 20 * NS, rise - 19 * NS]
        d_v += [d_v[-1], VDD * (1 - dbit[n]), VDD * (1 - dbit[n]), VDD * dbit[n]]
    enable_t, _ = pulse_knots(rises, falls)
    t = grid(stop, 1 * NS, np.concatenate([enable_t, out_t, in_t, d_t]))
    vd = np.interp(t, out_t, out_v)
    vin_t = np.interp(t, in_t, in_v)
    x2_t = np.interp(t, in_t, x2_v)
    extra = {"v(ip)": 0.6 + vin_t / 2, "v(in)": 0.6 - vin_t / 2,
             "v(d)": np.interp(t, d_t, d_v),
             "v(x2p)": 0.6 + x2_t / 2, "v(x2n)": 0.6 - x2_t / 2}
    return t, rises, falls, vd, extra


GAIN_OPTIONS = ["--ratio", "0.5", "--inp", "v(ip)", "--inn", "v(in)", "--d", "v(d)",
                "--vref-env", "--x2p", "v(x2p)", "--x2n", "v(x2n)"]


@pytest.mark.parametrize("reverse", [False, True])
def test_step_post_gain_fit_both_orders_and_polarities(tmp_path, reverse):
    t, rises, falls, vd, extra = gain_record(reverse)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, extra=extra)
    env = {"SIGNOFF_VREF": "0.5"}
    figures = figures_of(run_step(tmp_path, step_arguments(1, 2, *GAIN_OPTIONS), env))
    assert figures["leak_p"] == pytest.approx(0.998, abs=1e-4)
    assert figures["gain"] == pytest.approx(0.975, abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(2.5, abs=1e-2)
    assert figures["g_fit"] == pytest.approx(0.3, abs=1e-4)

    swapped = ["v(on)" if option == "v(op)" else "v(op)" if option == "v(on)" else option
               for option in step_arguments(1, 2, *GAIN_OPTIONS)]
    figures = figures_of(run_step(tmp_path, swapped, env))
    assert figures["leak_p"] == pytest.approx(0.998, abs=1e-4)
    assert figures["gain"] == pytest.approx(-0.975, abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(197.5, abs=1e-2)
    assert figures["g_fit"] == pytest.approx(-0.3, abs=1e-4)


def test_step_post_gain_fit_without_x2(tmp_path):
    t, rises, falls, vd, extra = gain_record(g=0.0)
    write_step(tmp_path / "step.txt", t, rises, falls, vd, extra=extra)
    figures = figures_of(run_step(tmp_path, step_arguments(1, 2, *GAIN_OPTIONS[:9], "--prefix",
                                                           "x2_"), {"SIGNOFF_VREF": "0.5"}))
    assert figures["x2_leak_p"] == pytest.approx(0.998, abs=1e-4)
    assert figures["x2_gain"] == pytest.approx(0.975, abs=1e-4)
    assert "x2_g_fit" not in figures


def test_step_post_gain_fit_failures(tmp_path):
    t, rises, falls, vd, extra = gain_record()
    env = {"SIGNOFF_VREF": "0.5"}

    keep = t < rises[-1] + 50 * NS
    write_step(tmp_path / "step.txt", t[keep], rises, falls, vd[keep],
               extra={name: values[keep] for name, values in extra.items()})
    assert_failed(run_step(tmp_path, step_arguments(1, 2, *GAIN_OPTIONS), env),
                  "truncated waveform")

    write_step(tmp_path / "step.txt", t, rises, falls, vd, extra=extra)
    assert_failed(run_step(tmp_path, step_arguments(1, 2, *GAIN_OPTIONS)), "SIGNOFF_VREF")
    assert_failed(run_step(tmp_path, step_arguments(1, 36, *GAIN_OPTIONS), env),
                  "3 equations for 3 unknowns")

    flat_x2 = [option if option != "v(x2p)" else "v(x2n)" for option in GAIN_OPTIONS]
    assert_failed(run_step(tmp_path, step_arguments(1, 2, *flat_x2), env), "rank")

    missing = [option if option != "v(d)" else "v(dq)" for option in GAIN_OPTIONS]
    assert_failed(run_step(tmp_path, step_arguments(1, 2, *missing), env), "no vector v(dq)")

    result = run_step(tmp_path, step_arguments(1, 2, "--ratio", "0.5", "--inp", "v(ip)",
                                               "--inn", "v(in)", "--d", "v(d)"), env)
    assert_failed(result, "--d and --vref-env go together")


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_step_post_rejects_missing_environment(tmp_path, missing):
    t, rises, falls, vd = settling_record((11 * NS, 16 * NS))
    write_step(tmp_path / "step.txt", t, rises, falls, vd)
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path)}
    del env[missing]
    assert_failed(run_script("step_post.py", step_arguments(2, 0), env=env), missing)


def test_step_post_rejects_missing_file(tmp_path):
    assert_failed(run_step(tmp_path, step_arguments(2, 0)), "cannot read")


def test_enable_pulse_started_before_record_is_dropped():
    t = np.array([0.0, 1.0, 1.1, 5.0, 5.1, 7.0, 7.1, 9.0])
    e = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0])
    rises, falls = enable_pulses((t, e), VDD)
    assert rises == pytest.approx([5.05]) and falls == pytest.approx([7.05])


def test_cycle_bits_reads_bit_at_next_edge():
    bits = np.resize([1, -1, -1], 170)
    t, clk, dout = clock_record(bits, 170)
    assert np.array_equal(cycle_bits((t, clk), (t, dout), VDD), bits[32:160])
