"""Results table from a sign-off run"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 scripts/results_table.py build/signoff/NAME", file=sys.stderr)
        return 2
    path = Path(argv[0]) / "spec" / "values.csv"
    if not path.is_file():
        print(f"results_table: no {path}", file=sys.stderr)
        return 1

    # collect each row's value at each corner, the worst sample where there are several
    values = defaultdict(dict)
    units = {}
    netlists = defaultdict(set)
    with path.open() as table:
        for record in csv.DictReader(table):
            corner = next((name for name in CORNERS if record["where"].startswith(name)), record["where"])
            values[record["row"]].setdefault(corner, []).append(float(record["value"]))
            units[record["row"]] = record["unit"]
            netlists[record["row"]].add(record["netlist"])

    # print one line a row
    print("| Row | " + " | ".join(CORNERS) + " | Unit | Netlists |")
    print("|---|" + "---|" * (len(CORNERS) + 2))
    for row, found in values.items():
        cells = []
        for corner in CORNERS:
            taken = found.get(corner, [])
            if not taken:
                cells.append("")
            elif len(taken) == 1:
                cells.append(f"{taken[0]:.4g}")
            else:
                cells.append(f"{min(taken):.4g} to {max(taken):.4g} ({len(taken)} runs)")
        print(f"| {row} | " + " | ".join(cells) + f" | {units[row]} | {', '.join(sorted(netlists[row]))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
