#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CLOCK_START_US = 10.0
CLOCK_PERIOD_US = 5.0
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RunLogError(ValueError):
    pass


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance_target(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def count_mos(texts):
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits.setdefault(words[1].lower(), [])
                current.clear()
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (top if current is None else current).append(instance_target(words))

    def devices(target, depth=0):
        if target in MOS_MODELS:
            return 1
        if target not in subcircuits or depth > 20:
            return 0
        return sum(devices(child, depth + 1) for child in subcircuits[target])

    return sum(devices(target) for target in top)


def to_seconds(word):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", word.lower())
    if not match:
        raise RunLogError(f"unreadable time {word!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


# A stop time written as an expression of the deck's parameters is taken from the stop_us that the
# deck prints.
def stop_time_us(deck_text, log_text):
    for line in spice_lines(deck_text):
        words = line.split()
        if words[0].lower() == ".tran":
            if words[2].startswith("{"):
                return figure(log_text, r"stop_us\s*=\s*([0-9.eE+-]+)", "stop_us")
            return to_seconds(words[2]) * 1e6
    return None


def figure(log_text, pattern, name):
    matches = re.findall(pattern, log_text)
    if not matches:
        raise RunLogError(f"no {name} in the run log")
    return float(matches[-1])


def read_run(folder):
    deck = (folder / "run.sp").read_text()
    log = (folder / "run.log").read_text()
    cells = folder / "cells.spice"
    texts = [cells.read_text()] if cells.exists() else []
    stop_us = stop_time_us(deck, log)
    run = {
        "devices": count_mos(texts + [deck]),
        "cycles": None,
        "points": None,
        # ngspice's elapsed time of the run: with one thread a run and at most one run a core it is the
        # CPU time, and rusage's analysis time counts only the last analysis of a deck.
        "seconds": figure(log, r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", "elapsed time"),
    }
    # A transient run that stopped is counted apart and left out of the points a cycle.
    if stop_us is not None:
        run["cycles"] = round(max(0.0, (stop_us - CLOCK_START_US) / CLOCK_PERIOD_US))
        if "simulation(s) aborted" not in log:
            run["points"] = figure(log, r"time_points\s*=\s*([0-9.eE+-]+)", "time_points")
    return run


def span(values, digits=0):
    low, high = min(values), max(values)
    if round(low, digits) == round(high, digits):
        return f"{low:,.{digits}f}"
    return f"{low:,.{digits}f} to {high:,.{digits}f}"


def table(root):
    rows = []
    total = 0.0
    for bench in sorted(path for path in root.glob("*/spec/*") if path.is_dir()):
        runs = [read_run(folder) for folder in sorted(bench.iterdir()) if (folder / "run.sp").exists()]
        if not runs:
            continue
        seconds = [run["seconds"] for run in runs]
        total += sum(seconds)
        cycles = [run["cycles"] for run in runs if run["cycles"]]
        per_cycle = [run["points"] / run["cycles"] for run in runs if run["cycles"] and run["points"]]
        stopped = sum(1 for run in runs if run["cycles"] and run["points"] is None)
        rows.append(
            f"| {bench.parent.parent.name} {bench.name} | {len(runs)} | {stopped} | "
            f"{span([run['devices'] for run in runs])} | {span(cycles) if cycles else '-'} | "
            f"{span(per_cycle) if per_cycle else '-'} | {span(seconds, 1 if max(seconds) < 10 else 0)} | "
            f"{sum(seconds) / 60:,.1f} |"
        )
    if not rows:
        raise RunLogError(f"no run folders under {root}")
    head = [
        "| configuration and bench | runs | stopped | MOS devices | clock cycles | time points a cycle | seconds a run | minutes in all |",
        "|---|---|---|---|---|---|---|---|",
    ]
    return "\n".join(head + rows + [f"| all runs | | | | | | | {total / 60:,.1f} |"])


def main():
    parser = argparse.ArgumentParser(description="Prints the cost of the benches from signoff's run folders.")
    parser.add_argument("root", type=Path, help="build/signoff of a finished signoff run")
    args = parser.parse_args()
    try:
        print(table(args.root))
    except (OSError, RunLogError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
