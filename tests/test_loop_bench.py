import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def states(count, first_falling=10e-9):
    """Modulator states of one falling edge each, p and the thermometer of cells counting up from the edge index."""
    found = []
    for index in range(count):
        stamp = first_falling + index * loop.PERIOD + 1e-12
        found.append((stamp, [0, 0, 0, 0, 0, index % 8], [0, 0, 0, 0, 0, [0, 1, 3, 7][index % 4]]))
    return found


def test_settling_sequence_takes_each_cycle_from_its_falling_edge():
    moduli, cells = loop.settling_sequence(states(30), loop.FIRST_REFERENCE_S, 20)
    assert len(moduli) == len(cells) == 21
    # the first cycle's falling edge comes before start, where p is the integer modulus and one cell is on
    assert moduli[0] == loop.N_INT and cells[0] == 1
    assert moduli[1:5] == [9, 10, 11, 12]
    assert cells[1:5] == [1, 2, 3, 0]


def test_settling_sequence_fails_on_a_missing_state():
    found = states(30)
    del found[7]
    with pytest.raises(loop.BenchError):
        loop.settling_sequence(found, loop.FIRST_REFERENCE_S, 20)
    with pytest.raises(loop.BenchError):
        loop.settling_sequence(states(12), loop.FIRST_REFERENCE_S, 20)


def test_whole_crossings_of_a_phase_ramp():
    time = np.arange(0, 100e-9, 20e-12)
    phase = 0.4 + time * 1e8
    assert loop.whole_crossings(time, phase) == pytest.approx(np.arange(1, 11) * 10e-9 - 4e-9, abs=1e-16)


def test_edge_delay_from_the_counting_edges():
    sources = np.arange(0, 300) * 1e-9
    divider = sources[5::10] + 0.37e-9
    assert loop.edge_delay(sources, divider, 0, 300e-9) == pytest.approx(0.37e-9, abs=1e-15)
    with pytest.raises(loop.BenchError):
        loop.edge_delay(sources[100:], divider, 0, 300e-9)
    with pytest.raises(loop.BenchError):
        loop.edge_delay(sources, divider, 250e-9, 300e-9)


def test_line_sequence_reads_each_cycle_late():
    time = np.arange(0, 300e-9, 50e-12)
    first = 105e-9
    # p and the cells change 0.3 ns after each falling edge, to 1 at that of the cycle before first and up by one
    # at each edge after it
    cycle = np.floor((time - first + loop.PERIOD / 2 - 0.3e-9) / loop.PERIOD).astype(int) + 1
    p = np.clip(cycle, 0, 7)
    cells = np.clip(cycle, 0, 3)
    vectors = {"time": time}
    for bit in range(3):
        vectors[f"v(p{bit})"] = 1.8 * (p >> bit & 1)
        vectors[f"v(dith{bit})"] = 1.8 * (cells > bit)
    moduli, found = loop.line_sequence(vectors, 1.8, first, 5)
    assert moduli == [9, 10, 11, 12, 13, 14]
    assert found == [1, 2, 3, 3, 3, 3]
    with pytest.raises(loop.measure.MeasureError):
        loop.line_sequence(vectors, 1.8, first, 30)
