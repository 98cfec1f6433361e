import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["synchroniser", "edge_counter", "lockdet", "track", "regs", "band", "seq", "khatune_logic"]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ["clock_gate", "mash11", "divider_modulus", "fine_dither", *MODULES]]
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"

SUMMARY = re.compile(r"^reset: (\d+) passed, (\d+) failed$", re.M)
VERDICT = re.compile(r"^(PASS|FAIL) (.*)$", re.M)
YOSYS_WARNING = re.compile(r"^(?!ABC: ).*\bwarning\b", re.M | re.I)



def kit_cells():
    """The kit's typical standard-cell library, from which synthesis takes the clock gate as a black box."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"no {path}")
    return path


# as the flow reads it: SYNTHESIS selects the kit's clock gate, which no latch of the RTL's own may stand beside
@pytest.mark.parametrize("top", MODULES)
def test_synthesis(top, tmp_path):
    script = (f"read_liberty -lib {kit_cells()}; read_slang -D SYNTHESIS {' '.join(map(str, RTL))} --top {top}; "
              f"synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=600, cwd=tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert not YOSYS_WARNING.findall(log), YOSYS_WARNING.findall(log)


@pytest.mark.parametrize("top, gates", [("band", 1), ("regs", 1), ("khatune_logic", 2), ("seq", 0)])
def test_clock_gates_are_kit_cells(top, gates, tmp_path):
    script = (f"read_liberty -lib {kit_cells()}; read_slang -D SYNTHESIS {' '.join(map(str, RTL))} --top {top}; "
              f"synth -top {top} -flatten; select -assert-count {gates} t:sky130_fd_sc_hd__dlclkp_1")
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=600, cwd=tmp_path)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]


def test_reset_leaves_no_unknown_output(tmp_path):
    image = tmp_path / "tb_reset.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", str(image),
               str(RESET_BENCH), *map(str, RTL)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr

    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    summaries = SUMMARY.findall(text)
    assert len(summaries) == 1, f"no single summary line:\n{text}"
    passed, failed = map(int, summaries[0])
    verdicts = VERDICT.findall(text)
    assert [kind for kind, _ in verdicts].count("PASS") == passed == 5, text
    assert failed == 0 and not [what for kind, what in verdicts if kind == "FAIL"], text


def bench_module():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset_values" classname="cases" file="cases.py" lineno="23" time="1.0" sim_time_ns="10.0"/>
    <testcase name="cold_start_channel/ratio=9.0" classname="cases" time="1.0">
      <failure message="N = 9: lock flag 120.00 us after reset (limit 100 us)"/>
    </testcase>
    <testcase name="illegal_ratio" classname="cases" time="1.0"><error message="crashed"/></testcase>
  </testsuite>
</testsuites>
"""


def test_results_count_every_failure_and_error(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = bench_module().results(path)
    assert [name for name, _, _ in cases] == ["reset_values", "cold_start_channel/ratio=9.0", "illegal_ratio"]
    assert [passed for _, passed, _ in cases] == [True, False, False]
    assert "120.00 us" in cases[1][2] and cases[2][2] == "crashed"


def test_results_refuse_a_missing_or_garbled_file(tmp_path):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.results(tmp_path / "missing.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(Exception):
        bench.results(path)


def harness_module():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    try:
        return importlib.import_module("harness")
    finally:
        sys.path.pop(0)


def test_outputs_follow_the_testbench_vector():
    harness = harness_module()
    text = (ROOT / "benches" / "logic" / "tb_logic.sv").read_text()
    packed = re.search(r"wire \[63:0\] outputs = \{(.*?)\};", text, re.S).group(1)
    names = [name.strip().removeprefix("dut.") for name in packed.split(",")]
    assert names[::-1] == [name for name, _ in harness.FIELDS]
    assert sum(width for _, width in harness.FIELDS) <= 64

    # one field at a time, so a swapped or mis-sized field shows
    offset = 0
    for name, width in harness.FIELDS:
        value = (1 << width) - 2 if width > 1 else 1
        now = harness.Outputs(value << offset, 0)
        assert getattr(now, name) == value
        assert all(getattr(now, other) == 0 for other, _ in harness.FIELDS if other != name)
        offset += width


def test_detector_released_after_the_closing_edge():
    harness = harness_module()
    loop = object.__new__(harness.Loop)
    loop.detector_reset = True
    release = harness.kernel.RELEASE_AFTER_REFERENCE
    enables = [loop.detector_enable(rst_pfd) for rst_pfd in (1, 1, 0, 0, 0, 1, 0, 1)]
    assert enables == [0, 0, release, 1, 1, 0, release, 0]


def test_slowed_ring_runs_slower_at_every_code():
    harness = harness_module()
    params = harness.load_params(ROOT / "khatune" / "model" / "params_tt.json")
    original = json.dumps(params, sort_keys=True)
    slow = harness.slowed(params, 1.5)
    assert json.dumps(params, sort_keys=True) == original
    fast_model, slow_model = harness.Analog(params), harness.Analog(slow)
    for mim, mid, fine, dith in [(0, 0, 127, 1), (1, 41, 0, 0), (2, 63, 252, 3), (3, 17, 200, 2)]:
        ratio = fast_model.code_frequency(mim, mid, fine, dith) / slow_model.code_frequency(mim, mid, fine, dith)
        assert ratio == pytest.approx(1.5, rel=1e-12)
    assert harness.Analog(harness.slowed(params, 0.5)).code_frequency(0, 0, 127, 1) == pytest.approx(
        2 * fast_model.code_frequency(0, 0, 127, 1), rel=1e-12)
