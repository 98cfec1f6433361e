import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from khatune.model import mash

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("mash11.sv", "divider_modulus.sv", "fine_dither.sv")]
BENCH = ROOT / "tests" / "model" / "tb_sequence.sv"
CYCLES = 3000


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path_factory.mktemp("sequence") / "tb_sequence"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_sequence", "-o", str(path),
                           *map(str, SOURCES), str(BENCH)], capture_output=True, text=True, timeout=120)
    if done.returncode or done.stderr.strip():
        pytest.fail(f"iverilog exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return path


def rtl_sequence(image, n_int, fraction, word, cycles=CYCLES):
    done = subprocess.run(["vvp", "-N", str(image), f"+n_int={n_int}", f"+fraction={fraction}", f"+word={word}",
                           f"+cycles={cycles}"], capture_output=True, text=True, timeout=300)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("cycle ")]
    if done.returncode or len(rows) != cycles:
        pytest.fail(f"vvp gave {len(rows)} of {cycles} cycles:\n{done.stdout[-2000:]}{done.stderr}")
    table = np.array(rows, dtype=np.int64)
    cells = np.array([bin(value).count("1") for value in table[:, 2]])
    thermometer = np.isin(table[:, 2], [0, 1, 3, 7])
    if not thermometer.all():
        pytest.fail("dith is not a thermometer code")
    return table[:, 0], table[:, 1], cells


@pytest.mark.parametrize("n_int, fraction, word", [
    (10, 512, 33000),
    (10, 256, 128 * 256 + 3),
    (10, 1311, 200 * 256 + 255),
    (10, 32768, 1 * 256 + 128),
    (9, 0, 253 * 256 + 0),
    (12, 0, 128 * 256 + 77),
    (11, 65535, 64 * 256 + 1),
])
def test_twins_equal_the_rtl(image, n_int, fraction, word):
    p, fine, cells = rtl_sequence(image, n_int, fraction, word)
    twin_fine, twin_cells = mash.fine_dither(word, CYCLES)
    assert np.array_equal(mash.divider_moduli(n_int, fraction, CYCLES), p)
    assert np.array_equal(twin_fine, fine)
    assert np.array_equal(twin_cells, cells)


def test_twin_mean_is_the_fraction():
    moduli = mash.divider_moduli(10, 512, 32767 * 2) + 8
    assert moduli.mean() == pytest.approx(10 + 512 / 65536 + 2 ** -17, abs=1e-4)
    assert set(np.unique(moduli)) <= {9, 10, 11, 12}


def test_twin_catches_a_changed_sequence(image):
    p, _, _ = rtl_sequence(image, 10, 512, 33000, 200)
    twin = mash.divider_moduli(10, 512, 200)
    assert not np.array_equal(np.roll(twin, 1), p)
    assert not np.array_equal(mash.divider_moduli(10, 513, 200), p)
