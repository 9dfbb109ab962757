#!/usr/bin/env python3
"""Macro bench: the calibration copy's deck, then the search's deck with its T_R.

signoff runs this once for each corner, sample and row value, in $SIGNOFF_DIR,
with $SIGNOFF_HEADER (models, corner and row values) and $SIGNOFF_NETLIST
(the cells). It prints the search's figures, and exits non-zero when either
deck fails or leaves a figure out.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "macro"

# PARAMETERS
# A row's own values come in the header; these stand in for those it leaves out.
DEFAULTS = {
    "skew": "150p",
    "fall_a": "10.6n",
    "fall_b": "10.6n",
    "supply_start": "{vdd}",
    "supply_end": "{vdd}",
}

FIGURES = ("dcca", "dccb", "tr_ps", "own_ps", "gain_err_pct", "measured_ps", "err_lsb", "margin_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED = re.compile(r"^\s*error\b|failed!|timestep too small|aborted", re.I)


class BenchError(Exception):
    pass


def parameter_lines(extra):
    lines = [f".param {name}={value}" for name, value in DEFAULTS.items()
             if f"SIGNOFF_{name.upper()}" not in os.environ]
    return "\n".join(lines + [f".csparam {name}={value}" for name, value in extra.items()])


def run_deck(name, folder, parameters):
    places = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
        "PARAMETERS": parameters,
    }
    deck = re.sub(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|ROOT|PARAMETERS)\b",
                  lambda match: places[match.group(1)], (BENCH / f"{name}.sp").read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    log_path = folder / "run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    failed = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if failed:
        raise BenchError(f"{name}: {failed[0]} (see {log_path})")

    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"macro: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()

    try:
        # CALIBRATION COPY
        copy = run_deck("calibration", work / "calibration", parameter_lines({}))
        tr_ps = copy.get("tr_ps")
        if tr_ps is None or not math.isfinite(tr_ps) or tr_ps <= 0:
            raise BenchError(f"calibration: no T_R, see {work / 'calibration' / 'run.log'}")

        # SEARCH
        search = run_deck("search", work / "search", parameter_lines({"calibration_tr_ps": f"{tr_ps:.10g}"}))
        absent = [name for name in FIGURES if name not in search or not math.isfinite(search[name])]
        if absent:
            raise BenchError(f"search: no value of {', '.join(absent)}, see {work / 'search' / 'run.log'}")
    except (BenchError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {search[name]:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
