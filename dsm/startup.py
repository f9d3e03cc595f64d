"""Start-up settling of the cascode bias nodes."""
import numpy as np

from dsm.waves import WaveformError, crossings, sample

SETTLED_MV = 20.0       # band around the settled value
SETTLED_SAMPLES = 5     # last mid-enable samples that define the settled value


def mid_enable_samples(node, enable, vdd):
    """The node at the middle of every complete enable pulse: (times, values)."""
    t, v = enable
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises), len(falls))
    if count < SETTLED_SAMPLES + 1:
        raise WaveformError(f"only {count} enable pulses, too few to judge settling")
    middles = (rises[:count] + falls[:count]) / 2
    return middles, sample(*node, middles)


def supply_ready_time(supply, vdd):
    t, v = supply
    ready = crossings(t, v, 0.9 * vdd, "rise")
    if not len(ready):
        raise WaveformError("the supply never passes 90 % of vdd")
    return float(ready[0])


def last_level(values):
    """Median and spread in mV of the samples that define the settled value."""
    last = values[-SETTLED_SAMPLES:]
    return float(np.median(last)), 1000 * float(np.ptp(last))


def settled_level(node, enable, vdd):
    """Median and spread in mV of a node's last mid-enable samples, judged against nothing."""
    return last_level(mid_enable_samples(node, enable, vdd)[1])


def settle_cycles(node, enable, clk, supply, vdd):
    """Clock cycles from the supply passing 90 % until the node stays within the band."""
    times, values = mid_enable_samples(node, enable, vdd)
    settled, spread_mv = last_level(values)
    if spread_mv > SETTLED_MV:
        raise WaveformError(f"never settles: the last {SETTLED_SAMPLES} samples spread {spread_mv:.1f} mV")
    outside = np.nonzero(np.abs(values - settled) * 1000 > SETTLED_MV)[0]
    settle_time = times[outside[-1] + 1] if len(outside) else times[0]
    if len(outside) and outside[-1] + 1 >= len(values) - SETTLED_SAMPLES + 1:
        raise WaveformError("settles only within the samples that define the settled value")
    ready = supply_ready_time(supply, vdd)
    edges = crossings(*clk, vdd / 2, "rise")
    return int(np.count_nonzero((edges > ready) & (edges < settle_time))), settled
