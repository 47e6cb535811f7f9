import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def junctions(lines):
    """Junction area on each node, summed over every device and its multiplier."""
    area = {}
    for fields in devices(lines):
        if "fet" not in fields[5]:
            continue
        params = dict(field.split("=") for field in fields[6:])
        count = float(params.get("m", 1))
        for node, part in ((fields[1], "ad"), (fields[3], "as")):
            area[node] = area.get(node, 0.0) + count * merge.number(params[part])
    return area


def test_fingers_become_one_device_with_their_count():
    lines = CASE.read_text().splitlines(keepends=True)
    merged = merge.merge(lines)
    fets = [fields for fields in devices(merged) if "fet" in fields[5]]
    assert len(fets) == 2
    assert "mult=3" in fets[0] and "m=3" in fets[0]
    assert "mult=1" in fets[1]


def test_every_node_keeps_its_junction_area():
    lines = CASE.read_text().splitlines(keepends=True)
    before, after = junctions(lines), junctions(merge.merge(lines))
    assert before.keys() == after.keys()
    for node in before:
        assert after[node] == pytest.approx(before[node], rel=1e-6)
    # the reversed finger's drain area lands on s, not on d
    assert after["d"] == pytest.approx(0.2 + 0.2 + 0.2 + 0.3)


def test_other_lines_pass_through_in_place():
    lines = CASE.read_text().splitlines(keepends=True)
    merged = merge.merge(lines)
    assert [line for line in merged if not line.startswith("X")] == [line for line in lines if not line.startswith("X")]
    assert any(re.match(r"X4 d s vss sky130_fd_pr__res_high_po_1p41", line) for line in merged)


def test_numbers_with_suffixes():
    assert merge.number("2.97232k") == pytest.approx(2972.32)
    assert merge.number("0.5u") == pytest.approx(0.5e-6)
    with pytest.raises(ValueError):
        merge.number("1.2x")


def test_unknown_parameters_fail():
    with pytest.raises(ValueError):
        merge.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2\n"])
