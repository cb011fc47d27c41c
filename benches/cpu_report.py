#!/usr/bin/env python3
# ============================================================================
# cpu_report.py  CPU time of every bench run of a sign-off
# ============================================================================
"""Lists the CPU time of each bench run from the run folders that signoff
leaves under the given folder: what a command bench prints (its cpu_s
total, or else the sum of its cpu_*_s parts) and what a plain deck prints
as cpu_deck_s. A run that printed neither is listed with the wall time
between its first and last file, marked so."""

import re
import sys
from pathlib import Path

BENCH_CPU = re.compile(r"^\s*(cpu\w*_s)\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def wall_seconds(folder):
    """Seconds between the first and the last file written in FOLDER."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else None


def run_cpu(folder):
    """CPU seconds that the bench of one run folder printed, or None where
    it printed none. A bench that prints its total as cpu_s and its parts
    beside it counts once."""
    printed = {}
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            for match in BENCH_CPU.finditer(log.read_text(errors="replace")):
                printed[match.group(1)] = float(match.group(2))
    if not printed:
        return None
    if "cpu_s" in printed:
        return printed["cpu_s"]
    return sum(printed.values())


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_report.py BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[1])
    if not root.is_dir():
        print(f"cpu_report: no folder {root}", file=sys.stderr)
        return 1
    runs = sorted({path.parent for path in root.glob("*/spec/*/*/*.log.cmd")})
    if not runs:
        print(f"cpu_report: no bench runs under {root}", file=sys.stderr)
        return 1
    total = 0.0
    benches = {}
    for folder in runs:
        cpu = run_cpu(folder)
        name = "/".join(folder.parts[-2:])
        kind = "CPU"
        if cpu is None:
            cpu, kind = wall_seconds(folder), "wall"
        if cpu is None:
            print(f"{name:70s}  not reported")
            continue
        total += cpu
        bench = "/".join([folder.parts[-4], folder.parts[-2]])
        runs_seconds = benches.setdefault(bench, [])
        runs_seconds.append(cpu)
        print(f"{name:70s}  {cpu:9.1f} s {kind}")

    print()
    print(f"{'bench':40s}  {'runs':>4s}  {'longest':>9s}  {'sum':>9s}")
    for bench, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"{bench:40s}  {len(seconds):4d}  {max(seconds):9.1f}  {sum(seconds):9.1f}")
    print(f"{'total':70s}  {total:9.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
