import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import ring, rules

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "faults" / "ring_resistor_head_at_poly_end.patch"


def write(path, npc_margin=None, contact_on_poly=True):
    """one 0.17 um contact on a poly pad, with nitride poly cut around it by npc_margin (None: none)"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = {name: layout.layer(*pair) for name, pair in (("licon", rules.LICON), ("poly", rules.POLY),
                                                          ("npc", rules.NPC))}
    if contact_on_poly:
        top.shapes(layer["poly"]).insert(db.DBox(-0.165, -0.165, 0.165, 0.165))
    top.shapes(layer["licon"]).insert(db.DBox(-0.085, -0.085, 0.085, 0.085))
    if npc_margin is not None:
        half = 0.085 + npc_margin
        top.shapes(layer["npc"]).insert(db.DBox(-half, -half, half, half))
    layout.write(str(path))
    return path


def test_a_contact_enclosed_by_the_rule_passes(tmp_path):
    assert rules.main([str(write(tmp_path / "a.gds", 0.1))]) == 0


@pytest.mark.parametrize("margin", [0.095, None])
def test_a_contact_enclosed_by_less_or_not_at_all_fails(tmp_path, margin):
    contacts, places = rules.licon15(write(tmp_path / "a.gds", margin))
    assert contacts == 1
    assert places
    assert rules.main([str(tmp_path / "a.gds")]) == 1


def test_a_layout_with_no_contact_on_poly_or_no_file_cannot_be_judged(tmp_path):
    assert rules.main([str(write(tmp_path / "a.gds", 0.1, contact_on_poly=False))]) == 2
    assert rules.main([str(tmp_path / "missing.gds")]) == 2


def test_the_drawn_ring_meets_licon15(tmp_path):
    ring.main(tmp_path / "ring.gds")
    contacts, places = rules.licon15(tmp_path / "ring.gds")
    assert contacts > 500
    assert places == []


def test_the_planted_resistor_head_at_the_poly_end_fails_licon15(tmp_path):
    """the planted bug moves each resistor segment's upper cut flush with its poly's end, one place a segment"""
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "ring.py", copy / "layout" / "ring.py")
    subprocess.run(["git", "apply", str(PLANTED)], cwd=copy, check=True)
    subprocess.run([sys.executable, str(copy / "layout" / "ring.py"), str(tmp_path / "ring.gds")], check=True)
    _, places = rules.licon15(tmp_path / "ring.gds")
    assert len(places) == resistor_segments(tmp_path / "ring.gds") > 0
    assert rules.main([str(tmp_path / "ring.gds")]) == 1


def resistor_segments(gds):
    """half the contacts on poly inside the poly resistor marker, two heads a segment"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    heads = (rules.region(layout, top, rules.LICON) & rules.region(layout, top, rules.POLY)
             & rules.region(layout, top, ring.LAYERS["rpm"]))
    return heads.count() // 2
