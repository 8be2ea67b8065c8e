#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from croleap_meas.errors import MeasurementError  # noqa: E402
from croleap_meas.settling import largest_common_mode_error  # noqa: E402
from croleap_meas.spice import read_table  # noqa: E402

RAMP_END = 11e-6
JUDGED_AFTER = 5e-6
COLUMNS = ["time", "v(vref)", "v(xdut.xcore.n1p)", "v(xdut.xcore.n1n)", "v(xdut.xcore.nlp)", "v(xdut.xcore.nln)",
           "v(outp)", "v(outn)", "v(xdut.xcore.xrep.rout_p)", "v(xdut.xcore.xrep.rout_n)", "v(xdut.repp)", "v(xdut.repn)"]

try:
    data = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", COLUMNS)
    pairs = {
        "n1": (data[:, 2], data[:, 3]),
        "nl": (data[:, 4], data[:, 5]),
        "n3": (data[:, 6], data[:, 7]),
        "replica": (data[:, 8], data[:, 9]),
        "replica_capacitor": (data[:, 10], data[:, 11]),
    }
    error, node = largest_common_mode_error(data[:, 0], pairs, data[:, 1], RAMP_END + JUDGED_AFTER)
except (KeyError, MeasurementError) as error:
    raise SystemExit(f"startup: {error}")
print(f"cm_error_mv = {error * 1e3:.3f}")
print(f"worst_node_{node} = 1")
