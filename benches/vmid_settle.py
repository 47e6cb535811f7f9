"""Settling of vmid and vmid_tia after the supply ramp: each within 1% of its final value."""

import os
from pathlib import Path

import numpy as np

import measure

TOLERANCE = 0.01
NODES = ("vmid", "tia")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "vmid_settle.dat", ndmin=2)
    if table.shape[1] != 2 * len(NODES):
        raise measure.MeasureError(f"vmid_settle.dat has {table.shape[1]} columns, not {2 * len(NODES)}")
    time = table[:, 0]
    for n, name in enumerate(NODES):
        voltage = table[:, 2 * n + 1]
        # counted from the start of the ramp
        print(f"{name}_ms = {measure.settling_time(time, voltage, TOLERANCE) * 1e3:.4g}")
        print(f"{name}_v = {voltage[-1]:.4g}")


if __name__ == "__main__":
    main()
