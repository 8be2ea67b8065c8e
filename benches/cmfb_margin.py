#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from croleap_meas.errors import MeasurementError  # noqa: E402
from croleap_meas.spice import complex_column, read_table  # noqa: E402
from croleap_meas.stability import phase_margin  # noqa: E402

try:
    data = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cmfb_loop.txt", ["frequency", "t", "t"])
    margin, crossing = phase_margin(data[:, 0], complex_column(data, 1))
except (KeyError, MeasurementError) as error:
    raise SystemExit(f"cmfb: {error}")
print(f"pm_deg = {margin:.2f}")
print(f"ugf_mhz = {crossing / 1e6:.4f}")
