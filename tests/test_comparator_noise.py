# ============================================================================
# test_comparator_noise.py  Input pair taken from the comparator netlist
# ============================================================================
import re
from pathlib import Path

import pytest

import comparator_noise as bench

CASE = Path(__file__).resolve().parent / "cases" / "comparator_strongarm.spice"


@pytest.fixture
def netlist():
    return CASE.read_text()


def device_line(subcircuit_text, name):
    for line in subcircuit_text.splitlines():
        if line.split()[0] == name:
            return line
    raise AssertionError(f"{name} not in the copied pair")


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------
def test_pair_of_the_strongarm(netlist):
    pair = bench.find_input_pair(netlist)
    assert [d["name"] for d in pair["pair"]["p"]] == ["XM1"]
    assert [d["name"] for d in pair["pair"]["n"]] == ["XM2"]
    assert [d["name"] for d in pair["cascodes"]["p"]] == ["XM11"]
    assert [d["name"] for d in pair["cascodes"]["n"]] == ["XM12"]
    assert [d["name"] for d in pair["tail_devices"]] == ["XM0"]
    assert pair["tail"] == "tail"
    assert pair["drains"] == {"p": "casp", "n": "casn"}
    assert pair["held"] == {"p": "intp", "n": "intn"}


def test_copied_devices_keep_their_sizes_and_map_their_nodes(netlist):
    text = bench.pair_subcircuit(bench.find_input_pair(netlist))
    assert text.splitlines()[0] == ".subckt munas_comparator_pair vdd vss inp inn outp outn"
    assert device_line(text, "XM1").startswith("XM1 casp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1")
    assert device_line(text, "XM2").startswith("XM2 casn inn tail vss sky130_fd_pr__nfet_01v8_lvt")
    assert device_line(text, "XM11").startswith("XM11 outp vdd casp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2")
    assert device_line(text, "XM0").startswith("XM0 tail vdd vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42")
    assert "nrs='0.29 / W'" in device_line(text, "XM1")
    assert len(text.splitlines()) == 7


def test_a_resized_side_follows_its_own_gate(netlist):
    resized = re.sub(r"(XM2 casn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15) W=2",
                     r"\1 W=5", netlist)
    text = bench.pair_subcircuit(bench.find_input_pair(resized))
    assert " W=2 " in device_line(text, "XM1")
    assert " W=5 " in device_line(text, "XM2")


def test_sides_do_not_depend_on_device_order(netlist):
    swapped = netlist.replace("XM1 casp inp tail", "XM1 casp inn tail")
    swapped = swapped.replace("XM2 casn inn tail", "XM2 casn inp tail")
    pair = bench.find_input_pair(swapped)
    assert [d["name"] for d in pair["pair"]["p"]] == ["XM2"]
    assert pair["held"] == {"p": "intn", "n": "intp"}


def test_pair_without_cascodes_is_held_at_its_drains(netlist):
    plain = netlist.replace("XM11 intp vdd casp", "XM11 intp clk casp")
    plain = plain.replace("XM12 intn vdd casn", "XM12 intn clk casn")
    pair = bench.find_input_pair(plain)
    assert pair["cascodes"] == {"p": [], "n": []}
    assert pair["held"] == {"p": "casp", "n": "casn"}


def test_describe_names_every_device(netlist):
    text = bench.describe(bench.find_input_pair(netlist))
    assert re.findall(r"XM\d+", text) == ["XM1", "XM2", "XM11", "XM12", "XM0"]


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_cell_fails(netlist):
    with pytest.raises(bench.PairError, match="no complete subcircuit"):
        bench.find_input_pair(netlist.replace("munas_comparator", "other_cell"))


def test_cut_netlist_fails(netlist):
    with pytest.raises(bench.PairError):
        bench.find_input_pair(netlist[: netlist.index(".ends")])


def test_empty_netlist_fails():
    with pytest.raises(bench.PairError):
        bench.find_input_pair("")


def test_cell_without_a_pair_fails(netlist):
    with pytest.raises(bench.PairError, match="no input device"):
        bench.find_input_pair(netlist.replace("XM1 casp inp tail", "XM1 casp vdd tail"))


def test_pmos_pair_fails(netlist):
    text = netlist.replace("casp inp tail vss sky130_fd_pr__nfet_01v8_lvt",
                           "casp inp tail vdd sky130_fd_pr__pfet_01v8_lvt")
    with pytest.raises(bench.PairError, match="not NMOS"):
        bench.find_input_pair(text)


def test_pair_without_a_shared_source_fails(netlist):
    with pytest.raises(bench.PairError, match="shared|single source"):
        bench.find_input_pair(netlist.replace("XM2 casn inn tail", "XM2 casn inn tail2"))


def test_pair_without_a_tail_fails(netlist):
    with pytest.raises(bench.PairError, match="no tail"):
        bench.find_input_pair(netlist.replace("XM0 tail vdd vss vss", "XM0 tail vdd clk vss"))


def test_tail_on_a_bias_node_fails(netlist):
    with pytest.raises(bench.PairError, match="gated by"):
        bench.find_input_pair(netlist.replace("XM0 tail vdd vss vss", "XM0 tail nbias vss vss"))


def test_pair_reaching_outside_fails(netlist):
    text = netlist.replace("XM1 casp inp tail vss", "XM1 casp inp tail nwell")
    with pytest.raises(bench.PairError, match="outside the pair"):
        bench.pair_subcircuit(bench.find_input_pair(text))


def test_stray_continuation_fails():
    with pytest.raises(bench.PairError, match="continuation"):
        bench.logical_lines("+ W=2\n.subckt munas_comparator vdd vss inp inn clk cmp\n.ends\n")


# ----------------------------------------------------------------------------
# kit cells
# ----------------------------------------------------------------------------
LIBRARY = """* small library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_kit_cells_are_copied_in_order():
    text = bench.kit_cells(LIBRARY)
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert names == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"]
    assert "sky130_fd_sc_hd__inv_1" not in text
    assert text.count(".ends") == 2
    assert "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt" in text


def test_missing_kit_cell_fails():
    with pytest.raises(bench.PairError, match="inv_2"):
        bench.kit_cells(LIBRARY.split(".subckt sky130_fd_sc_hd__inv_2")[0])
