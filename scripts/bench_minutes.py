"""Bench wall times of a sign-off run"""

import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def started(run, deck):
    """When ngspice began: the birth of run.log, else the deck's own time."""
    log = run / "run.log"
    if log.exists():
        born = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True).stdout.strip()
        if born.isdigit() and int(born) > 0:
            return float(born)
    return deck.stat().st_mtime


def runs(folder):
    """Each run folder under a sign-off folder, with its start and end times."""
    for deck in sorted(folder.rglob("run.sp")):
        run = deck.parent
        # A queued run's deck is written long before it starts.
        start = started(run, deck)
        end = max(path.stat().st_mtime for path in run.iterdir() if path.is_file())
        yield run, start, end


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 scripts/bench_minutes.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])

    # group the runs by configuration and bench
    benches = defaultdict(list)
    for run, start, end in runs(folder):
        parts = run.relative_to(folder).parts
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = f"{parts[0]} {parts[parts.index('spec') + 1]}"
        benches[bench].append((start, end))
    if not benches:
        print(f"bench_minutes: no bench run under {folder}", file=sys.stderr)
        return 1

    # print each bench's longest run and its span from first start to last end
    print(f"{'configuration and bench':40} {'runs':>5} {'longest run':>12} {'first start to last end':>24}")
    for bench, times in sorted(benches.items()):
        longest = max(end - start for start, end in times) / 60
        span = (max(end for _, end in times) - min(start for start, _ in times)) / 60
        print(f"{bench:40} {len(times):5d} {longest:9.1f} min {span:21.1f} min")

    # print the runs' summed minutes, one ngspice thread a run, and the sign-off's wall time
    every = [time for times in benches.values() for time in times]
    summed = sum(end - start for start, end in every) / 60
    wall = (max(end for _, end in every) - min(start for start, _ in every)) / 60
    print(f"all runs: {len(every)}, {summed:.1f} CPU-minutes at one thread a run")
    print(f"sign-off wall time, first start to last end: {wall:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
