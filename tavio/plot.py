"""Plot of one burst: coil voltage and decap droop."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .burst import COLUMNS  # noqa: E402
from .waveform import WaveformError, read_table  # noqa: E402


def plot(folder, output, title):
    table = read_table(Path(folder) / "burst.txt", COLUMNS)
    time = table["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(time, table["coilp"] - table["coiln"], linewidth=0.4, color="tab:blue")
    top.set_ylabel("COILP - COILN (V)")
    top.set_title(title)
    top.grid(alpha=0.3)
    bottom.plot(time, table["vdec"], color="tab:red", label="VDEC")
    bottom.plot(time, table["ppm_en"], color="tab:gray", label="PPM_EN")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right")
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
