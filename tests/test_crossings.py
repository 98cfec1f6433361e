import re
import sys
from pathlib import Path

import pytest

from khatune import crossings, spice

EXPECTED = {
    "ss_cold": ("ss", "high", -40, 1.71),
    "ff_hot_low": ("ff", "low", 125, 1.71),
    "ff_passives_high": ("ff", "high", -40, 1.89),
    "ss_passives_low": ("ss", "low", 125, 1.71),
    "tt_cold_high": ("tt", "typical", -40, 1.89),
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
    short = "nom" if passives == "typical" else passives
    assert f"parameters_res_{short}.spice" in names
    assert f"parameters_cap_{short}.spice" in names
    assert f"res_{passives}__cap_{passives}.spice" in names
    assert not [file for file in names if re.search(r"res_|cap_", file) and short not in file and passives not in file]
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
    assert crossings.ring_netlist("tt_cold_high") == extracted / "tt" / "ring.spice"
    with pytest.raises(spice.SimulationError):
        crossings.ring_netlist("nokit")


def test_word_is_read_in_hex():
    values, failed = crossings.parse("ramp_word_far = 0xfdff  # at -40 C\nramp_slips = 0\nramp_word_end = 0x0354\n")
    assert values == {"ramp_word_far": [0xFDFF], "ramp_slips": [0.0], "ramp_word_end": [0x0354]}
    assert not failed
    assert crossings.parse("ramp_word_far = 0xfdfg\n")[0] == {}
    check = crossings.Check("ramp_word_far", "shown", word=True)
    assert crossings.judge(check, [0x0354], {}, {}) == ("0x0354", "read")


def test_drift_limits_pick_the_worse_of_either_order():
    drift = next(block for block in crossings.BLOCKS if block.name == "drift")
    checks = {check.figure: check for check in drift.checks}
    for values in ([5.1, 10.3], [10.3, 5.1]):
        assert crossings.judge(checks["drift_pct"], values, {}, {}) == ("10.3 (worst of 2)", "miss")
    for values in ([1.5, 0.7], [0.7, 1.5]):
        assert crossings.judge(checks["fine_reach_over_drift"], values, {}, {}) == ("0.7 (worst of 2)", "miss")
    assert crossings.judge(checks["drift_pct"], [5.9], {}, {})[1] == "pass"
    assert crossings.judge(checks["fine_reach_over_drift"], [1.21], {}, {})[1] == "pass"
    assert set(drift.at) == {"ff_hot_low", "tt_cold_high"}


EARLIER = """<!-- generated -->

# Blocks at the crossings of the corners

Run on 2026-12-22 16:08 UTC at commit 1c03f44, by `make crossings`, in 1104 s of CPU (558 s of wall time). The ring is simulated from its extraction (build/extracted/ring_merged.spice).

## ring

Deck benches/ring_top.sp, extracted. It holds the drawn ring's signed row ring_top.

| Figure | Held by | ss_cold | ff_hot_low |
|---|---|---|---|
| f_high_ghz | row ring_top | 1.125 GHz, >= 1.2: miss | 1.736 GHz, >= 1.2: pass |

CPU time a run, in the order of the columns: 28, 23 s.

## Misses

| Block | Crossing | Figure | Value |
|---|---|---|---|
| ring | ss_cold | f_high_ghz | 1.125 |
"""


def drift_runs(tmp_path, values):
    return [crossings.Run("drift", name, tmp_path / name, {key: [value] for key, value in values[name].items()},
                          cpu=10.0) for name in values]


def test_a_run_of_one_block_keeps_the_others_with_their_run(tmp_path):
    import datetime

    values = {"ff_hot_low": {"drift_pct": 10.4, "fine_reach_over_drift": 0.7},
              "tt_cold_high": {"drift_pct": 5.0, "fine_reach_over_drift": 1.5}}
    runs = drift_runs(tmp_path, values)
    drift = [block for block in crossings.BLOCKS if block.name == "drift"]
    started = datetime.datetime(2026, 12, 23, 6, 0, tzinfo=datetime.timezone.utc)
    text, misses = crossings.table(runs, drift, list(spice.CROSSINGS), started, "abc1234", "make crossings", EARLIER)
    ring, drift_text = text.split("## Misses")[0].split("## ring")[1].split("## drift")
    assert ("Run on 2026-12-22 16:08 UTC at commit 1c03f44, by `make crossings`, with every block. The ring is "
            "simulated from its extraction (build/extracted/ring_merged.spice).") in ring
    assert "| f_high_ghz | row ring_top | 1.125 GHz, >= 1.2: miss | 1.736 GHz, >= 1.2: pass |" in ring
    assert "Run on 2026-12-23 06:00 UTC at commit abc1234, by `make crossings`, in 20 s of CPU." in drift_text
    assert "| ff_hot_low | tt_cold_high |" in drift_text and "ss_cold" not in drift_text
    assert "10.4 %, <= 6: miss" in drift_text and "5 %, <= 6: pass" in drift_text
    assert ("ring", "ss_cold", "f_high_ghz", "1.125 GHz") in misses
    assert ("drift", "ff_hot_low", "drift_pct", "10.4 %") in misses
    assert ("drift", "ff_hot_low", "fine_reach_over_drift", "0.7") in misses
    assert not [miss for miss in misses if miss[1] == "tt_cold_high" and miss[2] in ("drift_pct",
                                                                                     "fine_reach_over_drift")]
    assert "| drift | ff_hot_low | drift_pct | 10.4 % |" in text.split("## Misses")[1]

    # a second run keeps the first one's stamp on the sections it does not run
    again, _ = crossings.table(drift_runs(tmp_path, values), drift, list(spice.CROSSINGS), started, "def5678",
                               "make crossings", text)
    assert again.count("with every block") == 1 and "commit def5678" in again


def test_an_earlier_section_that_names_no_run_fails():
    earlier = EARLIER.replace("Run on 2026-12-22 16:08 UTC at commit 1c03f44, by `make crossings`", "Run")
    with pytest.raises(ValueError):
        crossings.table([], [], list(spice.CROSSINGS), None, "abc1234", "make crossings", earlier)


def test_unknown_block_fails(capsys):
    assert crossings.main(["--block", "nokit", "--table", "/nonexistent/table.md"]) == 1
    assert "no block named nokit" in capsys.readouterr().err


def script_block(code, exits=(0,)):
    return crossings.Block("script", "a script", "", [crossings.Check("x", "read")], at=("ff_hot_low",),
                           command=lambda crossing, folder: [sys.executable, "-c", code], exits=exits)


def test_script_error_line_fails_the_run(tmp_path):
    run = crossings.simulate(script_block("print('x = 1'); print('khatune-model: error: nokit')", (0, 1)),
                             "ff_hot_low", tmp_path / "run", 1)
    assert run.values == {"x": [1.0]} and "khatune-model: error: nokit" in run.error


def test_script_exit_code_outside_its_own_fails(tmp_path):
    quiet = crossings.simulate(script_block("print('x = 1'); raise SystemExit(1)", (0, 1)), "ff_hot_low",
                               tmp_path / "one", 1)
    assert not quiet.error
    loud = crossings.simulate(script_block("print('x = 1'); raise SystemExit(2)", (0, 1)), "ff_hot_low",
                              tmp_path / "two", 1)
    assert "exit code 2" in loud.error


def test_script_out_of_time_is_stopped(tmp_path):
    run = crossings.simulate(script_block("import time; time.sleep(60)"), "ff_hot_low", tmp_path / "run", 0.02)
    assert "not finished" in run.error


def test_an_earlier_table_that_cant_be_kept_stops_before_any_run(tmp_path, capsys, monkeypatch):
    table = tmp_path / "crossings.md"
    table.write_text(EARLIER.replace("Run on 2026-12-22 16:08 UTC at commit 1c03f44, by `make crossings`", "Run"))
    monkeypatch.setattr(crossings, "simulate", lambda *arguments: pytest.fail("a run was started"))
    assert crossings.main(["--block", "ramp", "--table", str(table), "--out", str(tmp_path / "runs")]) == 1
    assert "names no run" in capsys.readouterr().err
