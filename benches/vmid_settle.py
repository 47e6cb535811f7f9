"""Settling of vmid and vmid_tia after the supply ramp: each within 1% of its final value."""

import os
from pathlib import Path

import measure

TOLERANCE = 0.01
NODES = ("vmid", "tia")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, *voltages = measure.extract.read_columns(folder / "vmid_settle.dat", len(NODES))
    for name, voltage in zip(NODES, voltages):
        # counted from the start of the ramp
        print(f"{name}_ms = {measure.settling_time(time, voltage, TOLERANCE) * 1e3:.4g}")
        print(f"{name}_v = {voltage[-1]:.4g}")


if __name__ == "__main__":
    main()
