#!/usr/bin/env python3
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = [
    ("tt", "tt, 1.80 V, 27 C"),
    ("slow", "ss, 1.62 V, -20 C, res and cap high"),
    ("fast", "ff, 1.98 V, 85 C, res and cap low"),
]

source, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
with open(source) as handle:
    rows = list(csv.DictReader(handle))
figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
for name, label in CORNERS:
    corner = [row for row in rows if row["corner"] == name]
    if not corner:
        sys.exit(f"{source} has no rows for corner {name}")
    codes = [int(row["code"]) for row in corner]
    line, = axis.plot(codes, [float(row["fc_high_khz"]) for row in corner], marker=".", label=f"{label}, high range")
    axis.plot(codes, [2 * float(row["fc_low_khz"]) for row in corner], linestyle="--", color=line.get_color(),
              label=f"{label}, low range x 2")
axis.axhspan(950, 1050, color="gray", alpha=0.15, label="high-range window")
axis.set_xlabel("trim code")
axis.set_ylabel("-3 dB cutoff (kHz)")
axis.set_title("Cutoff against trim code (Verilog-A model)")
axis.grid(True, alpha=0.3)
axis.legend(fontsize=7)
figure.tight_layout()
figure.savefig(output)
