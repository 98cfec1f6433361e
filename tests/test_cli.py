import io
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from khatune import cli, logic, spice

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (.*?)(?:  # (.*))?$", re.M)


def run(argv):
    out = io.StringIO()
    code = cli.main(argv, out=out)
    return code, out.getvalue()


def test_good_channel_at_tt():
    code, text = run(["--ratio", "10.0078125", "--corner", "tt"])
    assert code == 0, text
    header = [line for line in text.splitlines() if line.startswith("# ")]
    assert "params_tt.json" in header[0] and "python3 -m khatune.model.fit --corner tt" in header[0], header
    assert "N = 10.0078125" in header[1] and "0x000a0200" in header[1] and "fine word 0x8000" in header[1], header
    figures = {name: (value, note) for name, value, note in FIGURE.findall(text)}
    assert set(figures) == {"lock_time_us", "bandwidth_mhz", "peaking_db", "spur_dbc", "jitter_ps",
                            "jitter_sources_ps"}, text
    for name in ("lock_time_us", "bandwidth_mhz", "peaking_db", "spur_dbc", "jitter_ps"):
        assert math.isfinite(float(figures[name][0])), name
        assert figures[name][1], f"{name} does not say what it is"
    assert "the RTL is not run" in figures["lock_time_us"][1]
    assert "typical jitter estimate" in figures["jitter_ps"][1]

    # the lock flag can come no sooner than the sequence to the close, the settle and 512 clean cycles allow
    sequence = logic.startup()
    soonest = (logic.cycles_to_close(sequence) + logic.step(sequence, "settle")["cycles"]
               + logic.step(sequence, "acquire")["cycles"])
    latest = logic.cycles_to_close(sequence, True) + logic.step(sequence, "settle")["cycles"] + sequence[
        "acquire_limit"]
    assert soonest / 100 <= float(figures["lock_time_us"][0]) <= latest / 100

    shares = {name: float(value) for name, value in (entry.split() for entry in
                                                      figures["jitter_sources_ps"][0].split(", "))}
    assert set(shares) == {"ring", "pump", "filter", "bias", "reference", "mash", "dither"}
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(
        float(figures["jitter_ps"][0]), abs=0.02)


def test_entry_point_as_a_module():
    done = subprocess.run([sys.executable, "-m", "khatune.cli", "--ratio", "12", "--fine", "0x0100", "--json",
                           "--spur-cycles", "2048"], capture_output=True, text=True, timeout=300, cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout)
    assert found["ratio"] == 12.0 and found["fine_word"] == 0x0100 and found["spur_cycles"] == 2048
    assert found["lock"]["outcome"] == "locked" and found["lock"]["lock_time_us"] > 0
    assert found["jitter"]["jitter_ps"] > 0 and not found["jitter"]["typical_devices"]


def failure(argv, capsys):
    code, text = run(argv)
    err = capsys.readouterr().err
    assert code != 0 and not text
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("khatune-model: error: "), err
    return lines[0]


@pytest.mark.parametrize("argv, message", [
    (["--ratio", "8.99"], "ratio 8.99 is outside 9.0 to 12.0"),
    (["--ratio", "12.0001"], "ratio 12.0001 is outside 9.0 to 12.0"),
    (["--ratio", "10.02"], "not a multiple of 2^-16"),
    (["--ratio", "ten"], "is not a number"),
    (["--ratio", "10", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["--ratio", "10", "--fine", "0x00ff"], "fine word 0x00ff is outside 0x0100 to 0xfdff"),
    (["--ratio", "10", "--fine", "0xfe00"], "fine word 0xfe00 is outside 0x0100 to 0xfdff"),
    (["--ratio", "10", "--fine", "65536"], "fine word 65536 is outside"),
    (["--ratio", "10", "--spur-cycles", "100"], "too short"),
])
def test_bad_input(argv, message, capsys):
    assert message in failure(argv, capsys)


@pytest.mark.parametrize("argv, message", [
    ([], "the following arguments are required: --ratio"),
    (["--ratio", "10", "--spur-cycles", "many"], "invalid int value"),
])
def test_unparsed_input(argv, message, capsys):
    with pytest.raises(SystemExit) as ended:
        cli.main(argv)
    assert ended.value.code == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("khatune-model: error: ") and message in lines[0], lines


def test_missing_parameter_file(monkeypatch, capsys):
    monkeypatch.setattr(cli, "CORNERS", cli.CORNERS + ("nokit",))
    assert "no parameter file params_nokit.json for corner nokit" in failure(["--ratio", "10", "--corner", "nokit"],
                                                                              capsys)


def test_ramp_bad_length(capsys):
    assert "outside 0 to 0.1 s" in failure(["--ratio", "10", "--ramp", "0"], capsys)


def test_ramp_held():
    code, text = run(["--ratio", "10.0078125", "--ramp", "2e-3"])
    assert code == 0, text
    assert "ramp_slips = 0" in text and "ramp_lock_losses = 0" in text and "ramp_locked_at_start = 1" in text


def test_ramp_too_fast_for_the_tracker():
    # 165 C in 0.1 ms asks the ring to move far faster than one word step every four cycles can follow
    code, text = run(["--ratio", "10.0078125", "--ramp", "1e-4"])
    assert code == 1, text
    assert "ramp_slips = 0" not in text


def test_corners_are_the_limits():
    assert set(cli.CORNERS) == set(spice.corners())


def test_ramp_started_hot():
    code, text = run(["--ratio", "10.0078125", "--ramp", "2e-3", "--hot"])
    assert code in (0, 1), text
    assert "from lock at 125 C" in text and "125 to -40 C and back" in text
    words = dict(re.findall(r"^(ramp_word_\w+) = (0x[0-9a-f]{4})", text, re.M))
    assert set(words) == {"ramp_word_low", "ramp_word_high", "ramp_word_far", "ramp_word_end"}, text
    assert int(words["ramp_word_low"], 16) <= int(words["ramp_word_far"], 16) <= int(words["ramp_word_high"], 16)
    assert "ramp_locked_at_start = 1" in text


def test_hot_needs_a_ramp(capsys):
    assert "--hot starts a temperature ramp" in failure(["--ratio", "10", "--hot"], capsys)
