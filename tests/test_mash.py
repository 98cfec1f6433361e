import re
import subprocess
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("mash11.sv", "divider_modulus.sv", "fine_dither.sv")]
BENCH = ROOT / "tests" / "mash" / "tb_mash.sv"
COSIM = ROOT / "tests" / "cosim"

SUMMARY = re.compile(r"^mash: (\d+) passed, (\d+) failed$", re.M)
VERDICT = re.compile(r"^(PASS|FAIL) (.*)$", re.M)
YOSYS_WARNING = re.compile(r"^(?!ABC: ).*\bwarning\b", re.M | re.I)



def compile_image(image, top, sources, *options):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", *options, "-s", top, "-o", str(image),
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode or done.stdout.strip() or done.stderr.strip():
        pytest.fail(f"iverilog for {top} exited {done.returncode}:\n{done.stdout}{done.stderr}")


def tally(text, part):
    """Passes and failures of one testbench run; anything unexpected fails."""
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        pytest.fail(f"part {part}: no single summary line in the output:\n{text[-3000:]}")
    passed, failed = map(int, summaries[0])
    verdicts = VERDICT.findall(text)
    if sum(kind == "PASS" for kind, _ in verdicts) != passed or sum(kind == "FAIL" for kind, _ in verdicts) != failed:
        pytest.fail(f"part {part}: the summary does not match the PASS and FAIL lines:\n{text[-3000:]}")
    return passed, [what for kind, what in verdicts if kind == "FAIL"]


def test_modulator_testbench(tmp_path):
    # the divider half and the fine array half run side by side to halve the wall time
    vvp = tool("vvp")
    runs = {}
    for part in (1, 2):
        image = tmp_path / f"tb_mash_{part}.vvp"
        compile_image(image, "tb_mash", [BENCH, *RTL], f"-Ptb_mash.PART={part}")
        runs[part] = subprocess.Popen([vvp, "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True)

    passed = 0
    failures = []
    for part, run in runs.items():
        try:
            text, _ = run.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            run.kill()
            pytest.fail(f"part {part} had not finished after 300 s")
        if run.returncode:
            pytest.fail(f"part {part}: vvp exited {run.returncode}:\n{text[-3000:]}")
        count, failed = tally(text, part)
        passed += count
        failures += failed

    assert not failures, "\n".join(failures)
    assert passed >= 60


@pytest.mark.parametrize("top", ["divider_modulus", "fine_dither"])
def test_synthesis(top, tmp_path):
    script = (f"read_slang {' '.join(map(str, RTL))} --top {top}; synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert not YOSYS_WARNING.findall(log), YOSYS_WARNING.findall(log)


@pytest.mark.parametrize("top, sources, arguments, expected", [
    ("divider_modulus_cosim", ["divider_modulus_cosim.sv"], ["+n_int=11", "+fraction=512"],
     "divider_modulus_cosim n_int 11 fraction 512"),
    ("fine_dither_cosim", ["fine_dither_cosim.sv"], ["+fine_word=32770"],
     "fine_dither_cosim word 32770 code 128 fraction 2"),
    ("modulators_cosim", ["modulators_cosim.sv", "divider_modulus_cosim.sv", "fine_dither_cosim.sv"],
     ["+n_int=9", "+fraction=1", "+fine_word=258"], "divider_modulus_cosim n_int 9 fraction 1"),
])
def test_cosim_shells(top, sources, arguments, expected, tmp_path):
    image = tmp_path / f"{top}.vvp"
    compile_image(image, top, [COSIM / name for name in sources] + RTL)
    done = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert expected in done.stdout, done.stdout
