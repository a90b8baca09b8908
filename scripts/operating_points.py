"""How each run of a signoff sim found its operating points, from the ngspice logs in its folder."""

import argparse
import sys
from pathlib import Path

FALLBACK = "Transient op finished"
FAILURES = ("Transient op failed", "could not be simulated", "DC solution failed")


def verdict(run):
    """converged, fallback or failed, for one run folder's ngspice logs."""
    logs = sorted(run.glob("*.log"))
    if not logs:
        return "failed"
    text = "".join(log.read_text(errors="replace") for log in logs)
    if any(failure in text for failure in FAILURES):
        return "failed"
    if FALLBACK in text:
        return "fallback"
    if "Circuit:" not in text:
        return "failed"
    return "converged"


def table(folder):
    """One row a run: bench, run name and verdict, for every run under folder/spec."""
    runs = sorted(path for path in (folder / "spec").glob("*/*") if path.is_dir())
    if not runs:
        raise ValueError(f"no runs under {folder}/spec")
    return [(run.parent.name, run.name, verdict(run)) for run in runs]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders")
    options = parser.parse_args(arguments)
    missed = 0
    for folder in options.folders:
        try:
            rows = table(folder)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"# {folder.name}")
        for bench, run, result in rows:
            print(f"{bench:20s} {run:36s} {result}")
        counts = {result: sum(row[2] == result for row in rows) for result in ("converged", "fallback", "failed")}
        print(f"# {folder.name}: {counts['converged']} of {len(rows)} runs converged, "
              f"{counts['fallback']} fell back to a transient operating point, {counts['failed']} failed")
        missed += counts["fallback"] + counts["failed"]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
