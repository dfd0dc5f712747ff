#!/usr/bin/env python3
"""startup: the Celhys start-up from cold against the set point of a settled run, as a command bench.

One run is one sample at one corner (the Celhys architecture, Budgets: Start-up; the design review, R5 and R6). It
runs two decks side by side in ngspice, in the same work folder, on the same models, cells and VIN:
  startup   benches/startup.sp: VIN ramps from 0 in 100 us, 1 mA, the HS latch preset on with C_boot empty, TEST
            and code 31 from the chip's logic until its POR, then the chip's code; VOUT is averaged over the packet
            period that holds t = 400 us (vout_win), and its highest value is vout_max
  regulate  benches/regulate.sp, the regulate bench as it stands, at the same code: a settled run whose mean VOUT
            (vout_mean) is the set point
Neither deck is copied: each is read as it is, its own model and cell includes replaced by the header and the
netlist, its VIN (vdd) by the corner's and its code by the chip's code. The figures:
  settle_err_pct  |vout_win - set point| / set point, in %
  vout_max        the highest VOUT of the start-up run, V
  setpoint_v      the set point, V
  vout_settle_v   vout_win, V
  and the start-up deck's diagnostics as it prints them (t_armed_us, t_ready_us, t_vref_us, t_por_us, ...)

Run by signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD are set. By hand, from the project's
root:  python3 benches/startup.py --corner tt [--temp 27] [--vdd 3.3] [--code 16] [--dir build/startup]
writes its own header from the kit's library (as the trim bench does) and takes the cells from build/cells
(make netlists). It exits non-zero, with a message, when a simulation fails or an output is missing or garbled.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STARTUP_DECK = ROOT / "benches" / "startup.sp"
REGULATE_DECK = ROOT / "benches" / "regulate.sp"
TOP = ROOT / "spice" / "celhys.spice"
DEFAULT_CODE = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the start-up deck's figures, printed again as they come; vout_win and vout_max are required by the rows
STARTUP_NAMES = ("vout_win", "vout_max", "t_win0_us", "t_win1_us", "t_ready_us", "t_vref_us", "t_por_us",
                 "t_armed_us", "ivin_pk_ma", "ipk_ma", "il_min_ma", "vboot_max", "vboot_sw_max", "vsw_max",
                 "precharges", "crossings")
# lines of an ngspice log that make its results worthless: errors, aborted or interrupted runs, unknown commands or
# nodes, failed measures that other lines use, and the transient fallback of a failed operating point
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to "
                         r"error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                         r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) "
                         r"parameters for subcircuit|non-existent node|Transient op|no such vector|can not be reused|"
                         r"measure .* failed|meas.*out of interval", re.I)
# the kit's combined library, the project's corners: process section, passive corner, temperature, VIN
CORNERS = {"tt": ("tt", "typ", 27.0, 3.3), "ss": ("ss", "high", -20.0, 2.5), "ff": ("ff", "low", 85.0, 4.5)}
CELLS = ("bias", "comparator", "divider", "oneshot", "zcd", "powerstage", "sequencer")


class StartupError(Exception):
    """A failed simulation, or an output that is missing or cannot be read."""


# ---------------------------------------------------------------- measurement (tests/test_startup.py)

def parse_value(text, name):
    """The value that ngspice printed as 'name = number' (a measure prints it, an echo may print it again).

    At least one such line must be there, every one a number, and all of them equal to 1 part in 1e6."""
    found = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
    if not found:
        raise StartupError(f"{name}: not in the ngspice log")
    values = []
    for word in found:
        if not re.fullmatch(NUMBER, word):
            raise StartupError(f"{name}: '{word}' is not a number")
        values.append(float(word))
    if max(values) - min(values) > 1e-6 * max(abs(v) for v in values):
        raise StartupError(f"{name}: printed with different values {values}")
    return values[0]


def settle_err_pct(vout, setpoint):
    """|vout - setpoint| / setpoint in %; the set point must be a positive voltage."""
    if not setpoint > 0:
        raise StartupError(f"set point {setpoint} V is not positive")
    return 100.0 * abs(vout - setpoint) / setpoint


def figures(startup_log, regulate_log):
    """The bench's figures (a dict, in print order) from the two decks' logs."""
    values = {name: parse_value(startup_log, name) for name in STARTUP_NAMES}
    setpoint = parse_value(regulate_log, "vout_mean")
    result = {"settle_err_pct": settle_err_pct(values["vout_win"], setpoint), "vout_max": values["vout_max"],
              "setpoint_v": setpoint, "vout_settle_v": values["vout_win"]}
    result.update((name, values[name]) for name in STARTUP_NAMES if name not in ("vout_win", "vout_max"))
    return result


# ---------------------------------------------------------------- decks and runs

def prepare(text, header, netlist, vdd, code, where):
    """A bench deck made to run in the work folder: its own model and cell includes replaced by the header and the
    netlist, the top level included by its whole path, its vdd and code parameters replaced."""
    lines = text.split("\n")
    out, seen = [lines[0]], {"models": 0, "top": 0, "vdd": 0, "code": 0}
    for line in lines[1:]:
        low = line.strip().lower()
        if re.fullmatch(r"\.include\s+build/models_\w+\.spice", low):
            out += [f".include {header}", f".include {netlist}"]
            seen["models"] += 1
        elif re.fullmatch(r"\.include\s+build/cells/\w+\.spice", low):
            continue
        elif re.fullmatch(r"\.include\s+spice/celhys\.spice", low):
            out.append(f".include {TOP}")
            seen["top"] += 1
        elif re.fullmatch(r"\.param\s+vdd\s*=.*", low):
            out.append(f".param vdd={vdd:g}")
            seen["vdd"] += 1
        elif re.fullmatch(r"\.param\s+code\s*=.*", low):
            out.append(f".param code={code:d}")
            seen["code"] += 1
        else:
            out.append(line)
    wrong = [key for key, count in seen.items() if count != 1]
    if wrong:
        raise StartupError(f"{where}: expected one line each for {', '.join(wrong)} (models include, top include, "
                           f".param vdd, .param code)")
    return "\n".join(out)


def check_log(name, code, text, folder):
    bad = [line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)]
    if code != 0 or bad:
        raise StartupError(f"ngspice failed on {name} (exit {code}): {bad[0] if bad else 'see the log'}; "
                           f"log {folder / (Path(name).stem + '.log')}")


def spice_env(folder):
    """The environment for ngspice: signoff's start-up file when signoff runs this, else one of our own."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_decks(folder, decks):
    """Run the decks (file name -> text) in ngspice side by side in folder; return file name -> log text."""
    environment = spice_env(folder)
    running = {}
    for name, text in decks.items():
        (folder / name).write_text(text)
        log = open(folder / (Path(name).stem + ".log"), "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=environment,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    logs = {}
    for name, (process, log) in running.items():
        process.wait()
        log.close()
        logs[name] = (folder / (Path(name).stem + ".log")).read_text(errors="replace")
    for name in decks:
        check_log(name, running[name][0].returncode, logs[name], folder)
    return logs


def startup(folder, header, netlist, vdd, code):
    decks = {"startup.sp": prepare(STARTUP_DECK.read_text(), header, netlist, vdd, code, "benches/startup.sp"),
             "regulate.sp": prepare(REGULATE_DECK.read_text(), header, netlist, vdd, code, "benches/regulate.sp")}
    logs = run_decks(folder, decks)
    return figures(logs["startup.sp"], logs["regulate.sp"])


def report(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- header and cells for a run by hand

def section(lib, name):
    """The cards of a section of the kit's combined library, with whole paths (its nested .lib calls opened)."""
    match = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", lib.read_text())
    if not match:
        raise StartupError(f"{lib} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(lib.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {lib.parent / words[1]}"
        elif line.startswith("."):
            yield line


def own_header(corner, temp, vdd):
    process, passive = CORNERS[corner][:2]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.exists():
        raise StartupError(f"the kit's library {lib} is missing")
    text = "\n".join(section(lib, process))
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return f"* startup header: {corner}, {temp} C, VIN {vdd} V\n{text}\n.option seed=1\n.temp {temp}\n"


def own_netlist():
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise StartupError(f"{path} is missing: run make netlists")
        parts.append("\n".join(line for line in path.read_text().split("\n") if line.strip().lower() != ".end"))
    return "\n".join(parts) + "\n"


def setup(args):
    """(folder, header, netlist, vdd) from signoff's environment, or for a run by hand from the arguments."""
    if args.corner is None and "SIGNOFF_HEADER" in os.environ:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise StartupError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.exists():
                raise StartupError(f"{path} is missing")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise StartupError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        folder.mkdir(parents=True, exist_ok=True)
        return folder, header, netlist, vdd
    corner = args.corner or "tt"
    if corner not in CORNERS:
        raise StartupError(f"unknown corner '{corner}': the corners are {', '.join(CORNERS)}")
    temp = CORNERS[corner][2] if args.temp is None else args.temp
    vdd = 3.3 if args.vdd is None else args.vdd
    folder = (ROOT / args.dir / f"startup_{corner}_{temp:g}C_{vdd:g}V").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(own_header(corner, temp, vdd))
    netlist.write_text(own_netlist())
    return folder, header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="tt, ss or ff (runs by hand; signoff sets SIGNOFF_* instead)")
    parser.add_argument("--temp", type=float, help="C (default: the corner's)")
    parser.add_argument("--vdd", type=float, help="VIN, V (default 3.3, the start-up rows' VIN)")
    parser.add_argument("--code", type=int, default=DEFAULT_CODE, help="the chip's code after its POR")
    parser.add_argument("--dir", default="build/startup", help="work folder for runs by hand")
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 31:
        raise StartupError(f"code {args.code} is not a 5-bit code")
    folder, header, netlist, vdd = setup(args)
    report(startup(folder, header, netlist, vdd, args.code))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StartupError as error:
        print(f"startup: failed: {error}", file=sys.stderr)
        sys.exit(1)
