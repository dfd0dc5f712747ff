#!/usr/bin/env python3
"""Runs the leaf benches and the two short start-up decks at the corner crossings, into doc/crossings.md."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/crossings")
TABLE = Path("doc/crossings.md")
TIMEOUT = 1800

# name, transistors, passives, VIN, temperature
CROSSINGS = [
    ("ss_hot", "ss", "typical", 2.5, 85),
    ("ff_cold", "ff", "typical", 2.5, -20),
    ("ss_rc_low", "ss", "low", 2.5, -20),
    ("ff_rc_high", "ff", "high", 4.5, 85),
    ("ff_hot_low_vin", "ff", "typical", 2.5, 85),
]

# block, deck, parameters set besides vdd, main figures
BENCHES = [
    ("bias", "benches/bias_start.sp", {"tramp": "1e-5"}, ["iref_na", "iref_at_ready_na", "vin_ready_v"]),
    ("bias", "benches/bias_start.sp", {"tramp": "1e-3"}, ["iref_na", "iref_at_ready_na", "vin_ready_v"]),
    ("comparator", "benches/blocks/comparator.sp", {}, ["hyst_mv", "delay_fall_ns", "delay_rise_ns", "iq_ua"]),
    ("divider", "benches/blocks/divider.sp", {},
     ["ratio_err_pct", "range_lo_pct", "range_hi_pct", "offset_pct", "monotonic", "i_ua"]),
    ("oneshot", "benches/blocks/oneshot.sp", {},
     ["err_vs_target_3v3", "err_vs_target_2v5", "err_vs_target_4v5", "ipk_startup_ma", "idle_na",
      "vref_idle_na", "bias_settle_ns", "reset_ns"]),
    ("oneshot", "benches/oneshot_first.sp", {}, ["first_err_pct", "ton_settled_ns", "k_uvs"]),
    ("powerstage", "benches/blocks/powerstage.sp", {},
     ["ipk_ma", "ron_hs_ohm", "ron_ls_ohm", "deadtime_ns", "vboot_sw_max", "vsw_max", "uvlo_ok", "iidle_na"]),
    ("sequencer", "benches/blocks/sequencer.sp", {}, ["t_pre1_us", "t_hs1_us", "t_hs2_us", "t_pre2_us",
                                                    "t_hs_idle_us"]),
    ("zcd", "benches/blocks/zcd.sp", {}, ["i_equiv_ma", "blank_ns", "false_zc", "ien_ua", "idle_na"]),
]

# The two signoff decks print no verdict: their rows' limits (bias_start, iref_at_ready, oneshot_first_packet).
LIMITS = {
    "bias_start": {"iref_na": (20, None), "iref_at_ready_na": (20, None)},
    "oneshot_first": {"first_err_pct": (None, 10)},
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$")
VERDICT = re.compile(r"^\S+ bench: (PASS|FAIL)\s*$")
MEASURE_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$", re.IGNORECASE)
ABORTED = ("timestep too small", "simulation(s) aborted", "no such vector", "fatal error")


def header(process, passives):
    """The kit's combined library for one process corner and one passives level, as .lib tt spells it out."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    level = {"typical": "nom"}.get(passives, passives)
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    pieces = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
              f"continuous/parameters_cap_{level}.spice"]
    pieces += [f"continuous/models_{name}.spice"
               for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    pieces += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
               f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return "\n".join(lines + [f".include {kit / piece}" for piece in pieces]) + "\n"


def corner_deck(text, models, temp, params):
    """A bench's text with the models, temperature and parameters of one crossing."""
    lines = text.splitlines()
    models_line = [i for i, line in enumerate(lines) if line.strip() == ".include build/models_tt.spice"]
    if len(models_line) != 1:
        raise ValueError("the deck must include build/models_tt.spice exactly once")
    lines = [line for line in lines if not line.lower().startswith(".temp")]
    for name, value in params.items():
        found = [i for i, line in enumerate(lines) if re.fullmatch(rf"\.param {name}=\S+", line.strip())]
        if len(found) != 1:
            raise ValueError(f"the deck must set .param {name}= exactly once")
        lines[found[0]] = f".param {name}={value}"
    at = lines.index(".include build/models_tt.spice")
    lines[at:at + 1] = [f".include {models}", f".temp {temp}"]
    if not any(line.strip() == "set num_threads=1" for line in lines):
        lines.insert(lines.index(".control") + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def figures(log):
    """Every "name = number" line; a value that is no number is kept as text."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = match[2]
    return found


def problems(log):
    """What went wrong in a run: failed measures and aborted analyses."""
    found = []
    for line in log.splitlines():
        match = MEASURE_FAILED.match(line)
        if match:
            found.append(f"measure {match[1]} failed")
        elif any(text in line.lower() for text in ABORTED):
            found.append(line.strip())
    return list(dict.fromkeys(found))


def judge(log, limits=None):
    """PASS, FAIL or ERROR for one run, with the reasons for anything but a clean pass.

    A bench judges itself by its verdict line; the two signoff decks are held to their rows' limits instead.
    """
    values = figures(log)
    notes = problems(log)
    if limits is None:
        verdicts = [m[1] for m in map(VERDICT.match, log.splitlines()) if m]
        if len(verdicts) != 1:
            return "ERROR", ["no verdict line" if not verdicts else "more than one verdict line"] + notes
        verdict = verdicts[0]
    else:
        verdict = "PASS"
        for name, (low, high) in limits.items():
            value = values.get(name)
            if not isinstance(value, float) or value != value:
                notes.append(f"{name} missing")
            elif (low is not None and value < low) or (high is not None and value > high):
                notes.append(f"{name} out of its limit")
    if verdict == "PASS" and notes:
        verdict = "FAIL"
    return verdict, notes


def run(deck):
    """ngspice on one deck from the project's root; its whole output, or why there is none."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return f"Fatal error: no result within {TIMEOUT} s\n"
    return done.stdout + done.stderr + ("" if done.returncode == 0 else f"\nFatal error: exit {done.returncode}\n")


def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def main():
    rows = []
    for name, process, passives, vin, temp in CROSSINGS:
        folder = ROOT / WORK / name
        folder.mkdir(parents=True, exist_ok=True)
        models = WORK / name / "models.spice"
        (ROOT / models).write_text(header(process, passives))
        for index, (block, source, params, main_figures) in enumerate(BENCHES):
            stem = Path(source).stem + "".join(f"_{key}_{value}" for key, value in params.items())
            deck = WORK / name / f"{stem}.sp"
            (ROOT / deck).write_text(corner_deck((ROOT / source).read_text(), models, temp,
                                                 dict(params, vdd=vin)))
            print(f"== {name}: ngspice -b {deck}", flush=True)
            log = run(deck)
            (ROOT / deck.with_suffix(".log")).write_text(log)
            verdict, notes = judge(log, LIMITS.get(Path(source).stem))
            values = figures(log)
            shown = ", ".join(f"{key} {number(values[key]) if key in values else 'missing'}"
                              for key in main_figures)
            print(f"   {verdict} {'; '.join(notes)}", flush=True)
            rows.append((index, block, stem, name, f"{process}, res/cap {passives}, {vin} V, {temp} C", verdict,
                         "; ".join(notes).replace("|", "/"), shown, f"`ngspice -b {deck}`"))

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text = ["Generated by benches/crossings.py (`make crossings`), which overwrites it.", "",
            "# Leaf benches at the corner crossings", "",
            f"Each leaf's own bench, and the bias start-up and first on-time decks, were run once with the kit's "
            f"models at each crossing below, on commit {commit}. Every copy and its log are written next to each "
            "other in build/crossings. A row passes only when its bench printed PASS and no measure failed. The "
            "bias start-up and first on-time decks print no verdict, so they are held to the limits of their own "
            "signoff rows (iref at least 20 nA 50 us after the ramp and when `ready` rises, first on-time within "
            "10%). ERROR means that the run gave no verdict.", "",
            "| block | bench | crossing | corner | verdict | notes | main figures | run |",
            "|---|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(row[1:]) + " |" for row in sorted(rows, key=lambda row: row[0])]
    (ROOT / TABLE).write_text("\n".join(text) + "\n")
    return 0 if all(row[5] == "PASS" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
