#!/usr/bin/env python3
"""oneshot_loop: the one-shot's replica loop cut open at the gate of M7, and benches/oneshot_loop.sp run on it.

The cell under test is copied as oneshot_open, with the gate of M7 on a new net gb and both sides of the cut as
two more ports. Run by signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD), or by hand from the
project's root on build/models_tt.spice and build/cells/oneshot.spice. Exits non-zero when ngspice fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "oneshot_loop.sp"
SPICE_ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                         r"non-existent node|measure .* failed|out of interval|Unable to open", re.I)


def open_cell(netlist):
    """The oneshot subcircuit with M7's gate moved to gb, named oneshot_open, g and gb added as ports."""
    lines = netlist.splitlines()
    # join continuation lines, so each device is one line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, inside, cut = [], False, 0
    for line in joined:
        words = line.split()
        if words and words[0].lower() in (".subckt", "**.subckt") and words[1] == "oneshot":
            inside = True
            out.append(".subckt oneshot_open " + " ".join(words[2:]) + " g gb")
            continue
        if not inside:
            continue
        if words and words[0].lower() in (".ends", "**.ends"):
            out.append(".ends")
            break
        if words and words[0].upper() == "XM7":
            if words[2] != "g":
                raise SystemExit("oneshot_loop: M7's gate is not on net g: " + line)
            words[2] = "gb"
            cut += 1
            line = " ".join(words)
        out.append(line)
    if cut != 1:
        raise SystemExit("oneshot_loop: no M7 in the oneshot netlist")
    return "\n".join(out) + "\n"


def main():
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = ROOT / "build" / "models_tt.spice"
        netlist = ROOT / "build" / "cells" / "oneshot.spice"
        folder = ROOT / "build" / "oneshot_loop"
        vdd = float(sys.argv[1]) if len(sys.argv) > 1 else 3.3
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "oneshot_open.spice").write_text(open_cell(netlist.read_text()))

    deck = DECK.read_text()
    deck = deck.replace(".include build/models_tt.spice", f".include {header}")
    deck = deck.replace(".include build/cells/oneshot.spice", "")
    deck = deck.replace(".include build/cells/oneshot_open.spice", f".include {folder / 'oneshot_open.spice'}")
    deck = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", deck, flags=re.M)
    (folder / "oneshot_loop.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "oneshot_loop.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "oneshot_loop.log").write_text(log)
    bad = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
    if run.returncode != 0 or bad:
        print("\n".join(bad) or log[-2000:])
        raise SystemExit(f"oneshot_loop: ngspice failed (exit {run.returncode})")
    figures = [line for line in log.splitlines() if re.match(r"^[a-z_0-9]+ = [-+0-9.eE]+$", line.strip())]
    if not any(line.startswith("replica_margin_db") for line in figures):
        raise SystemExit("oneshot_loop: no loop-gain figure in the log")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
