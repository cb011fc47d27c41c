# ============================================================================
# test_logic_flow.py  Report parsing of the logic flow script
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

FLOW_SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "logic_flow.py"
spec = importlib.util.spec_from_file_location("logic_flow", FLOW_SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------
DRC_TWO = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_drc_report_counts_entries():
    assert flow.parse_drc_report(DRC_TWO) == 2
    assert flow.parse_drc_report("") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report("bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2\n")


def test_route_log_takes_the_last_count():
    text = ("[INFO DRT-0199]   Number of violations = 41.\n"
            "[INFO DRT-0199]   Number of violations = 3.\n"
            "[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.parse_route_log(text) == 0
    assert flow.parse_route_log(text.replace("= 0.", "= 7.")) == 7


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = 3.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_log_unfinished_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


STA_LOG = """\
Startpoint: _412_ (rising edge-triggered flip-flop clocked by clk_sar)
MUNAS_UNCHECKED 0
MUNAS_SETUP_SLACK 12.3456
MUNAS_HOLD_SLACK -0.0420
"""


def test_slacks_keep_their_sign_and_kind():
    assert flow.parse_slacks(STA_LOG) == {"setup": pytest.approx(12.3456),
                                          "hold": pytest.approx(-0.042)}
    swapped = STA_LOG.replace("SETUP", "TEMP").replace("HOLD", "SETUP").replace("TEMP", "HOLD")
    assert flow.parse_slacks(swapped) == {"setup": pytest.approx(-0.042),
                                          "hold": pytest.approx(12.3456)}


@pytest.mark.parametrize("text", [
    "",
    STA_LOG.replace("MUNAS_HOLD_SLACK -0.0420\n", ""),
    STA_LOG.replace("12.3456", "INF"),
    STA_LOG.replace("12.3456", "1e30"),
    STA_LOG.replace("MUNAS_UNCHECKED 0", "MUNAS_UNCHECKED 2"),
    STA_LOG.replace("MUNAS_UNCHECKED 0\n", ""),
    STA_LOG + "MUNAS_SETUP_SLACK 3.0\n",
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)
