#!/usr/bin/env python3
import os

import numpy as np

from croleap_bench import Run, TRIM_BITS
from croleap_meas.errors import MeasurementError

NOMINAL_GM = 40e-6
STEP = 5e-3  # differential input step for the .dc Gm

# The trim holds Gm/C, so the Gm that a corner must reach scales with its MIM density (fF/um2).
MIM_DENSITY = {"typ": 2.00, "high": 2.231, "low": 1.778}


def main():
    run = Run()
    table = run.folder / "gm_code.txt"
    table.unlink(missing_ok=True)
    bits = "\n".join(
        f"vbit{bit} bit{bit}_source 0 0\nxbit{bit} bit{bit}_source 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2"
        for bit in range(TRIM_BITS)
    )
    deck = f"""Croleap unit Gm against the trim code
{run.includes(logic=False)}
vsupply vdd 0 {run.vdd}
vref_source vref_source 0 0.9
rref vref_source vref 1k
cref vref 0 1n
ereference reference_supply 0 vdd 0 1
iref reference_supply iref 10u
xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias
xdac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd 0 trim_dac
{bits}

* UNIT CELL
* outputs held at equal voltage by a 0 V source; the common mode is the cell's own CMFB
vicm icm vref 0
vip inp icm 0
vin inn icm 0
vod outp outn 0
xcell inp inn outp outn vtune vref vbn vbp vdd 0 gm_cell

.control
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = {run.vdd} * (rest - 2 * floor(rest / 2))
    alter vbit$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  dc vip {-STEP / 2} {STEP / 2} {STEP / 2}
  let gm = (i(vod)[2] - i(vod)[0]) / {STEP}
  let vtune_code = v(vtune)[1]
  echo "gm_row $&code $&gm $&vtune_code" >> {table}
  let code = code + 1
end
.endc
.end
"""
    run.simulate("gm_code", deck)
    rows = [line.split() for line in table.read_text().splitlines() if line.startswith("gm_row")]
    try:
        data = np.array([[float(value) for value in row[1:]] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"unreadable Gm row: {error}")
    if data.shape != (32, 3) or not np.array_equal(data[:, 0], np.arange(32)):
        raise MeasurementError(f"expected one row for each of the 32 codes, got {len(rows)}")
    gm = np.abs(data[:, 1])
    if not np.all(np.diff(gm) > 0):
        raise MeasurementError("Gm is not monotonic in the code")
    steps = np.diff(gm) / gm[:-1] * 100
    nominal = int(np.argmin(np.abs(gm - NOMINAL_GM)))

    # target of this corner, as a fractional code between the two Gm values that straddle it
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    if cap not in MIM_DENSITY:
        raise MeasurementError(f"unknown cap corner {cap}")
    target = NOMINAL_GM * MIM_DENSITY[cap] / MIM_DENSITY["typ"]
    code_target = float(np.interp(np.log(target), np.log(gm), np.arange(32), left=-1, right=32))

    step_column = np.append(steps, np.nan)
    np.savetxt(run.folder / "gm_code.csv", np.column_stack([np.arange(32), gm * 1e6, data[:, 2], step_column]),
               delimiter=",", header="code,gm_us,vtune_v,step_pct", comments="", fmt=["%d", "%.4f", "%.5f", "%.3f"])
    print(f"gm_code0_us = {gm[0] * 1e6:.3f}")
    print(f"gm_code31_us = {gm[-1] * 1e6:.3f}")
    print(f"gm_code0_ratio = {gm[0] / NOMINAL_GM:.4f}")
    print(f"gm_code31_ratio = {gm[-1] / NOMINAL_GM:.4f}")
    print(f"code_nominal = {nominal}")
    print(f"largest_step_pct = {steps.max():.3f}")
    print(f"smallest_step_pct = {steps.min():.3f}")
    print(f"target_gm_us = {target * 1e6:.3f}")
    print(f"code_target = {code_target:.2f}")
    print(f"margin_below_pct = {(1 - gm[0] / target) * 100:.2f}")
    print(f"margin_above_pct = {(gm[-1] / target - 1) * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"gm_code: {error}")
