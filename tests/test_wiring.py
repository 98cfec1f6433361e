import pytest

from khatune import wiring

RING = """* ring, extracted
.subckt ring vdd vss s1 s2
X0 s1 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 s1 vss 2.5e-13
Cw1 s1 s2 1.5f
Cw2 s2 vdd 0.1p
.ends ring
"""


def write(tmp_path, text, name="ring.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_capacitance_on_each_node_through_an_include(tmp_path):
    write(tmp_path, RING)
    top = write(tmp_path, '* cells\n.include "ring.spice"\n', "cells.spice")
    found = wiring.node_capacitance(top, ("s1", "s2"))
    assert found["s1"] == pytest.approx(251.5e-15)
    assert found["s2"] == pytest.approx(101.5e-15)
    assert wiring.holds_wiring(top)


def test_a_node_without_capacitors_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="s3"):
        wiring.node_capacitance(write(tmp_path, RING), ("s1", "s3"))


@pytest.mark.parametrize("line", ["Cw3 s1 vss", "Cw3 s1 vss 1e-15 m=2", "Cw3 s1 vss 1xf", "Cw3 s1 vss -1f"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    text = RING.replace(".ends ring", f"{line}\n.ends ring")
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance(write(tmp_path, text), ("s1",))


def test_a_missing_or_doubled_cell_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance(write(tmp_path, RING.replace("ring", "other")), ("s1",))
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance(write(tmp_path, RING + RING), ("s1",))
    with pytest.raises(FileNotFoundError):
        wiring.node_capacitance(tmp_path / "none.spice", ("s1",))


def test_a_schematic_holds_no_wiring(tmp_path):
    text = "\n".join(line for line in RING.splitlines() if not line.startswith("C")) + "\n"
    assert not wiring.holds_wiring(write(tmp_path, text))
