#!/usr/bin/env python3
"""trimmed: mean VOUT after trim, as a command bench (the Celhys architecture, Benches and rows: trimmed).

One run is one sample at one corner. It trims the macro at VIN 3.3 V with the trim bench's logic deck
(benches/trim.py: the trim logic in d_cosim against the transistors, armed, TEST high, VOUT forced to 1.800 V;
the sweep for the ideal code is the trim bench's alone), then runs the
regulate bench (benches/regulate.sp, unchanged but for its models, cells and the parameters vdd and code) at the
corner's VIN with the trimmed code, on the same sample: the same header (models and seed) and the same cells, and
the macro as the only subcircuit instance of every deck. It prints
  vout_mean  the regulate bench's mean VOUT at 1 mA with the trimmed code
  code       the trimmed code
  and that run's il_min_ma, vboot_max, vboot_sw_max, vsw_max and precharges_per_crossing
Run by signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD), or by hand from the project's root:
  python3 benches/trimmed.py --corner ss --temp -20 --seed 3 [--vdd 2.5] [--dir build/trim]
It exits non-zero, with a message, when a simulation fails or an output is missing or cannot be read.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
from trim import TrimError  # noqa: E402

REGULATE = trim.ROOT / "benches" / "regulate.sp"
VIN_TRIM = 3.3           # the production trim's VIN, V
# the regulate bench's lines that vout_mean rests on: a failed one of these voids the run
NEEDED = ("t1", "t2", "vout_mean")
# switching stress of the regulate run, printed again
STRESS = ("il_min_ma", "vboot_max", "vboot_sw_max", "vsw_max", "precharges_per_crossing")


def regulate_deck(text, header, netlist, code, root=trim.ROOT):
    """The regulate bench with the run's header and cells in place of its own models and cells, the project's
    top level by its whole path, its own .param vdd taken out (the header sets vdd), and code set. Every other line is kept as it is."""
    lines, seen = [], {"models": 0, "top": 0, "vdd": 0, "code": 0}
    for number, line in enumerate(text.split("\n")):
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if number == 0:
            lines += [line, f".include {header}", f".include {netlist}"]
        elif include and include[1] == "build/models_tt.spice":
            seen["models"] += 1
        elif include and re.fullmatch(r"build/cells/\w+\.spice", include[1]):
            continue
        elif include and include[1] == "spice/celhys.spice":
            seen["top"] += 1
            lines.append(f".include {root / include[1]}")
        elif include:
            raise TrimError(f"the regulate bench includes {include[1]}, which trimmed.py does not know")
        elif re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            seen["vdd"] += 1            # the header's .param vdd stands (a second definition confuses ngspice)
        elif re.match(r"(?i)\s*\.param\s+code\s*=", line):
            seen["code"] += 1
            lines.append(f".param code={code:d}")
        else:
            lines.append(line)
    if any(count != 1 for count in seen.values()):
        raise TrimError(f"the regulate bench does not have each of its models include, top level include, .param vdd "
                        f"and .param code once: {seen}")
    return "\n".join(lines)


def failed_measures(text):
    """The names of the measures that ngspice reports as failed in a log."""
    found = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", text)
    return {(a or b).lower() for a, b in found}


def figure(text, name, needed=()):
    """A figure of the regulate bench from its log; fails when a measure that it rests on failed."""
    failed = failed_measures(text) & set(needed)
    if failed:
        raise TrimError(f"the regulate bench's measure {', '.join(sorted(failed))} failed, so {name} is not this run's")
    # a measure prints its own line and the bench may echo it again
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found or not all(re.fullmatch(trim.NUMBER, word) for word in found):
        raise TrimError(f"the regulate bench printed no number as {name} ({found or 'nothing'})")
    values = [float(word) for word in found]
    if max(values) - min(values) > 1e-4 * abs(values[0]):
        raise TrimError(f"the regulate bench printed unequal values of {name}: {found}")
    return values[-1]


def vout_mean(text):
    """The regulate bench's vout_mean; it must be a regulated rail."""
    value = figure(text, "vout_mean", NEEDED)
    if not 1.0 < value < 2.5:
        raise TrimError(f"vout_mean = {value} V is not a regulated 1.8 V rail")
    return value


def main(argv=None):
    args = trim.arguments(argv, __doc__.split("\n")[0])
    folder, header, netlist, vdd = trim.setup(args, "trimmed")
    # the header's models and seed serve both; the trim runs at its own VIN through vin_trim
    code, _ = trim.trim_code(folder, header, netlist, VIN_TRIM)
    deck = folder / "trimmed_regulate.sp"
    deck.write_text(regulate_deck(REGULATE.read_text(), header, netlist, code))
    log = folder / "trimmed_regulate.log"
    with open(log, "w") as out:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=trim.spice_init(folder),
                                 stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trim.check_log(deck.name, process.returncode, text, folder)
    print(f"vout_mean = {vout_mean(text):.5f}")
    print(f"code = {code}")
    for name in STRESS:
        print(f"{name} = {figure(text, name):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trimmed: failed: {error}", file=sys.stderr)
        sys.exit(1)
