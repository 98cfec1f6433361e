import re
from pathlib import Path

import pytest

from khatune.model import stages

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ring_extracted.spice"

EXPECTED = {"stage1": [0, 1, 2, 3, *range(24, 36)], "stage2": [4, 5, 6, 17, 18, 19, 36, 37],
            "stage3": [7, 8, 20, 21, 22, 23], "shared": list(range(9, 17)), "output": [38, 39]}

# the mapping by schematic names that the nets replace, kept here to hold the schematic to it
BY_NAME = re.compile(r"\.xring\.x(?:stage(\d)|(?:mim|mid)\d+s(\d)|([pn]buf1)|(fine|dith|drive|dummy))")


def node_by_name(name):
    found = BY_NAME.search("." + name)
    if not found:
        return None
    stage, bank, buffer, _ = found.groups()
    if stage or bank:
        return int(stage or bank) - 1
    return 1 if buffer else 0


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "ring.spice"
    path.write_text(text.replace(old, new))
    return path


def test_extracted_names_map_to_their_stages():
    found = stages.ring_map(CASE)
    assert found.counts() == {group: len(devices) for group, devices in EXPECTED.items()}
    for group, devices in EXPECTED.items():
        assert {found.classes[f"x{number}"] for number in devices} == {group}


def test_noise_names_of_the_extraction():
    found = stages.ring_map(CASE)
    assert found.node("m.xring.x2.msky130_fd_pr__nfet_01v8_lvt") == 0
    assert found.node("m.xring.x17.msky130_fd_pr__nfet_01v8_lvt") == 1
    assert found.node("r.xring.x22.x0.rbody") == 2
    assert found.node("m.xring.x32.msky130_fd_pr__nfet_01v8") == 0
    assert found.node("m.xring.x11.msky130_fd_pr__nfet_01v8") is None
    assert found.device_class("r.xring.x15.x0.rhead") == "shared"
    assert found.device_class("m.xring.x38.msky130_fd_pr__pfet_01v8") == "output"
    assert found.device_class("m.xdivider.x1.msky130_fd_pr__nfet_01v8") is None
    with pytest.raises(stages.StageError):
        found.node("m.xring.x40.msky130_fd_pr__nfet_01v8")


def test_the_schematic_maps_as_its_names_did():
    found = stages.ring_map(ROOT / "circuits" / "ring.spice")
    assert len(found.classes) > 300
    for name, group in found.classes.items():
        expected = node_by_name("m.xring." + name + ".msky130_fd_pr__nfet_01v8")
        assert (int(group[-1]) - 1 if group.startswith("stage") else None) == expected, name
    counts = found.counts()
    named = [sum(node_by_name("m.xring." + name + ".m") == node for name in found.classes) for node in range(3)]
    assert [counts["stage1"], counts["stage2"], counts["stage3"]] == named
    assert counts["shared"] + counts["output"] == len(found.classes) - sum(named)


def test_a_device_on_no_known_net_fails(tmp_path):
    path = edited(tmp_path, "C0 s1", "X40 net_1_2_3_4 net_5_6_7_8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\nC0 s1")
    with pytest.raises(stages.StageError, match="x40"):
        stages.ring_map(path)
    path = edited(tmp_path, "C0 s1", "X40 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\nC0 s1")
    with pytest.raises(stages.StageError, match="x40"):
        stages.ring_map(path)


def test_a_device_across_two_stages_fails(tmp_path):
    path = edited(tmp_path, "C0 s1", "X40 s1 vctrl s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\nC0 s1")
    with pytest.raises(stages.StageError, match="s1, s2"):
        stages.ring_map(path)


def test_a_driver_on_lines_of_two_stages_fails(tmp_path):
    path = edited(tmp_path, "X30 xdrivef0_mid fine0 vss vss", "X30 xdrivef0_mid mid0 vss vss")
    with pytest.raises(stages.StageError, match="stage1, stage2"):
        stages.ring_map(path)


def test_dummies_on_a_line_with_no_bank_unit_fail(tmp_path):
    path = edited(tmp_path, "X34 dummyf0 lf0 vss vss", "X34 dummyf0 lf5 vss vss")
    stages.ring_map(path)
    text = path.read_text().replace("X35 dummyf0 lf0 vdd vdd", "X35 dummyf0 lf5 vdd vdd")
    path.write_text(text)
    with pytest.raises(stages.StageError, match="no bank unit"):
        stages.ring_map(path)


@pytest.mark.parametrize("line", [
    "X21 xmim0s3_bottom mim0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8",
    "X21 xmim0s3_bottom mim0 vss vss",
    "X21 xmim0s3_bottom mim0 vss vss nokit_nfet l=0.15 w=8",
    "V21 xmim0s3_bottom vss 0",
    "C21 xmim0s3_bottom vss",
])
def test_a_garbled_line_fails(tmp_path, line):
    path = edited(tmp_path, "X21 xmim0s3_bottom mim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8", line)
    with pytest.raises(stages.StageError, match="21"):
        stages.ring_map(path)


def test_a_netlist_without_the_ring_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nX0 a b a a sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends\n")
    with pytest.raises(stages.StageError, match="no subcircuit ring"):
        stages.ring_map(path)


def test_includes_are_read_and_the_first_definition_kept(tmp_path):
    (tmp_path / "later.spice").write_text(".subckt ring vdd vss\nX0 vdd vss vdd vdd sky130_fd_pr__nfet_01v8\n.ends\n")
    path = tmp_path / "cells.spice"
    path.write_text(f'* cells\n.include "{CASE}"\n.include later.spice\n')
    assert stages.ring_map(path).counts() == stages.ring_map(CASE).counts()
