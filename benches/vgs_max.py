#!/usr/bin/env python3
"""vgs_max: the largest gate-to-source voltage, either sign, of any transistor of the power stage over a run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
GROUND = {"0", "gnd"}


class Failure(Exception):
    pass


def subckts(texts):
    """Each .subckt of the netlists: name -> (ports, body lines), and the top level under None, continuation lines
    joined, comments dropped."""
    found = {None: ([], [])}
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name, ports, body = words[1].lower(), words[2:], []
            elif key == ".ends" and name:
                found[name] = (ports, body)
                name = None
            elif name:
                body.append(words)
            elif key != ".ends":
                found[None][1].append(words)
    return found


def instance(cells, parent, child):
    """The one instance of subckt `child` in `parent` (None: the top level): its name and nets, in lower case."""
    hits = [w for w in cells[parent][1] if w[0][0] in "xX" and len(w) > 2 and w[-1].lower() == child]
    if len(hits) != 1:
        raise Failure(f"{len(hits)} instances of {child} in {parent or 'the top level'}, not one")
    return hits[0][0].lower(), [n.lower() for n in hits[0][1:-1]]


def devices(deck_text, cell_texts, top="celhys", stage="powerstage"):
    """Every transistor of the power stage: (name, gate vector, source vector), vectors as ngspice names them."""
    cells = subckts([deck_text] + cell_texts)
    for need in (top, stage):
        if need not in cells:
            raise Failure(f"no .subckt {need} in the netlists")
    xtop, top_nets = instance(cells, None, top)
    xstage, stage_nets = instance(cells, top, stage)
    top_ports = [p.lower() for p in cells[top][0]]
    stage_ports = [p.lower() for p in cells[stage][0]]
    if len(top_nets) != len(top_ports) or len(stage_nets) != len(stage_ports):
        raise Failure("an instance's net count differs from its subckt's ports")

    def in_top(net):
        net = net.lower()
        if net in GROUND:
            return None
        if net in top_ports:
            outer = top_nets[top_ports.index(net)]
            return None if outer in GROUND else f"v({outer})"
        return f"v({xtop}.{net})"

    def vector(net):
        net = net.lower()
        if net in GROUND:
            return None
        if net in stage_ports:
            return in_top(stage_nets[stage_ports.index(net)])
        return f"v({xtop}.{xstage}.{net})"

    found = []
    for words in cells[stage][1]:
        if words[0][0] in "xXmM" and len(words) > 5 and words[5].lower() in FETS:
            found.append((words[0], words[2], words[3], vector(words[2]), vector(words[3])))
    if not found:
        raise Failure(f"no transistor in {stage}")
    return found


def read_raw(path):
    """ngspice's binary raw file: {vector name: numpy array}."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise Failure(f"{path}: not a binary raw file")
    head = data[:mark].decode(errors="replace")
    try:
        nvar = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        npts = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
        names = [line.split()[1].lower() for line in head.split("Variables:\n", 1)[1].strip().splitlines()]
    except (TypeError, IndexError, ValueError):
        raise Failure(f"{path}: garbled header")
    if len(names) != nvar or npts < 2:
        raise Failure(f"{path}: {len(names)} names for {nvar} variables, {npts} points")
    body = data[mark + 8:]
    if len(body) != 8 * nvar * npts:
        raise Failure(f"{path}: {len(body)} bytes of data, not {8 * nvar * npts}")
    values = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(values)):
        raise Failure(f"{path}: values that are not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def worst(devs, waves):
    time = waves.get("time")
    if time is None:
        raise Failure("no time vector in the raw file")
    zero = np.zeros_like(time)
    missing = sorted({v for d in devs for v in d[3:] if v is not None and v not in waves})
    if missing:
        raise Failure(f"{len(missing)} vectors not saved: {' '.join(missing[:8])}")
    best = None
    for name, gate, source, vg, vs in devs:
        vgs = (waves[vg] if vg else zero) - (waves[vs] if vs else zero)
        k = int(np.argmax(np.abs(vgs)))
        if best is None or abs(vgs[k]) > abs(best[3]):
            best = (name, gate, source, float(vgs[k]), float(time[k]))
    return best


def main():
    run = os.environ.get("SIGNOFF_DIR", "")
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--raw", default=os.path.join(run, "vgs.raw"))
    ap.add_argument("--deck", default=os.path.join(run, "run.sp"))
    ap.add_argument("--cells", nargs="*", default=[os.path.join(run, "cells.spice")])
    args = ap.parse_args()
    try:
        for path in [args.raw, args.deck] + args.cells:
            if not Path(path).is_file():
                raise Failure(f"no file {path}")
        devs = devices(Path(args.deck).read_text(), [Path(p).read_text() for p in args.cells])
        name, gate, source, vgs, at = worst(devs, read_raw(args.raw))
    except Failure as e:
        print(f"vgs_max: {e}")
        return 1
    print(f"vgs_max: {name} (gate {gate}, source {source}) {vgs:+.4f} V at {at * 1e6:.4f} us, "
          f"of {len(devs)} transistors")
    print(f"vgs_max = {abs(vgs):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
