# ============================================================================
# test_logic.py  Log parsing of the Icarus logic benches
# ============================================================================
import pytest

import logic

FINISH = "benches/munas_ctrl_tb.sv:360: $finish called at 92220000 (1ps)\n"


# ----------------------------------------------------------------------------
# Icarus bench logs
# ----------------------------------------------------------------------------
def test_bench_figures_in_order():
    text = ("case N=1: code 1388 no_tone 0 transfers 1\n"
            "logic_bench summary: cases = 36 failures = 0\n" + FINISH)
    assert logic.parse_log("bench", text) == {"cases": 36, "failures": 0}


def test_bench_failures_counted():
    text = ("FAIL N=2: code 772, expected 1388\n"
            "FAIL N=2: 1 phi2 transfers, expected 2\n"
            "logic_bench summary: cases = 5 failures = 2\n" + FINISH)
    figures = logic.parse_log("bench", text)
    assert figures["failures"] == 2
    assert figures["cases"] == 5


def test_bench_summary_disagreeing_with_its_lines_fails():
    text = ("FAIL N=2: code 772, expected 1388\n"
            "logic_bench summary: cases = 5 failures = 0\n" + FINISH)
    with pytest.raises(logic.BenchError):
        logic.parse_log("bench", text)


@pytest.mark.parametrize("text", [
    "",
    "case N=1: code 1388 no_tone 0 transfers 1\n",
    "logic_bench summary: cases = 36 failures = 0\n",
    "logic_bench summary: cases = 0 failures = 0\n" + FINISH,
    "logic_bench summary: cases = 36 failures = x\n" + FINISH,
    "logic_bench summary: cases = 36 failures = 0\n" * 2 + FINISH,
    "logic_bench: time limit reached\n",
])
def test_bench_unfinished_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_log("bench", text)


def test_reset_figures():
    text = ("UNKNOWN 1 clocks after release, step_clk stopped: 0110xx\n"
            "logic_reset summary: checked_bits = 832 unknown_outputs = 2\n" + FINISH)
    assert logic.parse_log("reset", text) == {"checked_bits": 832, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "logic_reset summary: checked_bits = 832 unknown_outputs = 3\n" + FINISH,
    "logic_reset summary: checked_bits = 832\n" + FINISH,
    "UNKNOWN in reset, 3 clocks, tone running: x\n",
])
def test_reset_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_log("reset", text)
