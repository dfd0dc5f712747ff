#!/usr/bin/env python3
"""trim: the Celhys production trim on the whole macro's transistors, as a command bench.

One run is one sample at one corner (the Celhys architecture, Budgets: Trim). The macro (spice/celhys.spice with
its seven cells) is armed, TEST is high and the tester's source forces VOUT to 1.800 V. From the template
benches/trim_macro.sp this script writes two decks into the work folder and runs them side by side in ngspice:
  tran  the trim logic (rtl/trim_fsm.sv, compiled to build/rtl/trim_fsm.vvp) in d_cosim through Icarus, driving
        the TRIM pins and reading CMP: binary search, code 0 before each trial code, >= 20 us before each sample;
  sweep FB at every code with VOUT at 1.800 V and TEST high, FB at code 16 with TEST high and low (the TEST
        offset), then the falling trip at code 16 from a slow fall of VOUT (0.5 mV/us), approached from above as
        the trim does; the comparator sees only FB, so trip(k) = trip(16) x ratio(16) / ratio(k). The sweep is a
        transient: under ngbehavior=hsa, which the kit needs, every point of a .dc sweep of the macro falls back
        to gmin stepping (about 3 s a point, half an hour for all codes).
The macro is the only subcircuit instance of both decks, so from the same seed both draw the same sample; FB at the
final code is compared between the two decks as a check. The figures:
  code               the code on the TRIM pins when the logic says done
  code_error         |code - ideal_code|
  decisions          the comparator samples that the logic took
  untrimmed_err_pct  the sweep's falling trip at code 16 (TEST high) against 1.800 V, signed
  ideal_code         the code whose falling trip (from the sweep, independent of the logic) is nearest 1.800 V
  trim_offset_mv     the TEST offset referred to VOUT at code 16: trip(TEST high) - trip(TEST low)
  residual_err_pct   the sweep's falling trip at the final code against 1.800 V, signed

Run by signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD are set; VIN is the corner's vdd.
By hand, from the project's root:
  python3 benches/trim.py --corner ss --temp -20 --seed 3 [--vdd 3.3] [--dir build/trim]
writes its own header from the kit's combined sky130.lib.spice (tt; ss with res/cap high; ff with res/cap low,
the project's corners) and takes the cells from build/cells (make netlists). It exits non-zero, with a message,
when a simulation fails or an output is missing or cannot be read.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_macro.sp"
TOP = ROOT / "spice" / "celhys.spice"
VVP = ROOT / "build" / "rtl" / "trim_fsm.vvp"
RTL = ROOT / "rtl" / "trim_fsm.sv"
CELLS = ("bias", "comparator", "divider", "oneshot", "zcd", "powerstage", "sequencer")
VFORCED = 1.800          # the tester's VOUT, V
VLOGIC = 1.8             # TRIM/TEST/CMP logic level, V
NCODES = 32
DEFAULT_CODE = 16
CORNERS = {              # process section, res/cap corner, default temperature and VIN (the project's corners)
    "tt": ("tt", "typ", 27.0, 3.3),
    "ss": ("ss", "high", -20.0, 2.5),
    "ff": ("ff", "low", 85.0, 4.5),
}
FSM_NAMES = [f"fsm_pin{k}" for k in range(5)] + ["fsm_done", "fsm_dec2", "fsm_dec1", "fsm_dec0", "fsm_fb"]
# the tran deck's schedule, s (a 1 MHz clock; the logic takes 5 x (8 + 22) clocks from start)
T_RESET = 23.1e-6        # reset released
T_START = 24.1e-6        # start high for 2 us
T_MEAS = 180e-6          # pins and read-outs sampled
T_STOP = 181e-6
# Both decks start the bias from an empty start-up capacitor, and `armed` stays clear until `ready` rises: 1.1 us
# after the start at ff_hot, 6.3 to 10.6 us at ss_cold, and 26.5 us on one mismatch sample there, so the tester
# waits 40 us. The macro must be armed from T_ARMED in both decks.
T_ARMED = 40e-6
ARMED_MIN = 0.5          # of VIN: `armed` dips to 0.85 VIN for under 1 ns as the TRIM receivers switch
# the sweep deck's schedule, s and V
T_CODES = T_ARMED        # code 0 from the start; code k from T_CODES + k * T_STEP; FB read T_SAMPLE before each end
T_STEP = 8e-6            # the TRIM receivers (~50 nA loads) take over 2 us to swing at VIN 4.5 V, ff_hot
T_SAMPLE = 0.05e-6
T_EARLY = 2e-6           # FB is read again this long before each step's end: both must agree (settled)
SETTLED = 0.3e-3         # V at FB, a tenth of an LSB
T_EDGE = 3e-9            # pin edges
V_RATIO = 1.850          # VOUT at which the TEST-high and TEST-low ratios are read (above every trip: no packet)
V_TOP, V_BOTTOM = 1.890, 1.710   # +/-5% of 1.800 V: beyond the trim range (about -4..+3.75%)
RAMP = 0.5e3             # V/s: 0.5 mV/us
T_FLIP = 1e-6            # ramp points this long before CMP's crossing are left out of the divider check
T_HIGH = T_CODES + NCODES * T_STEP     # code 16; VOUT rises to V_RATIO in 1 us; FB with TEST high at the end
T_LOW = T_HIGH + T_STEP                # TEST low; FB at the end
T_UP = T_LOW + T_STEP                  # TEST high; VOUT rises to V_TOP in 1 us
T_RAMP = T_UP + 3e-6                   # VOUT falls from V_TOP to V_BOTTOM
T_RAMP_END = T_RAMP + (V_TOP - V_BOTTOM) / RAMP
T_SWEEP_STOP = T_RAMP_END + 1e-6
FB_NAMES = [f"fb_c{k:02d}" for k in range(NCODES)] + ["fb_hi", "fb_lo"]
FB_EARLY = [f"{name}_early" for name in FB_NAMES]
SHEET_OHMS = {"sky130_fd_pr__res_xhigh_po": 2000.0, "sky130_fd_pr__res_high_po": 325.0}   # body, Ohm/sq
R_SWITCH_ON = 2e3        # divider switch, on, for the starting guess only
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# lines of an ngspice log that make its results worthless (signoff's list, plus an .ic or .nodeset on a node that
# is not there, and the transient fallback of a failed operating point, which leaves latches unknown)
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to "
                         r"error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                         r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) "
                         r"parameters for subcircuit|non-existent node|Transient op|no such vector|can not be reused",
                         re.I)


class TrimError(Exception):
    """A failed simulation, or an output that is missing or cannot be read."""


# ---------------------------------------------------------------- measurement (tests/test_trim_pick.py)

def parse_measures(text, names):
    """The values that ngspice printed as 'name = number' for each of names. Each must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise TrimError(f"measure {name}: found {len(found)} times in the ngspice log, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise TrimError(f"measure {name}: '{found[0]}' is not a number")
        values[name] = float(found[0])
    return values


def logic_level(volts, name, vlogic=VLOGIC):
    """0 or 1 from a 1.8 V logic pin; a pin between 30% and 70% of the swing is an error."""
    if volts <= 0.3 * vlogic:
        return 0
    if volts >= 0.7 * vlogic:
        return 1
    raise TrimError(f"{name} sits at {volts:.3f} V, neither a 0 nor a 1 of {vlogic} V logic")


def decode_fsm(values):
    """(code, done, decisions) from the pins and read-outs of the trim logic at the end of its run."""
    bits = {name: logic_level(values[name], name) for name in FSM_NAMES if name != "fsm_fb"}
    code = sum(bits[f"fsm_pin{k}"] << k for k in range(5))
    decisions = 4 * bits["fsm_dec2"] + 2 * bits["fsm_dec1"] + bits["fsm_dec0"]
    return code, bits["fsm_done"], decisions


def read_blocks(text, columns, where):
    """The blocks of an ngspice wrdata file written with wr_singlescale, wr_vecnames and appendwrite: each a
    header line (the sweep, then `columns`) and rows of numbers. Returns a list of blocks, each a list of rows."""
    blocks = []
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if not re.fullmatch(NUMBER, words[0]):
            if [word.lower() for word in words[1:]] != [name.lower() for name in columns]:
                raise TrimError(f"{where}, line {number}: columns {words}, expected the sweep and {columns}")
            blocks.append([])
        elif not blocks:
            raise TrimError(f"{where}, line {number}: numbers before any header")
        elif len(words) != len(columns) + 1 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise TrimError(f"{where}, line {number}: '{line.strip()}' is not {len(columns) + 1} numbers")
        else:
            blocks[-1].append([float(word) for word in words])
    if not blocks or not all(blocks):
        raise TrimError(f"{where}: no data" if not blocks else f"{where}: a block without rows")
    return blocks


def falling_crossing(vout, cmp, where):
    """(i, fraction): CMP first crosses VOUT/2 going high between points i and i + 1, at `fraction` of the way.

    vout must fall through the sweep (never rise) and CMP (logic supplied from VOUT) must start low."""
    if len(vout) < 3 or len(vout) != len(cmp):
        raise TrimError(f"{where}: {len(vout)} sweep points, too few to find a trip")
    if any(b > a for a, b in zip(vout, vout[1:])) or vout[-1] >= vout[0]:
        raise TrimError(f"{where}: VOUT does not fall through the sweep")
    x = [c - v / 2 for v, c in zip(vout, cmp)]
    if x[0] >= 0:
        raise TrimError(f"{where}: CMP is already high at the top of the sweep (VOUT {vout[0]:.4f} V)")
    for i in range(len(x) - 1):
        if x[i] < 0 <= x[i + 1]:
            return i, -x[i] / (x[i + 1] - x[i])
    raise TrimError(f"{where}: CMP never went high between {vout[0]:.4f} and {vout[-1]:.4f} V")


def falling_trip(vout, cmp, where):
    """VOUT at which CMP first goes high while VOUT falls: the comparator's falling trip referred to VOUT, from
    the crossing of CMP = VOUT/2 interpolated linearly between the two points around it."""
    i, fraction = falling_crossing(vout, cmp, where)
    return vout[i] + (vout[i + 1] - vout[i]) * fraction


def check_ratio(vout, fb, where, spread=2e-3):
    """A false operating point of the poly resistors shows as FB off the divider's straight line: FB/VOUT
    must stay within `spread` (relative) through one code's sweep, and FB within 0..VOUT."""
    ratios = [f / v for v, f in zip(vout, fb)]
    if not all(0 < r < 1 for r in ratios):
        raise TrimError(f"{where}: FB leaves 0..VOUT (a false operating point)")
    if (max(ratios) - min(ratios)) > spread * max(ratios):
        raise TrimError(f"{where}: FB/VOUT moves from {min(ratios):.5f} to {max(ratios):.5f} (a false operating point)")


def ramp_trip(rows, start, end, where="the VOUT ramp", flip=T_FLIP):
    """(trip, FB/VOUT) from the sweep deck's rows (time, VOUT, CMP, FB) between start and end: the falling trip
    of the ramp, and the mean divider ratio before it, checked for a false operating point.

    The check stops `flip` before CMP's crossing. As the comparator's first stage regenerates it kicks FB by about
    2 mV through the input pair, starting some tens of ns before CMP crosses mid-swing and lasting a fraction of a
    microsecond, and a run with short steps resolves the start of that kick."""
    ramp = [row for row in rows if start <= row[0] <= end]
    time, vout, cmp, fb = ([row[i] for row in ramp] for i in range(4))
    i, fraction = falling_crossing(vout, cmp, where)
    trip = vout[i] + (vout[i + 1] - vout[i]) * fraction
    t_trip = time[i] + (time[i + 1] - time[i]) * fraction
    before = [(v, f) for t, v, f in zip(time, vout, fb) if t <= t_trip - flip]
    if len(before) < 3:
        raise TrimError(f"{where}: {len(before)} points lie {flip * 1e6:g} us or more before the trip, too few to "
                        "check the divider")
    check_ratio([v for v, _ in before], [f for _, f in before], where)
    return trip, sum(f / v for v, f in before) / len(before)


def code_trips(fb_values, trip16, vforced=VFORCED, ncodes=NCODES):
    """The falling trip of every code from FB at each code with VOUT forced and the measured trip at code 16.
    The comparator sees only FB, so trip(k) x ratio(k) is the same at every code."""
    ratios = [fb_values[f"fb_c{k:02d}"] / vforced for k in range(ncodes)]
    # the whole trim range is about -4..+4% of the code-16 ratio: a false solution lands far outside it
    if not 0.3 < ratios[DEFAULT_CODE] < 0.95 or any(abs(r / ratios[DEFAULT_CODE] - 1) > 0.1 for r in ratios):
        raise TrimError("FB/VOUT at some code lies outside 10% of code 16's (a false operating point): "
                        + " ".join(f"{r:.4f}" for r in ratios))
    fb_trip = trip16 * ratios[DEFAULT_CODE]
    return [fb_trip / r for r in ratios]


def offset_mv(trip16, ratio16_high, ratio16_low):
    """The TEST offset referred to VOUT at code 16, mV: trip(TEST high) - trip(TEST low). The comparator sees only FB,
    so trip x FB/VOUT is the same in both: trip(TEST low) = trip16 x ratio(TEST high) / ratio(TEST low)."""
    if not 0 < ratio16_low < 1 or not 0 < ratio16_high < 1:
        raise TrimError(f"FB/VOUT at code 16 is {ratio16_high:.5f} (TEST high) and {ratio16_low:.5f} (TEST low), "
                        "outside 0..1 (a false operating point)")
    return 1000.0 * trip16 * (1.0 - ratio16_high / ratio16_low)


def pick_ideal(trips, target=VFORCED):
    """The code whose falling trip is nearest the target; of two equally near, the lower."""
    if not trips:
        raise TrimError("no trips to pick from")
    return min(range(len(trips)), key=lambda code: (abs(trips[code] - target), code))


def err_pct(trip, target=VFORCED):
    return 100.0 * (trip / target - 1.0)


def figures(fsm_values, trips, offset_mv):
    """The bench's figures from the logic's read-outs, the sweep's trips and the TEST offset."""
    code, done, decisions = decode_fsm(fsm_values)
    if not done:
        raise TrimError(f"the trim logic never said done (code {code}, {decisions} decisions)")
    ideal = pick_ideal(trips)
    return {
        "code": code,
        "code_error": abs(code - ideal),
        "decisions": decisions,
        "untrimmed_err_pct": err_pct(trips[DEFAULT_CODE]),
        "ideal_code": ideal,
        "trim_offset_mv": offset_mv,
        "residual_err_pct": err_pct(trips[code]),
    }


def divider_guess(netlist_text, code, test, vout):
    """Node voltages of the divider cell (read from the netlist) at a code, TEST and VOUT, from its resistors alone
    (body sheet resistance only; switches on 2 kOhm, off open): a starting guess for the poly resistors' inner nodes,
    whose behavioural bodies otherwise overflow in the first iterations. Returns {node path under the macro: V}."""
    match = re.search(r"(?ims)^\.subckt\s+divider\s+(.*?)^\.ends", netlist_text)
    if not match:
        raise TrimError("the netlist holds no divider subcircuit")
    lines = match[1].replace("\n+", " ").split("\n")
    ports = lines[0].split()
    if [port.lower() for port in ports] != ["vout", "fb", "tap", "gnd", "t0", "t1", "t2", "t3", "t4", "tst"]:
        raise TrimError(f"the divider's ports are {ports}, not VOUT FB tap GND t0..t4 tst")
    on = {f"t{k}": bool(code >> k & 1) for k in range(5)} | {"tst": bool(test)}
    branches, heads = [], []
    for line in lines[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name, model = words[0].lower(), next((w.lower() for w in words if w.lower().startswith("sky130_fd_pr__")), "")
        params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        poly = re.fullmatch(r"(sky130_fd_pr__res_x?high_po)(?:_(\d)p(\d+))?", model)
        if poly:                        # body sheet resistance only; the heads are small beside it
            a, b = words[1].lower(), words[2].lower()
            width = float(params["w"]) if "w" in params else float(f"{poly[2]}.{poly[3]}")
            ohms = SHEET_OHMS[poly[1]] * float(params["l"]) / width / float(params.get("m", 1))
            branches.append((a, b, ohms))
            heads.append((name, model, poly[1], a, b))
        elif model.startswith("sky130_fd_pr__nfet"):
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate not in on:
                raise TrimError(f"divider switch {words[0]} has its gate on {gate}, not a code or TEST pin")
            if on[gate]:
                branches.append((drain, source, R_SWITCH_ON))
    fixed = {"vout": vout, "gnd": 0.0, "0": 0.0}
    nodes = sorted({n for a, b, _ in branches for n in (a, b)} - set(fixed))
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * size + [0.0] for _ in range(size)]
    for a, b, ohms in branches:
        g = 1.0 / ohms
        for p, q in ((a, b), (b, a)):
            if p in index:
                matrix[index[p]][index[p]] += g
                if q in index:
                    matrix[index[p]][index[q]] -= g
                else:
                    matrix[index[p]][size] += g * fixed[q]
    for i in range(size):               # a node left open (a switch off at its only path) gets a tiny leak
        matrix[i][i] += 1e-12
    for col in range(size):             # Gaussian elimination with partial pivoting
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for r in range(size):
            if r != col and matrix[r][col]:
                f = matrix[r][col] / matrix[col][col]
                matrix[r] = [x - f * y for x, y in zip(matrix[r], matrix[col])]
    volts = {n: matrix[index[n]][size] / matrix[index[n]][index[n]] for n in nodes} | fixed
    guess = {}
    for n, v in volts.items():
        if n in ("fb", "tap"):          # ports: the macro's nets of the same names
            guess[n] = v
        elif n not in fixed:
            guess[f"xdiv.{n}"] = v
    for name, model, generic, a, b in heads:    # inner nodes sit by the outer ends
        if model != generic:            # a fixed-width cell (as extracted) holds the generic one as x0
            name += ".x0"
        if "xhigh" in model:            # rend1 r0 t1, rbody t1 t2, rend2 t2 r1
            guess[f"xdiv.{name}.t1"], guess[f"xdiv.{name}.t2"] = volts[a], volts[b]
        else:                           # rhead r0 rb, rbody rb r1
            guess[f"xdiv.{name}.rb"] = volts[a]
    guess["vout_s"] = vout
    return guess


def nodeset_lines(guess):
    items = [f"v(xdut.{node})={volts:.5f}" for node, volts in sorted(guess.items())]
    return "\n".join(".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6))


# ---------------------------------------------------------------- decks and runs

def section(lib, name):
    """The cards of a section of the kit's combined library, with whole paths (its nested .lib calls opened)."""
    text = lib.read_text()
    match = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not match:
        raise TrimError(f"{lib} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(lib.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {lib.parent / words[1]}"
        elif line.startswith("."):
            yield line


def check_corner(corner):
    if corner not in CORNERS:
        raise TrimError(f"unknown corner '{corner}': the corners are {', '.join(CORNERS)}")


def own_header(corner, temp, seed, vdd):
    """Models, temperature, seed and VIN for a run by hand: the corner's section of sky130.lib.spice (its _mm
    twin when a seed asks for a mismatch sample), with the project's passive corner swapped in."""
    check_corner(corner)
    process, passive = CORNERS[corner][:2]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.exists():
        raise TrimError(f"the kit's library {lib} is missing")
    text = "\n".join(section(lib, process + ("_mm" if seed is not None else "")))
    if passive != "typ":
        if "res_nom" not in text:
            raise TrimError(f"section {process} of {lib} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return f"* trim header: {corner}, {temp} C, seed {seed}, VIN {vdd} V\n{text}\n" \
           f".option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"


def own_netlist():
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise TrimError(f"{path} is missing: run make netlists")
        parts.append("\n".join(line for line in path.read_text().split("\n") if line.strip().lower() != ".end"))
    return "\n".join(parts) + "\n"


def split_template(text, which):
    """The template's common lines and those marked for deck `which` ("*@@ tran" ... "*@@ end")."""
    kept, mode = [], None
    for line in text.split("\n"):
        marker = re.match(r"\*@@ (\w+)", line)
        if marker:
            mode = None if marker[1] == "end" else marker[1]
        elif mode in (None, which):
            kept.append(line)
    return "\n".join(kept)


def spice_init(folder):
    """The environment for ngspice: signoff's start-up file when signoff runs this, else one of our own."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def check_log(name, code, text, folder):
    bad = [line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)]
    if code != 0 or bad:
        raise TrimError(f"ngspice failed on {name} (exit {code}): {bad[0] if bad else 'see the log'}; "
                        f"log {folder / (Path(name).stem + '.log')}")


def run_decks(folder, decks):
    """Run the decks (file name -> text) in ngspice side by side in folder; return file name -> log text."""
    environment = spice_init(folder)
    running = {}
    for name, text in decks.items():
        (folder / name).write_text(text)
        log = open(folder / (Path(name).stem + ".log"), "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=environment,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    logs = {}
    for name, (process, log) in running.items():
        code = process.wait()
        log.close()
        logs[name] = (folder / (Path(name).stem + ".log")).read_text(errors="replace")
    for name in decks:
        check_log(name, running[name][0].returncode, logs[name], folder)
    return logs


def schedule():
    """The sweep deck's sources as PWL point lists: pins TRIM0..4, TEST and VOUT (see the constants)."""
    codes = list(range(NCODES)) + [DEFAULT_CODE]

    def pin(k):
        points, level = [(0.0, 0.0)], 0.0
        for step, code in enumerate(codes):
            start, new = T_CODES + step * T_STEP, VLOGIC * (code >> k & 1)
            if new != level:
                points += [(start, level), (start + T_EDGE, new)]
                level = new
        return points

    test = [(0.0, VLOGIC), (T_LOW, VLOGIC), (T_LOW + T_EDGE, 0.0), (T_UP, 0.0), (T_UP + T_EDGE, VLOGIC)]
    vout = [(0.0, VFORCED), (T_HIGH, VFORCED), (T_HIGH + 1e-6, V_RATIO), (T_UP, V_RATIO), (T_UP + 1e-6, V_TOP),
            (T_RAMP, V_TOP), (T_RAMP_END, V_BOTTOM)]
    return [pin(k) for k in range(5)], test, vout


def pwl_text(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def fb_meas():
    times = [T_CODES + (k + 1) * T_STEP for k in range(NCODES)] + [T_LOW, T_UP]
    return "\n".join(f"meas tran {name} find v(xdut.fb) at={t - T_SAMPLE:.9g}\n"
                     f"meas tran {name}_early find v(xdut.fb) at={t - T_EARLY:.9g}" for name, t in zip(FB_NAMES, times))


def check_settled(values, early, names=FB_NAMES, settled=SETTLED):
    """FB read at the end of each step must equal FB read T_EARLY before: else the step was too short."""
    moved = [name for name in names if abs(values[name] - early[f"{name}_early"]) > settled]
    if moved:
        name = moved[0]
        raise TrimError(f"FB was still moving at {name}: {early[name + '_early']:.5f} V, then {values[name]:.5f} V "
                        f"({len(moved)} of {len(names)} steps unsettled)")


def armed_meas(end):
    return f"meas tran armed_min min v(xdut.xseq.armed) from={T_ARMED:.9g} to={end:.9g}"


def check_armed(values, vin, where, lowest=ARMED_MIN):
    """`armed` (a VIN-level node) must stay high from T_ARMED on: while it is clear, the divider takes code 0 with
    TEST low whatever the pins say."""
    if not values["armed_min"] >= lowest * vin:
        raise TrimError(f"{where}: `armed` falls to {values['armed_min']:.3f} V after {T_ARMED * 1e6:g} us at VIN "
                        f"{vin:g} V (the macro was not armed for every read)")


def tran_meas():
    probes = [f"v(TRIM{k})" for k in range(5)] + ["v(done)", "v(n2)", "v(n1)", "v(n0)", "v(xdut.fb)"]
    return "\n".join([f"meas tran {name} find {probe} at={T_MEAS:.9g}" for name, probe in zip(FSM_NAMES, probes)]
                     + [armed_meas(T_MEAS)])


def fill(template, fields):
    for key, value in fields.items():
        template = template.replace(key, value)
    if "@@" in re.sub(r"(?m)^\*.*$", "", template):
        raise TrimError("the template holds a field that trim.py does not fill")
    return template


def prepare_logic(folder):
    """Link the compiled logic into the work folder under a lower-case name (ngspice lowers a path in sim_args)."""
    if not VVP.exists() or VVP.stat().st_mtime < RTL.stat().st_mtime:
        raise TrimError(f"{VVP} is missing or older than {RTL}: compile it (iverilog -g2012)")
    link = folder / "trim_fsm.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)


def common_fields(header, netlist, netlist_text, vin):
    guess = nodeset_lines(divider_guess(netlist_text, 0, 1, VFORCED))
    return {"@@HEADER@@": str(header), "@@NETLIST@@": str(netlist), "@@TOP@@": str(TOP), "@@VIN@@": f"{vin:g}",
            "@@VFORCED@@": f"{VFORCED:g}", "@@NODESET@@": guess}


def tran_fields(common):
    return common | {
        "@@VVP@@": "./trim_fsm.vvp", "@@TSTOP@@": f"{T_STOP:.9g}",
        "@@TRESET@@": f"{T_RESET:.9g}", "@@TRESET5@@": f"{T_RESET + 5e-9:.9g}",
        "@@TSTART@@": f"{T_START:.9g}", "@@TSTART5@@": f"{T_START + 5e-9:.9g}",
        "@@TSTARTE@@": f"{T_START + 2e-6:.9g}", "@@TSTARTE5@@": f"{T_START + 2e-6 + 5e-9:.9g}",
        "@@TRANMEAS@@": tran_meas()}


def check_final_fb(fb, code, netlist_text, tolerance=0.01):
    """FB at the final code, TEST high and VOUT forced, must follow the divider's own ratio at that code; a false
    operating point of the poly resistors is far off it."""
    expected = divider_guess(netlist_text, code, 1, VFORCED)["fb"]
    if not abs(fb / expected - 1) <= tolerance:
        raise TrimError(f"FB at the final code {code} is {fb:.5f} V in the logic's run, against {expected:.5f} V from "
                        f"the divider's ratio (a false operating point)")


def trim_code(folder, header, netlist, vin):
    """The logic's deck alone at VIN `vin`: the trimmed code and the decisions taken."""
    prepare_logic(folder)
    netlist_text = Path(netlist).read_text(errors="replace")
    deck = fill(split_template(TEMPLATE.read_text(), "tran"), tran_fields(common_fields(header, netlist, netlist_text, vin)))
    logs = run_decks(folder, {"trim_tran.sp": deck})
    fsm_values = parse_measures(logs["trim_tran.sp"], FSM_NAMES)
    check_armed(parse_measures(logs["trim_tran.sp"], ["armed_min"]), vin, "the logic's deck")
    code, done, decisions = decode_fsm(fsm_values)
    if not done:
        raise TrimError(f"the trim logic never said done (code {code}, {decisions} decisions)")
    check_final_fb(fsm_values["fsm_fb"], code, netlist_text)
    return code, decisions


def trim(folder, header, netlist, vin):
    """Run both decks at VIN `vin` in folder; return the figures (a dict)."""
    prepare_logic(folder)
    netlist_text = Path(netlist).read_text(errors="replace")
    common = common_fields(header, netlist, netlist_text, vin)
    pins, test, vout = schedule()
    sweep_fields = common | {"@@TSTOP@@": f"{T_SWEEP_STOP:.9g}", "@@PWLTEST@@": pwl_text(test),
                             "@@PWLVOUT@@": pwl_text(vout), "@@FBMEAS@@": fb_meas() + "\n" + armed_meas(T_RAMP),
                             "@@RAMPDATA@@": f"wrdata trim_ramp.txt v(VOUT) v(CMP) v(xdut.fb)"}
    sweep_fields |= {f"@@PWL{k}@@": pwl_text(points) for k, points in enumerate(pins)}
    template = TEMPLATE.read_text()
    (folder / "trim_ramp.txt").unlink(missing_ok=True)
    logs = run_decks(folder, {"trim_tran.sp": fill(split_template(template, "tran"), tran_fields(common)),
                              "trim_sweep.sp": fill(split_template(template, "sweep"), sweep_fields)})

    fsm_values = parse_measures(logs["trim_tran.sp"], FSM_NAMES)
    fb_values = parse_measures(logs["trim_sweep.sp"], FB_NAMES)
    check_armed(parse_measures(logs["trim_tran.sp"], ["armed_min"]), vin, "the logic's deck")
    check_armed(parse_measures(logs["trim_sweep.sp"], ["armed_min"]), vin, "the sweep deck")
    check_settled(fb_values, parse_measures(logs["trim_sweep.sp"], FB_EARLY))
    if not (folder / "trim_ramp.txt").exists():
        raise TrimError("the sweep deck wrote no trim_ramp.txt")
    blocks = read_blocks((folder / "trim_ramp.txt").read_text(), ["v(vout)", "v(cmp)", "v(xdut.fb)"], "trim_ramp.txt")
    if len(blocks) != 1:
        raise TrimError(f"trim_ramp.txt holds {len(blocks)} tables, expected 1")
    trip16, ratio_ramp = ramp_trip(blocks[0], T_RAMP + 0.1e-6, T_RAMP_END)
    if abs(ratio_ramp / (fb_values["fb_hi"] / V_RATIO) - 1) > 2e-3:
        raise TrimError(f"FB/VOUT at code 16 is {ratio_ramp:.5f} on the ramp but {fb_values['fb_hi'] / V_RATIO:.5f} "
                        f"at {V_RATIO} V (a false operating point)")
    trips = code_trips(fb_values, trip16)
    offset = offset_mv(trip16, fb_values["fb_hi"] / V_RATIO, fb_values["fb_lo"] / V_RATIO)
    # the logic's run must sit on the same sample: FB at its final code against the sweep's
    final = decode_fsm(fsm_values)[0]
    if abs(fsm_values["fsm_fb"] / fb_values[f"fb_c{final:02d}"] - 1) > 1e-3:
        raise TrimError(f"FB at the final code {final} is {fsm_values['fsm_fb']:.5f} V in the logic's run but "
                        f"{fb_values[f'fb_c{final:02d}']:.5f} V in the sweep (another sample, or a false operating point)")
    return figures(fsm_values, trips, offset)


def report(result):
    for name in ("code", "code_error", "decisions"):
        print(f"{name} = {result[name]}")
    print(f"untrimmed_err_pct = {result['untrimmed_err_pct']:.4f}")
    print(f"ideal_code = {result['ideal_code']}")
    print(f"trim_offset_mv = {result['trim_offset_mv']:.3f}")
    print(f"residual_err_pct = {result['residual_err_pct']:.4f}")


def setup(args, what):
    """(folder, header, netlist, vdd) from signoff's environment, or for a run by hand from the arguments."""
    if args.corner is None and "SIGNOFF_HEADER" in os.environ:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise TrimError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.exists():
                raise TrimError(f"{path} is missing")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise TrimError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        folder.mkdir(parents=True, exist_ok=True)
        return folder, header, netlist, vdd
    corner = args.corner or "tt"
    check_corner(corner)
    temp = CORNERS[corner][2] if args.temp is None else args.temp
    vdd = CORNERS[corner][3] if args.vdd is None else args.vdd
    folder = (ROOT / args.dir / f"{what}_{corner}_{temp:g}C_{vdd:g}V_seed{args.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(own_header(corner, temp, args.seed, vdd))
    netlist.write_text(own_netlist())
    return folder, header, netlist, vdd


def arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="tt, ss or ff (runs by hand; signoff sets SIGNOFF_* instead)")
    parser.add_argument("--temp", type=float, help="C (default: the corner's)")
    parser.add_argument("--seed", type=int, help="mismatch sample (none: no mismatch)")
    parser.add_argument("--vdd", type=float, help="VIN, V (default: the corner's)")
    parser.add_argument("--dir", default="build/trim", help="work folder for runs by hand")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv, __doc__.split("\n")[0])
    folder, header, netlist, vdd = setup(args, "trim")
    report(trim(folder, header, netlist, vdd))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
