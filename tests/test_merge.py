# ---------------------------------------------------------------------------
# test_merge.py : merging of parallel units in an extracted netlist
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def merged_cards(cases):
    lines = (cases / "merge_units.spice").read_text().splitlines()
    return [line for line in merge.merge(lines) if line.startswith(("X", "C"))]


def test_parallel_units_become_one_device(cases):
    cards = merged_cards(cases)
    slice_ = [card for card in cards if " A " in card]
    assert len(slice_) == 1
    assert "m=3 mult=3" in slice_[0]


def test_flipped_unit_keeps_the_junction_areas(cases):
    words = dict(w.split("=") for w in [c for c in merged_cards(cases) if " A " in c][0].split()[6:])
    # the merged card names its ends in sorted order (S, then Y); S carries
    # 0.29 um2 and Y 0.145 um2 in every unit once the second is turned round
    assert abs(float(words["ad"]) - 0.29) < 1e-9
    assert abs(float(words["as"]) - 0.145) < 1e-9


def test_other_devices_are_copied(cases):
    cards = merged_cards(cases)
    assert any(" B " in card and " m=" not in card for card in cards)
    assert "X4 Y VSS sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6" in cards
    assert "C0 Y VSS 1.21k" in cards


def test_scale_letters_are_read():
    assert merge.number("1.21188k") == 1211.88
    assert merge.number("0.5") == 0.5
