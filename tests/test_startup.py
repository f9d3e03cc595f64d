"""Start-up settling measurement."""
import numpy as np
import pytest

from dsm.startup import settle_cycles, settled_level
from dsm.waves import WaveformError

PERIOD = 325.52e-9
VDD = 1.2


def square(t, period, high_from, high_to):
    phase = np.mod(t, period)
    return np.where((phase >= high_from) & (phase < high_to), VDD, 0.0)


def record(cycles, x_of_cycle):
    t = np.arange(0, cycles * PERIOD, 0.5e-9)
    clk = square(t, PERIOD, 0, PERIOD / 2)
    enable = square(t, PERIOD, 190e-9, 320e-9)
    supply = np.clip(t / 2e-6, 0, 1) * VDD
    node = np.array([x_of_cycle(int(tt // PERIOD)) for tt in t])
    return (t, node), (t, enable), (t, clk), (t, supply)


def test_known_settling_cycle():
    # Node 0.1 V off until cycle 12, then at 0.8 V; supply passes 90 % at 1.8 us (cycle 5.5)
    waves = record(30, lambda n: 0.9 if n < 12 else 0.8)
    cycles, settled = settle_cycles(*waves, VDD)
    assert settled == pytest.approx(0.8)
    # rising clock edges after 1.8 us and before the middle of cycle 12's enable: cycles 6 to 12
    assert cycles == 7


def test_later_of_two_excursions_counts_in_both_orders():
    early = record(30, lambda n: 0.9 if n < 8 else (0.7 if n == 15 else 0.8))
    late = record(30, lambda n: 0.7 if n < 8 else (0.9 if n == 15 else 0.8))
    # last excursion in cycle 15, so edges of cycles 6 to 16 count
    assert settle_cycles(*early, VDD)[0] == settle_cycles(*late, VDD)[0] == 11


def test_band_edges():
    inside = record(30, lambda n: 0.815 if n < 12 else 0.8)
    outside = record(30, lambda n: 0.83 if n < 12 else 0.8)
    assert settle_cycles(*inside, VDD)[0] == 0
    assert settle_cycles(*outside, VDD)[0] == 7


def test_never_settling_node_fails():
    waves = record(30, lambda n: 0.8 + 0.01 * n)
    with pytest.raises(WaveformError, match="never settles"):
        settle_cycles(*waves, VDD)


def test_short_record_fails():
    waves = record(4, lambda n: 0.8)
    with pytest.raises(WaveformError, match="too few"):
        settle_cycles(*waves, VDD)


def test_supply_never_ready_fails():
    node, enable, clk, supply = record(30, lambda n: 0.8)
    with pytest.raises(WaveformError, match="90 %"):
        settle_cycles(node, enable, clk, (supply[0], supply[1] * 0.5), VDD)


def test_settled_level_of_an_alternating_node():
    # Cycles 25 to 29 give the last five samples, three of them from odd cycles
    even_low = record(30, lambda n: 0.79 if n % 2 == 0 else 0.81)
    even_high = record(30, lambda n: 0.81 if n % 2 == 0 else 0.79)
    level, spread_mv = settled_level(even_low[0], even_low[1], VDD)
    assert level == pytest.approx(0.81)
    assert spread_mv == pytest.approx(20.0)
    level, spread_mv = settled_level(even_high[0], even_high[1], VDD)
    assert level == pytest.approx(0.79)
    assert spread_mv == pytest.approx(20.0)


def test_settled_level_short_record_fails():
    waves = record(4, lambda n: 0.8)
    with pytest.raises(WaveformError, match="too few"):
        settled_level(waves[0], waves[1], VDD)
