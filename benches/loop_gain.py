#!/usr/bin/env python3
"""loop_gain CELL DEVICE NET DECK: a loop of a cell cut open at one gate, and a loop-gain deck run on it.

The cell under test is copied as CELL_open, with DEVICE's gate moved from NET to a new net NETb and both sides of
the cut as two more ports (NET, NETb). Run by signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD),
or by hand from the project's root on build/models_tt.spice and build/cells/CELL.spice. Exits non-zero when
ngspice fails or prints no loop figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                         r"non-existent node|measure .* failed|out of interval|Unable to open", re.I)


def open_cell(netlist, cell="oneshot", device="XM7", net="g"):
    """The cell's subcircuit with the device's gate moved from net to net + "b", named CELL_open, with net (unless
    it is a port already) and net + "b" added as ports."""
    lines = netlist.splitlines()
    # join continuation lines, so each device is one line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    # DEVICE as DRAIN:SOURCE cuts every transistor between those nets with its gate on NET (an extracted cell
    # names its devices X0, X1 and splits one schematic device into its units)
    pair = set(device.split(":")) if ":" in device else None
    out, inside, cut = [], False, 0
    for line in joined:
        words = line.split()
        if words and words[0].lower() in (".subckt", "**.subckt") and words[1] == cell:
            inside = True
            ports = words[2:] + ([] if net in words[2:] else [net]) + [net + "b"]
            out.append(f".subckt {cell}_open " + " ".join(ports))
            continue
        if not inside:
            continue
        if words and words[0].lower() in (".ends", "**.ends"):
            out.append(".ends")
            break
        if words and words[0].upper() == device.upper():
            if words[2] != net:
                raise SystemExit(f"loop_gain: {device}'s gate is not on net {net}: " + line)
            words[2] = net + "b"
            cut += 1
            line = " ".join(words)
        elif pair and len(words) > 4 and words[0][0] in "xXmM" and words[2] == net and {words[1], words[3]} == pair:
            words[2] = net + "b"
            cut += 1
            line = " ".join(words)
        out.append(line)
    if cut == 0 or (cut > 1 and not pair):
        raise SystemExit(f"loop_gain: no {device} in the {cell} netlist")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        raise SystemExit("usage: loop_gain.py CELL DEVICE NET DECK")
    cell, device, net, deck_path = argv
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = ROOT / "build" / "models_tt.spice"
        netlist = ROOT / "build" / "cells" / f"{cell}.spice"
        folder = ROOT / "build" / f"{cell}_loop"
        vdd = 3.3
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}_open.spice").write_text(open_cell(netlist.read_text(), cell, device, net))

    deck = (ROOT / deck_path).read_text()
    deck = deck.replace(".include build/models_tt.spice", f".include {header}")
    deck = deck.replace(f".include build/cells/{cell}_open.spice", f".include {folder / (cell + '_open.spice')}")
    deck = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", deck, flags=re.M)
    (folder / "loop.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "loop.log").write_text(log)
    bad = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
    if run.returncode != 0 or bad:
        print("\n".join(bad) or log[-2000:])
        raise SystemExit(f"loop_gain: ngspice failed (exit {run.returncode})")
    figures = [line for line in log.splitlines() if re.match(r"^[a-z_0-9]+ = [-+0-9.eE]+$", line.strip())]
    if not any(line.startswith("loop_margin_db") for line in figures):
        raise SystemExit("loop_gain: no loop-gain figure in the log")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
