import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("period_bench", ROOT / "benches" / "period.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

def test_wired_adds_one_load_a_stage_node():
    text = ".subckt ring a b\nx1 s1 s2 s3 vss cell\n.ends ring\n.subckt other\n.ends other\n"
    out = bench.wired(text, "ring")
    assert out.count("{cwire}") == 3 and out.index("cwires3") < out.index(".ends ring")
    with pytest.raises(bench.PeriodError, match="s3"):
        bench.wired(text.replace(" s3 ", " s4 "), "ring")
    with pytest.raises(bench.PeriodError, match="no subcircuit"):
        bench.wired(".subckt stage a\n.ends\n", "ring")


def write_raw(path, columns):
    names = list(columns)
    rows = "".join(f"{index}\t" + "\n\t".join(f"{columns[name][index]:.15e}" for name in names) + "\n"
                   for index in range(len(columns["time"])))
    listing = "".join(f"\t{number}\t{name}\tvoltage\n" for number, name in enumerate(names))
    path.write_text(f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
                    f"No. Points: {len(columns['time'])}\nVariables:\n{listing}Values:\n{rows}")


def two_codes(tmp_path, supply=True, stop_share=1.0):
    import numpy as np
    plan = [bench.ringbench.Segment(0, 0, 127, 0, 2e-9, 6e-9, (0, 0, 127), 2),
            bench.ringbench.Segment(0, 63, 127, 0, 2e-9, 9e-9, (0, 63, 127), 2)]
    windows = bench.ringbench.timeline(plan)
    step = 2e-12
    time = np.arange(0, windows[-1][1] * stop_share + step, step)
    first, second = 500e-12, 800e-12
    phase = np.where(time < windows[0][1], time / first, windows[0][1] / first + (time - windows[0][1]) / second)
    value = np.where(phase % 1 < 0.5, 1.8, 0.0)
    current = np.where(time < windows[0][1], -2e-3, -3e-3)
    columns = {"time": time, "v(osc)": value}
    if supply:
        columns["i(vsupply)"] = current
    path = tmp_path / "wire0.raw"
    write_raw(path, columns)
    return path, plan, windows


def test_periods_and_supply_of_each_code(tmp_path):
    path, plan, windows = two_codes(tmp_path)
    found = bench.periods(path, plan, windows, 1.0, 1.8)
    assert found[0][0] == pytest.approx(500e-12, rel=2e-3)
    assert found[1][0] == pytest.approx(800e-12, rel=2e-3)
    assert found[0][1] == pytest.approx(2e-3, rel=1e-2)
    assert found[1][1] == pytest.approx(3e-3, rel=1e-2)


def test_periods_fail_on_a_short_or_incomplete_waveform(tmp_path):
    path, plan, windows = two_codes(tmp_path, supply=False)
    with pytest.raises(bench.PeriodError, match="supply"):
        bench.periods(path, plan, windows, 1.0, 1.8)
    path, plan, windows = two_codes(tmp_path, stop_share=0.8)
    with pytest.raises(bench.PeriodError, match="ends"):
        bench.periods(path, plan, windows, 1.0, 1.8)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(bench.raw.RawError):
        bench.periods(path, plan, windows, 1.0, 1.8)
