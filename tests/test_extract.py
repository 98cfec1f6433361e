import pytest

from layout import extract

MAGIC = """* NGSPICE file created from flat.ext - technology: sky130A

.subckt flat
X0 a_10_20# label1x label2x label2x sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 label3x a_10_20# label2x label2x sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 a_10_20# label2x {first}
C1 label2x a_10_20# 0.5f
C2 label1x label3x {second} $ **FLOATING
.ends
"""
NAMED = """* ring, extracted by Magic
.subckt ring s1 s2 vss
X0 xa s1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 s2 xa vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 s1 s2 1e-16
Cw1 vss xa 1.5e-15
.ends ring
"""


def test_corner_capacitors_take_signoffs_names_and_sum_per_pair():
    text = extract.corner_netlist("hrhc", MAGIC.format(first="1.5f", second="0.2p"),
                                  MAGIC.format(first="1f", second="0.1f"), NAMED)
    lines = text.splitlines()
    assert lines[0] == "* ring, extracted by Magic with style ngspice(hrhc)"
    assert lines[1] == ".subckt ring s1 s2 vss"
    assert [line for line in lines if line.startswith("X")] == [line for line in NAMED.splitlines() if line[:1] == "X"]
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors == {("s1", "s2"): pytest.approx(2e-13), ("vss", "xa"): pytest.approx(2e-15)}
    assert lines[-1] == ".ends ring"


def test_zero_capacitors_are_dropped():
    text = extract.corner_netlist("lrlc", MAGIC.format(first="0.5f", second="0f"),
                                  MAGIC.format(first="1f", second="0.1f"), NAMED)
    assert not [line for line in text.splitlines() if line.startswith("C") and "s1" in line]


@pytest.mark.parametrize("corner", [
    MAGIC.format(first="1f", second="0.1f").replace("w=0.42 l=0.15\nX1", "w=0.5 l=0.15\nX1"),
    MAGIC.format(first="1f", second="0.1f").replace("C1 label2x a_10_20#", "C1 label2x a_99_99#"),
    MAGIC.format(first="1f", second="0.1x"),
    MAGIC.format(first="1f", second="0.1f").replace("X1 ", "R1 "),
])
def test_other_devices_unknown_nets_or_garbled_lines_fail(corner):
    with pytest.raises(extract.ExtractError):
        extract.corner_netlist("hrhc", corner, MAGIC.format(first="1f", second="0.1f"), NAMED)


def write(path, stage):
    path.write_text(NAMED.replace("Cw0 s1 s2 1e-16", f"Cw0 s1 vss {stage}\nCw2 s2 vss {stage}\nCw3 s3 vss {stage}"))
    return path


def test_check_needs_more_wiring_at_ss_and_less_at_ff(tmp_path, capsys):
    typical, slow, fast = (write(tmp_path / f"{name}.spice", value)
                           for name, value in (("tt", "2e-13"), ("ss", "3e-13"), ("ff", "1.5e-13")))
    extract.check(typical, slow, fast)
    assert "ss: 2 device lines, wiring s1 300.0 fF" in capsys.readouterr().out
    with pytest.raises(extract.ExtractError):
        extract.check(typical, fast, slow)


def test_check_needs_the_same_devices(tmp_path):
    typical, slow, fast = (write(tmp_path / f"{name}.spice", value)
                           for name, value in (("tt", "2e-13"), ("ss", "3e-13"), ("ff", "1.5e-13")))
    slow.write_text(slow.read_text().replace("w=0.42", "w=0.5", 1))
    with pytest.raises(extract.ExtractError):
        extract.check(typical, slow, fast)
