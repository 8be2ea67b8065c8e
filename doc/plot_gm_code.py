#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = [
    ("tt", "tt, 1.80 V, 27 C"),
    ("slow_hot", "ss, 1.62 V, 85 C, cap high"),
    ("fast_cold", "ff, 1.98 V, -20 C, cap low"),
]

folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
for name, label in CORNERS:
    data = np.genfromtxt(folder / f"gm_code.{name}.csv", delimiter=",", names=True)
    axis.plot(data["code"], data["gm_us"], marker=".", label=label)
axis.axhline(40, color="gray", linestyle=":", label="nominal 40 uS")
axis.set_xlabel("trim code")
axis.set_ylabel("unit Gm (uS)")
axis.set_title("Unit Gm against trim code (schematic, bench gm_code)")
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(output)
