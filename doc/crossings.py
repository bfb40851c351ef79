#!/usr/bin/env python3
# ============================================================================
# crossings.py  Shortest benches at the crossings of the ranges
# ============================================================================
"""Runs each block's shortest testbench and the whole-column wake-up at the
crossings of the specification's process, supply and temperature ranges, and
writes doc/crossings.rst from what signoff printed. The table is generated;
edit this script, not the table."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from hailux.config import entries

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "crossings"
CONFIG = WORK / "hailux.toml"
TABLE = ROOT / "doc" / "crossings.rst"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# name, process, vdd, temp, res and cap corner (None for typical), reason

CASES = [
    ("ff_hot_low",     "ff", 1.62,  85, None,   "fast at low supply and hot"),
    ("ss_cold_high",   "ss", 1.98, -20, None,   "slow at high supply and cold"),
    ("ss_hot_low",     "ss", 1.62,  85, None,   "slow at low supply and hot"),
    ("ff_cold_high",   "ff", 1.98, -20, None,   "fast at high supply and cold"),
    ("sf_cold_low",    "sf", 1.62, -20, None,   "slow n, fast p"),
    ("sf_cold_high",   "sf", 1.98, -20, None,   "slow n, fast p"),
    ("sf_hot_low",     "sf", 1.62,  85, None,   "slow n, fast p"),
    ("sf_hot_high",    "sf", 1.98,  85, None,   "slow n, fast p"),
    ("fs_cold_low",    "fs", 1.62, -20, None,   "fast n, slow p"),
    ("fs_cold_high",   "fs", 1.98, -20, None,   "fast n, slow p"),
    ("fs_hot_low",     "fs", 1.62,  85, None,   "fast n, slow p (the locked fs_hot without its passives)"),
    ("fs_hot_high",    "fs", 1.98,  85, None,   "fast n, slow p"),
    ("ss_passive_low", "ss", 1.62, -20, "low",  "slow transistors, low resistors and capacitors"),
    ("ff_passive_high", "ff", 1.98, 85, "high", "fast transistors, high resistors and capacitors"),
]

BENCHES = ["ota_ac", "gain_loop", "gain_settle", "column_settle", "bias_startup",
           "column_headroom", "trim_range", "comparator_offset", "supply", "wakeup"]

# bench figure, column title, unit
COLUMNS = [
    ("ota_ac.dc_gain_db",               "OTA gain",      "dB"),
    ("gain_loop.phase_margin_deg",      "PM",            "deg"),
    ("gain_settle.settle_us",           "settling",      "us"),
    ("column_settle.settle_us",         "col. settling", "us"),
    ("bias_startup.startup_us",         "bias start",    "us"),
    ("bias_startup.ratio_error_pct",    "bias ratio",    "%"),
    ("column_headroom.headroom_mv",     "sink headroom", "mV"),
    ("trim_range.trim_step_mv",         "trim step",     "mV"),
    ("comparator_offset.offset_mv",     "comp. offset",  "mV"),
    ("supply.active_ua",                "active",        "uA"),
    ("supply.powerdown_na",             "power-down",    "nA"),
    ("wakeup.wakeup_us",                "wake-up",       "us"),
    ("wakeup.sample_error_mv",          "sample error",  "mV"),
]

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+)")


def write_config():
    WORK.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/hailux.toml"', ""]
    for name, process, vdd, temp, passives, _ in CASES:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"',
                  f"vdd     = {vdd}", f"temp    = {temp}"]
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
        lines += [f"params  = {{dvdd = {vdd}}}", ""]
    CONFIG.write_text("\n".join(lines))


def run_case(name):
    out = WORK / "runs" / name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", name,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    return name, result.returncode, result.stdout


def parse(stdout):
    """Figures by bench.name, and signoff's verdict for every row it judged.

    signoff shortens a long line of figures, so a figure left off it is taken
    from the line of a row that judges it.
    """
    figures, rows, values, problems = {}, {}, {}, []
    for line in stdout.splitlines():
        match = FIGURES.match(line)
        if match and "=" in match.group(3):
            bench = match.group(1)
            for item in match.group(3).split(", "):
                key, _, value = item.partition("=")
                figures[f"{bench}.{key}"] = value
            continue
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = match.group(2)
            values[match.group(1)] = match.group(3)
            continue
        if match is None and (" exited " in line or "error" in line.lower()):
            problems.append(line.strip())
    for spec in entries(ROOT / "signoff" / "hailux.toml", "spec", ROOT):
        if spec["name"] in values and "at" not in spec:
            figures.setdefault(spec["figure"], values[spec["name"]])
    return figures, rows, problems


def row_figures():
    """Row names by bench figure, and the stretch rows, from the configuration."""
    names, stretch = {}, set()
    for spec in entries(ROOT / "signoff" / "hailux.toml", "spec", ROOT):
        if spec.get("stretch"):
            stretch.add(spec["name"])
        else:
            names.setdefault(spec["figure"], []).append(spec["name"])
    return names, stretch


def cell(figure, figures, rows, names):
    value = figures.get(figure)
    if value is None:
        return "not printed"
    verdicts = [rows[name] for name in names.get(figure, []) if name in rows]
    return value + (" (missed)" if "missed" in verdicts else "")


def write_table(results, commit, finished):
    names, stretch = row_figures()
    stamp = finished.strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        ".. This file is generated by doc/crossings.py (make crossings). Do not edit it.",
        "",
        f"The table below was made by ``make crossings`` on commit {commit} at {stamp}. The OTA",
        "and the trim DAC are simulated as extracted from their layouts and the other blocks",
        "as schematics. Each case ran every testbench once, with no mismatch sample. A figure",
        "marked missed fails a binding row or an own row, by signoff's own verdict. Resistors",
        "and capacitors are at their typical corner unless the case names them.",
        "",
    ]
    header = ["Case", "Process", "VDD", "Temp"] + [f"{title} ({unit})" for _, title, unit in COLUMNS]
    body = []
    notes = []
    stretch_misses = set()
    for name, process, vdd, temp, passives, reason in CASES:
        returncode, figures, rows, problems = results[name]
        label = process + (f", R and C {passives}" if passives else "")
        body.append([name, label, f"{vdd:.2f}", f"{temp}"] +
                    [cell(figure, figures, rows, names) for figure, _, _ in COLUMNS])
        missed = sorted(row for row, verdict in rows.items()
                        if verdict == "missed" and row not in stretch)
        stretch_misses |= {row for row, verdict in rows.items() if verdict == "missed" and row in stretch}
        if problems or not figures:
            notes.append(f"- {name}: the run failed (signoff exited {returncode}); " + "; ".join(problems[:3]))
        if missed:
            notes.append(f"- {name} ({reason}): missed " + ", ".join(missed))
    widths = [max(len(row[i]) for row in body + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += ["The figures at each crossing are given in the following table.", "", rule,
              "  ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)) for row in body]
    lines += [rule, ""]
    lines += ["Misses and failed runs", "----------------------", ""]
    lines += notes or ["No binding or own row was missed and every run completed."]
    if stretch_misses:
        plural = "s" if len(stretch_misses) > 1 else ""
        lines += ["", f"The stretch row{plural} {', '.join(sorted(stretch_misses))} missed in at least one "
                  "case. A stretch row gates nothing."]
    lines.append("")
    TABLE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cases run at once, one core each")
    parser.add_argument("--from-logs", metavar="COMMIT",
                        help="write the table again from the logs of the last run on COMMIT")
    args = parser.parse_args()

    if args.from_logs:
        results = {}
        for name, *_ in CASES:
            log = WORK / f"{name}.log"
            if not log.exists():
                sys.exit(f"no log of case {name}")
            figures, rows, problems = parse(log.read_text())
            results[name] = (0 if figures else 1, figures, rows, problems)
        finished = max(datetime.fromtimestamp((WORK / f"{name}.log").stat().st_mtime, timezone.utc)
                       for name, *_ in CASES)
        write_table(results, args.from_logs, finished)
        return 0

    write_config()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, returncode, stdout in pool.map(run_case, [case[0] for case in CASES]):
            figures, rows, problems = parse(stdout)
            results[name] = (returncode, figures, rows, problems)
            print(f"{name}: exit {returncode}, {len(figures)} figures, "
                  f"{sum(1 for verdict in rows.values() if verdict == 'missed')} rows missed", flush=True)
    write_table(results, commit, datetime.now(timezone.utc))
    print(f"wrote {TABLE.relative_to(ROOT)}")
    failed = [name for name, result in results.items() if result[0] != 0 and not result[1]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
