#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

source, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
data = np.genfromtxt(source, delimiter=",", names=True)
# the first microseconds hold the start of the transient, with CAL still high
data = data[data["time_us"] >= -1.0]
time = data["time_us"]
if len(time) < 100:
    raise SystemExit(f"{source} holds too few rows for a search")

figure, (voltage_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=90, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2]})

# PHASES
# precharge shaded, decisions marked where the comparator clock rises
precharge = data["pre"] > 0
edges = np.flatnonzero(np.diff(precharge.astype(int)))
bounds = np.concatenate(([0] if precharge[0] else [], edges + 1, [len(time) - 1] if precharge[-1] else []))
for start, stop in zip(bounds[::2].astype(int), bounds[1::2].astype(int)):
    for axis in (voltage_axis, code_axis):
        axis.axvspan(time[start], time[stop], color="0.9", linewidth=0)
rising = np.flatnonzero(np.diff(data["cmp_clk"]) > 0) + 1

voltage_axis.plot(time, data["replica_mv"], label="replica capacitor (repp - repn)")
voltage_axis.plot(time, data["threshold_mv"], color="tab:red", linestyle="--", label="threshold (vthp - vthn)")
voltage_axis.plot(time[rising], data["replica_mv"][rising], "ko", markersize=4, label="decision")
voltage_axis.set_ylabel("voltage (mV)")
voltage_axis.set_title("One trim search at tt (schematic, bench trim_record)", fontsize=10)
voltage_axis.legend(fontsize=7, loc="center left")

code_axis.step(time, data["code"], where="post", color="tab:green")
code_axis.set_ylabel("TRIM code")
code_axis.set_ylim(-1, 32)
code_axis.set_yticks([0, 8, 16, 24, 31])
code_axis.set_xlabel("time from the falling edge of CAL (us); precharge shaded")
code_axis.set_xlim(time[0], time[-1])
for axis in (voltage_axis, code_axis):
    axis.grid(True, alpha=0.3)

figure.tight_layout()
figure.savefig(output)
