#!/usr/bin/env python3
# ============================================================================
# comparator_noise.py  Comparator noise from the cell's own input pair
# ============================================================================
"""Copies the input pair, its cascodes and the tail out of the comparator's
netlist into a subcircuit of their own, then runs comparator_noise.sp with
that subcircuit in place of the pair."""

import os
import re
import sys
from pathlib import Path

import munas_sim as sim

CELL = "munas_comparator"
PAIR_CELL = "munas_comparator_pair"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
FIGURES = ("noise_mv_rms", "t_int_ns", "resolve_ns", "kick_fc")
MOSFET_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.IGNORECASE)


class PairError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PairError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of the subcircuit NAME."""
    body, ports = None, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            body = []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise PairError(f"no complete subcircuit {name} in the netlist")


def mosfets(lines):
    """Kit MOSFET instances as dicts: name, drain, gate, source, bulk, model,
    kind (n or p) and the parameter text."""
    devices = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) != 5:
            continue
        model = positional[4]
        match = MOSFET_MODEL.match(model)
        if not match:
            continue
        params = " ".join(words[1 + len(positional):])
        devices.append({"name": words[0], "drain": positional[0], "gate": positional[1],
                        "source": positional[2], "bulk": positional[3], "model": model,
                        "kind": match.group(1).lower(), "params": params})
    return devices


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
def find_input_pair(text, cell=CELL):
    """The comparator's NMOS input pair with its cascodes and tail, found by
    connection: gates on the cell's third and fourth ports, one shared
    source, a cascode gated by vdd on each drain (optional), and a tail
    from the shared source to vss gated by vdd or the clock."""
    ports, lines = subcircuit(text, cell)
    if len(ports) < 5:
        raise PairError(f"{cell} has {len(ports)} ports, expected vdd vss inp inn clk ...")
    vdd, vss, inp, inn, clk = (port.lower() for port in ports[:5])
    devices = mosfets(lines)

    sides = {"p": [d for d in devices if d["gate"].lower() == inp],
             "n": [d for d in devices if d["gate"].lower() == inn]}
    for side, group in sides.items():
        if not group:
            raise PairError(f"no input device gated by {inp if side == 'p' else inn}")
        if any(device["kind"] != "n" for device in group):
            raise PairError("the input pair is not NMOS")

    pair = sides["p"] + sides["n"]
    shared = set.intersection(*({d["drain"].lower(), d["source"].lower()} for d in pair))
    if len(shared) != 1:
        raise PairError("the input devices share no single source node")
    tail = shared.pop()
    if tail in (vdd, vss, inp, inn, clk):
        raise PairError(f"the input devices' common node is the port {tail}")

    drains = {}
    for side, group in sides.items():
        nodes = {d["source"].lower() if d["drain"].lower() == tail else d["drain"].lower()
                 for d in group}
        if len(nodes) != 1:
            raise PairError(f"the {side} side of the pair has {len(nodes)} drain nodes")
        drains[side] = nodes.pop()
    if drains["p"] == drains["n"]:
        raise PairError("both sides of the pair share one drain")

    used = {d["name"] for d in pair}
    cascodes, held = {}, {}
    for side, drain in drains.items():
        group = [d for d in devices if d["name"] not in used and d["gate"].lower() == vdd
                 and drain in (d["drain"].lower(), d["source"].lower())]
        tops = {d["source"].lower() if d["drain"].lower() == drain else d["drain"].lower()
                for d in group}
        if len(tops) > 1:
            raise PairError(f"the {side} cascode has {len(tops)} drain nodes")
        cascodes[side] = group
        held[side] = tops.pop() if tops else drain
        used.update(d["name"] for d in group)

    tail_devices = [d for d in devices if d["name"] not in used
                    and {d["drain"].lower(), d["source"].lower()} == {tail, vss}]
    if not tail_devices:
        raise PairError("no tail device from the pair's source to vss")
    for device in tail_devices:
        if device["gate"].lower() not in (vdd, clk):
            raise PairError(f"tail {device['name']} is gated by {device['gate']}, not vdd or the clock")

    return {"ports": {"vdd": vdd, "vss": vss, "inp": inp, "inn": inn, "clk": clk},
            "tail": tail, "drains": drains, "held": held,
            "pair": sides, "cascodes": cascodes, "tail_devices": tail_devices}


def pair_subcircuit(pair):
    """The copied devices as subcircuit PAIR_CELL (vdd vss inp inn outp outn),
    biased as at the start of evaluation: the clock at vdd and the cascode
    drains brought out so that the bench can hold them at vdd."""
    ports = pair["ports"]
    rename = {ports["vdd"]: "vdd", ports["vss"]: "vss", ports["inp"]: "inp",
              ports["inn"]: "inn", ports["clk"]: "vdd",
              pair["held"]["p"]: "outp", pair["held"]["n"]: "outn",
              pair["tail"]: "tail"}
    for side in ("p", "n"):
        rename.setdefault(pair["drains"][side], "cas" + side)

    devices = (pair["pair"]["p"] + pair["pair"]["n"] + pair["cascodes"]["p"]
               + pair["cascodes"]["n"] + pair["tail_devices"])
    lines = [f".subckt {PAIR_CELL} vdd vss inp inn outp outn"]
    for device in devices:
        nodes = []
        for role in ("drain", "gate", "source", "bulk"):
            node = device[role].lower()
            if node not in rename:
                raise PairError(f"{device['name']} {role} on {device[role]}, outside the pair")
            nodes.append(rename[node])
        lines.append(" ".join([device["name"], *nodes, device["model"], device["params"]]))
    lines.append(f".ends {PAIR_CELL}")
    return "\n".join(lines) + "\n"


def describe(pair):
    def names(group):
        return " ".join(d["name"] for d in group) or "none"

    return (f"input pair {names(pair['pair']['p'])} / {names(pair['pair']['n'])}, "
            f"cascodes {names(pair['cascodes']['p'])} / {names(pair['cascodes']['n'])}, "
            f"tail {names(pair['tail_devices'])}")


# ----------------------------------------------------------------------------
# Kit cells of the bench
# ----------------------------------------------------------------------------
def kit_cells(library_text, names=KIT_CELLS):
    """The named subcircuits of a kit SPICE library, verbatim."""
    found, current, wanted = {}, None, {name.lower() for name in names}
    for raw in library_text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = [raw]
            found_name = words[1].lower()
        elif current is not None:
            current.append(raw)
            if words and words[0].lower() == ".ends":
                found[found_name] = "\n".join(current)
                current = None
    missing = wanted - set(found)
    if missing:
        raise PairError("kit library lacks " + ", ".join(sorted(missing)))
    return "\n".join(found[name.lower()] for name in names) + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(env):
    folder = Path(env["dir"])
    pair = find_input_pair(Path(env["netlist"]).read_text())
    print(describe(pair))
    (folder / "comparator_pair.spice").write_text(pair_subcircuit(pair))

    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / "kit_cells.spice").write_text(kit_cells(library.read_text()))

    template = (sim.ROOT / "benches" / "comparator_noise.sp").read_text().splitlines()
    deck = [template[0],
            f".include {env['header']}",
            f".include {env['netlist']}",
            ".include kit_cells.spice",
            *template[1:]]
    output, cpu = sim.run_deck("\n".join(deck) + "\n", folder, "comparator_noise")
    figures = sim.parse_figures(output)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise sim.SimulationError("no figure for " + ", ".join(missing))
    figures["cpu_s"] = cpu
    return figures


def main():
    figures = run(sim.bench_environment())
    for name in (*FIGURES, "cpu_s"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, PairError, OSError) as error:
        print(f"comparator_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
