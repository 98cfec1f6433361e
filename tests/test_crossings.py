import re
from pathlib import Path

import pytest

from khatune import crossings, spice

EXPECTED = {
    "ss_cold": ("ss", "high", -40, 1.71),
    "ff_hot_low": ("ff", "low", 125, 1.71),
    "ff_passives_high": ("ff", "high", -40, 1.89),
    "ss_passives_low": ("ss", "low", 125, 1.71),
}


def included(text):
    return [Path(line.split('"')[1]) for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("name", list(EXPECTED))
def test_crossing_header(name):
    process, passives, temp, vdd = EXPECTED[name]
    text = spice.header(name)
    names = [path.name for path in included(text)]
    assert f"parameters_fet_{process}.spice" in names
    assert f"{process}.spice" in names
    assert not [file for file in names if re.fullmatch(r"parameters_fet_\w+\.spice|(tt|ss|ff|sf|fs)\.spice", file)
                and process not in file]
    assert f"parameters_res_{passives}.spice" in names
    assert f"parameters_cap_{passives}.spice" in names
    assert f"res_{passives}__cap_{passives}.spice" in names
    assert not [file for file in names if re.search(r"res_|cap_", file) and passives not in file]
    assert all(path.is_file() for path in included(text))
    assert f".temp {temp}" in text.splitlines()
    assert f".param vdd={vdd}" in text.splitlines()


def test_crossings_keep_the_locked_corners():
    assert set(spice.corners()) == {"tt", "ss", "ff"}
    assert spice.settings("ss") == spice.corners()["ss"]
    assert set(spice.crossings()) == set(EXPECTED)


@pytest.mark.parametrize("call", [lambda: spice.header("nokit"), lambda: spice.settings("nokit"),
                                  lambda: spice.model_lines("nokit")])
def test_unknown_name_fails(call):
    with pytest.raises(spice.SimulationError):
        call()


def test_unread_figure_is_a_miss():
    check = crossings.Check("f_high_ghz", "row", low=1.2)
    assert crossings.judge(check, [], {}, {})[1] == "miss"
    assert crossings.judge(check, [1.3, 1.1], {}, {})[1] == "miss"
    assert crossings.judge(check, [1.3], {}, {})[1] == "pass"


def test_limit_from_another_block_that_was_not_read_is_a_miss():
    check = crossings.Check("fmax_ghz", "plan", low=crossings.ring_top)
    assert crossings.judge(check, [2.5], {}, {"ring": {}})[1].startswith("miss")
    assert crossings.judge(check, [2.5], {}, {"ring": {"f_high_ghz": [1.4]}})[1] == "pass"


def test_failed_measure_is_read():
    values, failed = crossings.parse("hold_vc1_us = 4.04629\nmeas tran t_on when v(x)=1 rise=1 failed!\n")
    assert values == {"hold_vc1_us": [4.04629]}
    assert failed == ["t_on"]


def test_ring_netlist_follows_the_crossings_capacitors():
    extracted = spice.ROOT / "build" / "extracted"
    assert crossings.ring_netlist("ss_cold") == extracted / "ss" / "ring.spice"
    assert crossings.ring_netlist("ff_passives_high") == extracted / "ss" / "ring.spice"
    assert crossings.ring_netlist("ff_hot_low") == extracted / "ff" / "ring.spice"
    assert crossings.ring_netlist("ss_passives_low") == extracted / "ff" / "ring.spice"
    assert crossings.ring_netlist("tt") == extracted / "tt" / "ring.spice"
    with pytest.raises(spice.SimulationError):
        crossings.ring_netlist("nokit")
