#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RANGES = [("high", "high range (RANGE = 0)"), ("low", "low range (RANGE = 1)")]

source, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
data = np.genfromtxt(source, delimiter=",", names=True)
figure, (level_axis, delay_axis) = plt.subplots(2, 1, figsize=(6, 6), dpi=100, sharex=True)
for name, label in RANGES:
    level_axis.semilogx(data["frequency_hz"], data[f"{name}_db"], label=label)
    delay_axis.semilogx(data["frequency_hz"], data[f"{name}_delay_ns"] / 1e3, label=label)
level_axis.axhline(-3.01, color="gray", linestyle=":")
level_axis.set_ylim(-80, 5)
level_axis.set_ylabel("gain (dB)")
level_axis.set_title("Response after trim at tt (Verilog-A model)")
delay_axis.set_ylabel("group delay (us)")
delay_axis.set_xlabel("frequency (Hz)")
for axis in (level_axis, delay_axis):
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(output)
