#!/usr/bin/env python3
# ============================================================================
# logic.py  munas_ctrl benches in Icarus, bench and reset
# ============================================================================
"""Usage: logic.py bench|reset. Builds and runs one Icarus testbench of
munas_ctrl and prints its figures as 'name = value'. Exits non-zero, with no
figure, when the build fails or the run stops before its summary."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "munas_ctrl.sv"

BENCHES = {
    "bench": {
        "source": ROOT / "benches" / "munas_ctrl_tb.sv",
        "top": "munas_ctrl_tb",
        "summary": r"^logic_bench summary: cases = (\d+) failures = (\d+)\s*$",
        "figures": ("cases", "failures"),
        "miss": r"^FAIL ",
    },
    "reset": {
        "source": ROOT / "benches" / "munas_ctrl_reset_tb.sv",
        "top": "munas_ctrl_reset_tb",
        "summary": r"^logic_reset summary: checked_bits = (\d+) unknown_outputs = (\d+)\s*$",
        "figures": ("checked_bits", "unknown_outputs"),
        "miss": r"^UNKNOWN ",
    },
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
def parse_log(kind, text):
    """Figures from a finished run's output. The summary must appear once,
    with its count of misses matching the lines that report them."""
    bench = BENCHES[kind]
    found = re.findall(bench["summary"], text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{kind}: expected one summary line, found {len(found)}")
    figures = {name: int(value) for name, value in zip(bench["figures"], found[0])}
    total, misses = figures[bench["figures"][0]], figures[bench["figures"][1]]
    if total == 0:
        raise BenchError(f"{kind}: the run checked nothing")
    if not re.search(r"\$finish called", text):
        raise BenchError(f"{kind}: the run did not reach \\$finish")
    reported = len(re.findall(bench["miss"], text, re.MULTILINE))
    if kind == "bench" and reported != misses:
        raise BenchError(f"{kind}: summary counts {misses} failures, log reports {reported}")
    if kind == "reset" and misses > 0 and reported == 0:
        raise BenchError(f"{kind}: summary counts unknown bits that the log never reports")
    return figures


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def run(kind, work):
    bench = BENCHES[kind]
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{bench['top']}.vvp"
    if image.exists():
        image.unlink()

    # bench first, so that its timescale also holds for the RTL
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         "-s", bench["top"], str(bench["source"]), str(RTL)],
        capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"{kind}: iverilog failed\n{build.stdout}{build.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=work)
    log = result.stdout + result.stderr
    (work / f"{kind}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{kind}: vvp exited with status {result.returncode}\n{log}")
    return log


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError("usage: logic.py bench|reset")
    kind = argv[1]
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / f"icarus_{kind}")
    log = run(kind, work)
    for line in log.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line, file=sys.stderr)
    for name, value in parse_log(kind, log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
