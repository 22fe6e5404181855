"""Corner crossings: each block's shortest bench at the crossing corners."""

import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "cases/tavio_cases.toml"
BENCHES = ("burst", "burst_low", "timer", "pd")
CROSSINGS = {
    "x_slow_cold": "ss, 0 C, VDD 1.62 V, VBAT 3.0 V behind 50 kOhm, passives typical",
    "x_fast_hot_low": "ff, 70 C, VDD 1.62 V, VBAT 3.0 V behind 10 kOhm, res and cap low",
    "x_ss_passives_low": "ss, 0 C, VDD 1.62 V, VBAT 3.0 V behind 50 kOhm, res and cap low",
    "x_ff_passives_high": "ff, 70 C, VDD 1.98 V, VBAT 4.2 V behind 10 kOhm, res and cap high",
}
BLOCKS = {
    "burst": "loop, start-up, bridge, comparator, control",
    "burst_low": "start-up and loop from a drained decap",
    "timer": "control's burst timer",
    "pd": "supply and always-on logic",
}
# The pd bench's rows move temperature and supplies, so its crossings run a copy that has no rows.
CONFIG_BENCH = {"pd": "pd_one"}
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*?)(?: at \w+)?$")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" (uncommitted changes)" if dirty.stdout.strip() else "")


def parse(bench, corner, text):
    figures, rows, problems = {}, [], []
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == CONFIG_BENCH.get(bench, bench) and match.group(2) == corner:
            body = match.group(3)
            pairs = re.findall(r"(\w+)=(-?[0-9.eE+-]+)", body)
            if pairs:
                figures.update((name, float(value)) for name, value in pairs)
            else:
                problems.append(body)
            continue
        match = ROW.match(line)
        if match:
            rows.append(f"{match.group(1)}: {match.group(2)}")
    return figures, rows, problems


def run_one(bench, corner, folder):
    print(f"crossings: {bench} at {corner} ...", flush=True)
    started = time.time()
    name = CONFIG_BENCH.get(bench, bench)
    out = folder / f"run_{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, name, "--corner", corner, "--samples", "0", "-j", "1",
                             "--out", str(out)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{bench}.{corner}.log").write_text(text)
    figures, rows, problems = parse(bench, corner, text)
    record = {
        "bench": bench,
        "corner": corner,
        "commit": commit(),
        "exit": result.returncode,
        "minutes": round((time.time() - started) / 60, 1),
        "figures": figures,
        "rows": rows,
        "problems": problems,
    }
    (folder / f"{bench}.{corner}.json").write_text(json.dumps(record, indent=1))
    print(f"crossings: {bench} at {corner} done in {record['minutes']} min, {len(figures)} figures", flush=True)
    return record


def cell(value):
    return f"{value:.4g}"


def report(folder, target):
    records = [json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))]
    lines = [
        "# Corner crossings",
        "",
        "Each block's shortest bench is run once at the crossings of the specification's ranges that the",
        "three sign-off corners leave out. The runs are schematic, on one thread, with `make crossings`, which",
        "writes this page from `signoff sim cases/tavio_cases.toml BENCH --corner CROSSING`. Every figure",
        "is written as printed, failures too. A row verdict names the limit of the sign-off row that the",
        "figure feeds, and is given for information: these crossings are not sign-off corners.",
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    for bench in BENCHES:
        mine = [record for record in records if record["bench"] == bench]
        if not mine:
            continue
        lines += ["", f"## {bench} ({BLOCKS[bench]})", ""]
        names = []
        for record in mine:
            names += [name for name in record["figures"] if name not in names]
        order = [corner for corner in CROSSINGS if any(record["corner"] == corner for record in mine)]
        by_corner = {record["corner"]: record for record in mine}
        lines.append("| Figure | " + " | ".join(order) + " |")
        lines.append("|---|" + "---|" * len(order))
        for name in names:
            values = [by_corner[corner]["figures"].get(name) for corner in order]
            lines.append(f"| {name} | " + " | ".join("no value" if value is None else cell(value) for value in values) + " |")
        lines += ["", "| Crossing | Commit | CPU minutes | Row verdicts and problems |", "|---|---|---|---|"]
        for corner in order:
            record = by_corner[corner]
            notes = record["rows"] + record["problems"]
            if record["exit"]:
                notes.append(f"signoff sim exited with {record['exit']}")
            text = "; ".join(notes).replace("|", "/") or "none"
            lines.append(f"| {corner} | {record['commit']} | {record['minutes']} | {text} |")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {target} from {len(records)} runs", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corners", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, at most 2 on a shared machine")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # run every bench at every crossing
    if not arguments.report_only:
        pairs = [(bench, corner) for bench in arguments.benches for corner in arguments.corners]
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
            list(pool.map(lambda pair: run_one(*pair, folder), pairs))

    # write the table
    report(folder, arguments.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
