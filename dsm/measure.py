# Modulator bench measurements

import numpy as np

from dsm.waves import WaveformError, crossings, sample, window_max

FIRST_CYCLE = 33
BIT_COUNT = 128
STRETCH_FACTOR = 1.5
FINAL_LEAD = 0.5e-9
HELD_LEAD = 1e-9
INPUT_LEAD = 60e-9
RELEASE_WINDOW = 20e-9
START_WINDOW = 10e-9
MIN_STEP = 5e-3

# A logic sample closer than this share of VDD to mid-rail is taken as undecidable
LOGIC_MARGIN = 0.1


def logic_levels(values, vdd, what):
    values = np.asarray(values, dtype=float)
    undecided = np.abs(values - vdd / 2) < LOGIC_MARGIN * vdd
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise WaveformError(
            f"{what} at {values[index]:.4g} V is too close to VDD/2 to read as a bit "
            f"(sample {index})")
    return values > vdd / 2


def differential(wave_p, wave_n):
    (tp, vp), (tn, vn) = wave_p, wave_n
    if tp.shape == tn.shape and np.array_equal(tp, tn):
        return tp, vp - vn, (vp + vn) / 2

    # Merge the time axes over their overlap
    start, stop = max(tp[0], tn[0]), min(tp[-1], tn[-1])
    t = np.union1d(tp, tn)
    t = t[(t >= start) & (t <= stop)]
    p = np.interp(t, tp, vp)
    n = np.interp(t, tn, vn)
    return t, p - n, (p + n) / 2


# Weighted mean of the bitstream

def triangular_weights(count=BIT_COUNT):
    k = np.arange(count)
    weights = np.minimum(k + 1, count - k).astype(float)
    return weights / weights.sum()


def cycle_bits(clk, dout, vdd, first_cycle=FIRST_CYCLE, count=BIT_COUNT):
    clock_rises = crossings(*clk, vdd / 2, "rise")
    last_cycle = first_cycle + count - 1
    if len(clock_rises) < last_cycle + 1:
        raise WaveformError(
            f"short bit record: {len(clock_rises)} rising clock edges, "
            f"cycles {first_cycle} to {last_cycle} need {last_cycle + 1}")

    # Read the bit of cycle n at the edge that starts cycle n+1
    sample_times = clock_rises[first_cycle:last_cycle + 1]
    high = logic_levels(sample(*dout, sample_times), vdd, "v(dout)")
    return np.where(high, 1, -1)


def dc_figures(clk, dout, vdd, dcin):
    bits = cycle_bits(clk, dout, vdd)
    mean = float(np.dot(triangular_weights(len(bits)), bits))
    return {
        "mean": mean,
        "error_pct": 100 * abs(mean - dcin),
        "ones": int(np.count_nonzero(bits > 0)),
    }


# Enable pulses

def enable_pulses(enable, vdd):
    t, v = enable
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")

    # Drop a pulse already high when the record starts
    if len(falls) and (not len(rises) or falls[0] < rises[0]):
        falls = falls[1:]
    if len(rises) > len(falls):
        raise WaveformError(
            f"truncated waveform: enable rises at {rises[-1]:.6g} s and never falls")
    if not len(rises):
        raise WaveformError("no enable pulse in the record")
    return rises, falls


def stretched_pulses(rises, falls, expected):
    widths = falls - rises
    median_width = float(np.median(widths))
    stretched = widths > STRETCH_FACTOR * median_width
    if np.count_nonzero(stretched) != expected:
        raise WaveformError(
            f"{np.count_nonzero(stretched)} stretched enable pulses where the bench "
            f"sets {expected} (median width {median_width * 1e9:.4g} ns)")
    return stretched, median_width


# Step response of stretched pulses

def step_ends(vd_wave, rise, fall, lead=FINAL_LEAD):
    start = float(sample(*vd_wave, [rise])[0])
    final = float(sample(*vd_wave, [fall - lead])[0])
    if abs(final - start) < MIN_STEP:
        raise WaveformError(
            f"no measurable step in the stretched pulse at {rise:.6g} s "
            f"({1000 * abs(final - start):.3g} mV)")
    return start, final


def settling_error_pct(vd_wave, rise, fall, median_width, lead=FINAL_LEAD):
    start, final = step_ends(vd_wave, rise, fall, lead)
    normal = float(sample(*vd_wave, [rise + median_width - lead])[0])
    return 100 * abs(normal - final) / abs(final - start)


def overshoot_pct(vd_wave, rise, fall, lead=FINAL_LEAD):
    start, final = step_ends(vd_wave, rise, fall, lead)
    t, vd = vd_wave
    direction = np.sign(final - start)
    excursion = window_max(t, direction * vd, rise, fall - lead) - direction * final
    return 100 * max(excursion, 0.0) / abs(final - start)


# Common mode and release

def cm_drop_mv(cm_wave, rise, fall, lead=FINAL_LEAD):
    # Start from the held level, because the release spike at the edge is under a nanosecond
    # wide and its sampled height follows the time step
    held, before_fall = sample(*cm_wave, [rise - HELD_LEAD, fall - lead])
    return 1000 * (held - before_fall)


def start_transient_mv(vd_wave, cm_wave, rise):
    # Take away half the differential change, so that the one-sided rebuild of a large state
    # does not count as common-mode drop
    held, early = sample(*cm_wave, [rise - HELD_LEAD, rise + START_WINDOW])
    vd_held, vd_early = sample(*vd_wave, [rise - HELD_LEAD, rise + START_WINDOW])
    return 1000 * ((held - early) - abs(vd_early - vd_held) / 2)


def held_change_mv(vd_wave, fall, reset):
    if reset <= fall:
        raise WaveformError(f"reset at {reset:.6g} s does not follow the enable end at {fall:.6g} s")
    t, vd = vd_wave
    held = float(sample(t, vd, [fall])[0])
    change = max(window_max(t, vd - held, fall, reset), window_max(t, held - vd, fall, reset))
    return 1000 * change


def release_rise_mv(outp, outn, rise, vdd):
    stop = rise + RELEASE_WINDOW
    highest = max(window_max(*outp, rise, stop), window_max(*outn, rise, stop))
    return 1000 * (highest - vdd)


# Leak and gain fit

def fit_leak_and_gain(vo_previous, vo, ratio_dv, x2=None):
    columns = [vo_previous, ratio_dv]
    if x2 is not None:
        columns.append(-np.asarray(x2))
    design = np.column_stack(columns)
    rows, unknowns = design.shape
    if rows <= unknowns:
        raise WaveformError(
            f"gain fit has {rows} equations for {unknowns} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(design, vo, rcond=None)
    if rank < unknowns:
        raise WaveformError(f"gain fit is rank {rank} for {unknowns} unknowns")
    leak_p, gain = float(solution[0]), float(solution[1])
    g_fit = float(solution[2]) if x2 is not None else None
    return leak_p, gain, g_fit
