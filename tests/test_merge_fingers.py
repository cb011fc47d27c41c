# ============================================================================
# test_merge_fingers.py  Parallel fingers merged into one device
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "integrator_fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        parsed = merge_fingers.parse_device(line)
        if parsed:
            name, nodes, model, parameters = parsed
            found[name] = (nodes, model, parameters)
    return found


@pytest.fixture
def merged():
    lines, fingers, written, dummies = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, written, dummies) == (6, 3, 1)
    return lines


def test_parallel_fingers_become_one_device_with_nf(merged):
    nodes, model, parameters = devices(merged)["X0"]
    assert nodes == ["out", "inp", "tail", "vss"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert parameters["w"] == pytest.approx(12.0)
    assert parameters["nf"] == 3
    assert "m" not in parameters


def test_swapped_fingers_keep_their_areas_on_their_nets(merged):
    parameters = devices(merged)["X0"][2]
    assert parameters["ad"] == pytest.approx(0.58 + 0.58 + 0.58)
    assert parameters["as"] == pytest.approx(0.87 + 0.87 + 0.58)
    assert parameters["pd"] == pytest.approx(3 * 4.29)


def test_another_length_stays_apart(merged):
    nodes, _, parameters = devices(merged)["X3"]
    assert parameters["l"] == pytest.approx(1.0)
    assert parameters["nf"] == 1
    assert sorted([nodes[0], nodes[2]]) == ["out", "tail"]


def test_tied_dummy_is_dropped_and_the_rest_passes(merged):
    assert "X4" not in devices(merged)
    assert "X5" in devices(merged)
    assert any(line.startswith("X6 ") for line in merged)
    assert any(line.startswith("C0 ") for line in merged)
    assert merged[-1].lower().startswith(".ends")


def test_a_device_with_a_multiplier_fails():
    lines = CASE.read_text().replace("w=10 l=2", "w=10 l=2 m=2").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_a_garbled_size_fails():
    lines = CASE.read_text().replace("w=6 l=0.75", "w=6u l=0.75").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_a_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
