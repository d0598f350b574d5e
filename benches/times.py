# ------------------------------------------------------------------
# times.py  wall time of each bench in a sign-off run
# ------------------------------------------------------------------
"""python3 benches/times.py [SPEC_FOLDER]: a run lasts from its cells.spice to its last log."""
import sys
from pathlib import Path


def run_seconds(folder):
    start = folder / "cells.spice"
    logs = [path for path in folder.iterdir() if path.suffix == ".log"]
    if not start.is_file() or not logs:
        return None
    return max(path.stat().st_mtime for path in logs) - start.stat().st_mtime


def bench_times(spec):
    """{bench: (runs, total s, longest s)}; a run with no log yet counts as unfinished (None)."""
    found = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        done = [value for value in seconds if value is not None]
        found[bench.name] = (len(seconds), sum(done), max(done, default=0.0), len(seconds) - len(done))
    return found


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/annex_gm/spec")
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing: no sign-off run to time")
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for name, (runs, total, longest, unfinished) in bench_times(spec).items():
        print(f"{name:<12} {runs:>5} {total:>9.1f} {longest:>10.1f}" + f"  ({unfinished} without a log)" * bool(unfinished))


if __name__ == "__main__":
    main()
