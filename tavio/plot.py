"""Plot of one burst: coil voltage and decap droop."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .burst import COLUMNS  # noqa: E402
from .waveform import WaveformError, read_table  # noqa: E402


def plot(folder, output, title):
    table = read_table(Path(folder) / "burst.txt", COLUMNS)
    time = table["time"] * 1e9
    diff = table["coilp"] - table["coiln"]
    start = time[np.argmax(table["start"] > table["vddp"] / 2)]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 7), dpi=90)

    # whole burst
    top.plot(time, diff, linewidth=0.3, color="tab:blue")
    top.set_ylabel("COILP - COILN (V)")
    top.set_xlabel("time (ns)")
    top.set_title(title)
    top.grid(alpha=0.3)

    # start-up and injection pulses
    near = (time > start - 5) & (time < start + 45)
    middle.plot(time[near], diff[near], color="tab:blue", label="COILP - COILN")
    middle.plot(time[near], table["gna"][near], color="tab:green", linewidth=0.8, label="GNA")
    middle.plot(time[near], -table["gnb"][near], color="tab:orange", linewidth=0.8, label="-GNB")
    middle.set_ylabel("V")
    middle.set_xlabel("time (ns)")
    middle.legend(loc="lower right", fontsize=8)
    middle.grid(alpha=0.3)

    # decap droop
    bottom.plot(time, table["vdec"], color="tab:red", label="VDEC")
    bottom.plot(time, table["ppm_en"], color="tab:gray", label="PPM_EN")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m tavio.plot RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
