import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)


def gated_by(block, net):
    _, body = ring.subcircuit(ROOT / "circuits" / f"{block}.spice", block)
    return {line.split()[0] for line in body if line[:1].lower() == "x" and line.split()[2] == net}


@pytest.mark.parametrize("block, net, titles, ties", [
    ("divider", "clk", ["first cell"], list(ring.DIVIDER_TIES)),
    ("outbuf", "osc", ["osc delay line", "second latch enable"], []),
])
def test_first_stage_keeps_every_gate_on_the_input(block, net, titles, ties):
    name, _, text = ring.first_stage(block, net, titles, ties)
    kept = {line.split()[0] for line in text.split("\n") if line[:1].lower() == "x"}
    assert gated_by(block, net) <= kept
    assert text.startswith(f".subckt {name} vdd vss {net}")


def test_first_stage_fails_on_a_missing_section():
    with pytest.raises(ring.BenchError):
        ring.first_stage("divider", "clk", ["no such section"], [])


def test_first_stage_fails_on_an_undriven_net():
    with pytest.raises(ring.BenchError):
        ring.first_stage("divider", "clk", ["first cell"], ["rst"])


def test_ring_ports_are_those_that_the_bench_drives():
    ports = ring.ring_ports()
    assert all(port in ports for port in ring.REQUIRED_PORTS)
    assert all(re.fullmatch(r"dith\d", port) for port in ports if port not in ring.REQUIRED_PORTS)


def test_code_lines_follow_the_segments():
    segment = ring.Segment(2, 37, 200, 2, 0.9, 1e-9, 1e-9)
    levels = ring.line_levels(segment, ["dith0", "dith1", "dith2"])
    assert (levels["mim1"], levels["mim0"]) == (1, 0)
    assert [levels[f"mid{bit}"] for bit in reversed(range(6))] == [1, 0, 0, 1, 0, 1]
    assert [levels[f"fine{bit}"] for bit in reversed(range(8))] == [1, 1, 0, 0, 1, 0, 0, 0]
    assert [levels[line] for line in ("dith0", "dith1", "dith2")] == [1, 1, 0]


def test_band_codes_in_use():
    import numpy as np
    band = ring.Band(1, np.linspace(1.3e9, 0.8e9, 64), None, None)
    fast, slow = band.codes()
    assert abs(band.centre[fast] - 1.2e9) < 5e6 and abs(band.centre[slow] - 0.9e9) < 5e6
    assert band.in_use
    assert not ring.Band(0, np.linspace(1.8e9, 1.25e9, 64), None, None).in_use
