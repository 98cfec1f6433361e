import re
import subprocess

import pytest

from tests.test_mash import COSIM, RTL, compile_image, tool

STATE = re.compile(r"^state (\d+) divider ((?:-?\d+ ){5}-?\d+) fine ((?:-?\d+ ){5}-?\d+)$", re.M)
SAMPLE = re.compile(r"^sample (\d+) p (\d+) fine (\d+) dith (\d+)$", re.M)
NAMES = ["stage1", "stage2", "carry", "mash", "lfsr"]


def run(image, *arguments):
    done = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("cosim") / "tb_state.vvp"
    sources = [COSIM / name for name in ("tb_state.sv", "modulators_cosim.sv", "divider_modulus_cosim.sv",
                                         "fine_dither_cosim.sv")]
    compile_image(path, "tb_state", sources + RTL)
    return path


def samples(text):
    return [tuple(map(int, found[1:])) for found in SAMPLE.findall(text)]


@pytest.mark.parametrize("dumped", [3, 17, 30])
def test_loaded_state_continues_the_sequence(image, dumped):
    channel = ["+n_int=10", "+fraction=40961", "+fine_word=33000"]
    first = run(image, *channel, "+dump_state", "+cycles=60")
    states = STATE.findall(first)
    reference = samples(first)
    assert len(states) >= 50 and len(reference) == 61

    divider, fine = (list(map(int, part.split())) for part in states[dumped - 1][1:])
    loads = [f"+divider_{name}={value}" for name, value in zip(NAMES + ["modulated"], divider)]
    loads += [f"+fine_{name}={value}" for name, value in zip(NAMES + ["cells"], fine)]
    second = run(image, *channel, *loads, "+cycles=20")
    assert "state loaded at 6001" in second
    continued = samples(second)[1:]

    # the loaded run's first falling edge stands for the dumped run's next one
    expected = reference[dumped + 1:dumped + 1 + len(continued)]
    assert continued == expected
    assert len({sample[0] for sample in continued}) >= 2


def test_state_without_load_starts_from_reset(image):
    text = run(image, "+n_int=10", "+fraction=512", "+fine_word=33000", "+divider_stage1=60000", "+cycles=8")
    assert "state loaded" not in text
    assert {sample[0] for sample in samples(text)} == {2}
