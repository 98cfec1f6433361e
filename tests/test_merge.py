import pytest

from layout import merge

HEAD = "* ring, extracted by Magic\n.subckt ring a g b vss\n"


def netlist(*lines, end=".ends ring\n"):
    return HEAD + "\n".join(lines) + "\n" + end


def test_fingers_with_swapped_drain_and_source_merge_with_their_mean_junctions():
    text = netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=6 w=1 l=0.15",
                   "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=7 ps=14 w=1 l=0.15",
                   "Cw0 a vss 1e-15")
    _, _, devices, capacitors = merge.parse(text)
    merged = merge.merge(devices)
    assert len(merged) == 1
    nets, model, params = merged[0]
    assert nets == ("a", "g", "b", "vss")
    assert params["m"] == "2"
    assert float(params["ad"]) == pytest.approx(4.0)
    assert float(params["as"]) == pytest.approx(4.0)
    assert float(params["pd"]) == pytest.approx(8.0)
    assert float(params["ps"]) == pytest.approx(8.0)
    assert capacitors == ["Cw0 a vss 1e-15"]


def test_other_sizes_nets_or_models_stay_apart():
    text = netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15",
                   "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=2 l=0.15",
                   "X2 a b g vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15",
                   "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=1 l=0.15",
                   "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=6.25",
                   "X5 b a vss sky130_fd_pr__res_high_po_0p35 l=6.25")
    merged = merge.merge(merge.parse(text)[2])
    assert len(merged) == 6
    assert all("m" not in params for _, _, params in merged)


def test_written_netlist_keeps_every_capacitor_and_the_ports():
    text = netlist(*[f"X{n} a g b vss sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15" for n in range(3)],
                   "Cw0 a vss 1e-15", "Cw1 b g 2e-16")
    header, subckt, devices, capacitors = merge.parse(text)
    out = merge.write(header, subckt, merge.merge(devices), capacitors)
    assert ".subckt ring a g b vss" in out
    assert out.count("\nX") == 1 and " m=3" in out
    assert "Cw0 a vss 1e-15" in out and "Cw1 b g 2e-16" in out
    assert out.rstrip().endswith(".ends")


@pytest.mark.parametrize("text", [
    "",
    HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    netlist("X0 a g b vss w=1 l=0.15"),
    netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 w=one l=0.15"),
    netlist("R0 a b 100"),
    netlist("Cw0 a vss"),
    netlist("Cw0 a vss one"),
    netlist(),
])
def test_missing_truncated_or_garbled_netlists_fail(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(merge.parse(text)[2])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
